"""Swing bench: every input vector entered from the opposite level of every judged node, settled levels read.

As a signoff bench it runs from the variables signoff sets; on its own it runs at every corner of the
limits file on the extracted netlists under build/.
"""

import os
import sys
from pathlib import Path

from .. import catalogue, kit, netlist
from ..characterise import arcs, spice
from ..errors import ForgeError

STEP_NS = 5.0
RAMP_NS = 0.02
LOAD_PF = 0.001


def inverter_of(subckt):
    """{output net: input net} of every static inverter, a PMOS from VDD and an NMOS from VSS on one gate."""
    pulls = {}
    for device in subckt.devices:
        for rail, kind in (("VDD", "pmos"), ("VSS", "nmos")):
            for drain, source in ((device.drain, device.source), (device.source, device.drain)):
                if source == rail and kind in device.model:
                    pulls.setdefault(drain, {}).setdefault(kind, set()).add(device.gate)
    return {net: (pulls[net]["pmos"] & pulls[net]["nmos"]).pop() for net in sorted(pulls)
            if len(pulls[net].get("pmos", ())) == 1 and pulls[net].get("pmos") == pulls[net].get("nmos")}


def inner_parity(subckt, entry):
    """{inner node: True where it equals the output, False where it is its complement}, through the output's
    chain of inverters."""
    inverters = inverter_of(subckt)
    found, net, same = {}, entry.output, True
    for _ in range(len(subckt.devices)):
        if net not in inverters:
            break
        net, same = inverters[net], not same
        if net in entry.inner:
            found[net] = same
    missing = [node for node in entry.inner if node not in found]
    if missing:
        raise ForgeError(f"{subckt.path}: inner node {', '.join(missing)} of {subckt.name} is not on the chain of "
                         f"inverters that drives {entry.output}, so the bench can't tell its level")
    return found


def levels(entry, parity, vector):
    """Expected level of the output and each inner node, or None where the output is off."""
    output = arcs.output_of(entry, vector)
    if output is None:
        return None
    return {entry.output: output, **{node: output == same for node, same in parity.items()}}


def step_list(entry, parity, order):
    """[(vector, judged)] in which every judged vector follows, for each node, a vector holding it at the other level.

    Vectors count in binary over order, its first pin the high bit; a three-state cell is judged only
    where its driver is on, and entered only from such vectors.
    """
    vectors = [vector for vector in arcs.states(list(order)) if levels(entry, parity, vector) is not None]
    if not vectors:
        raise ForgeError(f"{entry.name}: no input vector turns the output on")
    steps = []
    for target in vectors:
        wanted = levels(entry, parity, target)
        opposite = next((vector for vector in vectors
                         if all(levels(entry, parity, vector)[node] != level for node, level in wanted.items())), None)
        if opposite is not None:
            steps += [(opposite, False), (target, True)]
            continue

        # no one vector flips every node, so the target is entered once for each
        for node, level in sorted(wanted.items()):
            before = next((vector for vector in vectors if levels(entry, parity, vector)[node] != level), None)
            if before is None:
                raise ForgeError(f"{entry.name}: {node} is {int(level)} in every vector that turns the output on")
            steps += [(before, False), (target, True)]
    return steps


def deck(entry, ports, steps, nodes, vdd, includes):
    lines = [f"* {entry.name} swing", *[f".include {path}" for path in includes], "VSS vss 0 0", f"VDD vdd 0 {vdd:.6g}"]
    for pin in sorted(steps[0][0]):
        points, level = [], None
        for number, (vector, _) in enumerate(steps):
            value = vdd if vector[pin] else 0.0
            start = number * STEP_NS
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(start, level), (start + RAMP_NS, value)]
            level = value
        lines.append(f"V{pin} p_{pin.lower()} 0 PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")")
    mapping = {"VDD": "vdd", "VSS": "vss", entry.output: "out"}
    mapping.update({pin: f"p_{pin.lower()}" for pin in steps[0][0]})
    lines.append("Xdut " + " ".join(mapping[port] for port in ports) + f" {entry.name}")
    lines.append(f"Cload out 0 {LOAD_PF:g}p")
    names = []
    for number, (_, judged) in enumerate(steps):
        if not judged:
            continue
        at = (number + 1) * STEP_NS - 0.01
        for node in nodes:
            probe = "v(out)" if node == entry.output else f"v(xdut.{node})"
            name = f"s{number}_{node.lower()}"
            names.append((number, node, name))
            lines.append(f".meas tran {name} find {probe} at={at:.6g}n")
    lines += [f".tran 0.01n {len(steps) * STEP_NS:.6g}n", ".end"]
    return "\n".join(lines) + "\n", names


def swing_pct(settled, expected, vdd):
    """Lowest settled high less highest settled low, in percent of vdd, over every (step, node) given.

    settled and expected map the same (step, node) keys to volts and to the level it should hold.
    """
    if not expected:
        raise ForgeError("the swing has no settled level to judge")
    missing = [key for key in expected if key not in settled]
    if missing:
        raise ForgeError(f"no settled level of {missing[0][1]} after step {missing[0][0]}")
    highs = [settled[key] for key, level in expected.items() if level]
    lows = [settled[key] for key, level in expected.items() if not level]
    if not highs or not lows:
        raise ForgeError("the swing needs a high and a low level of the nodes judged")
    return (min(highs) - max(lows)) / vdd * 100


def measure(entry, subckt_ports, parity, vdd, includes, folder, kit_root, order=None):
    """{figure name: value} of one run: inner_swing_pct where the cell has inner nodes, and out_swing_pct."""
    order = order or arcs.inputs_of(entry)
    steps = step_list(entry, parity, order)
    nodes = [entry.output] + sorted(parity)
    text, names = deck(entry, subckt_ports, steps, nodes, vdd, includes)
    values = spice.run(text, folder, kit_root, f"swing_{entry.name}")
    settled = {(number, node): value for number, node, name in names
               for value in spice.measured(values, [name], f"swing of {entry.name}")}
    figures = {}
    groups = {"out_swing_pct": [entry.output]}
    if parity:
        groups["inner_swing_pct"] = sorted(parity)
    for figure, members in groups.items():
        expected = {}
        for number, (vector, judged) in enumerate(steps):
            if judged:
                wanted = levels(entry, parity, vector)
                expected.update({(number, node): wanted[node] for node in members})
        figures[figure] = swing_pct({key: settled[key] for key in expected if key in settled}, expected, vdd)
    return figures


def ports_of(netlist_path, name):
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ForgeError(f"{netlist_path}: no .subckt {name}")


def main(argv):
    names = [word for word in argv if not word.startswith("-")]
    if len(names) != 1:
        raise ForgeError("usage: python -m ifmux_forge.benches.swing CELL [--reversed]")
    entry = {item.name: item for item in catalogue.load().values()}.get(names[0])
    if entry is None:
        raise ForgeError(f"cells/catalogue.toml: no cell {names[0]}")
    subckt = netlist.read(entry.source)
    parity = inner_parity(subckt, entry)
    order = arcs.inputs_of(entry)
    if "--reversed" in argv:
        order = order[::-1]
    kit_root = str(kit.root())

    if "SIGNOFF_DIR" in os.environ:
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        figures = measure(entry, ports_of(netlist_path, entry.name), parity, float(os.environ["SIGNOFF_VDD"]),
                          [os.environ["SIGNOFF_HEADER"], netlist_path], os.environ["SIGNOFF_DIR"], kit_root, order)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        return

    from ..characterise.run import corners

    netlist_path = Path("build/extracted") / f"{entry.name}.spice"
    if not netlist_path.is_file():
        raise ForgeError(f"{netlist_path}: no extracted netlist; run signoff extract first")
    for corner in corners("signoff/ifx.limits.toml"):
        header = Path("build/swing") / corner.name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text("\n".join(spice.header(corner, kit_root)) + "\n")
        figures = measure(entry, ports_of(netlist_path, entry.name), parity, corner.vdd,
                          [header.resolve(), netlist_path.resolve()], header.parent, kit_root, order)
        print(f"{entry.name} {corner.name}: " + ", ".join(f"{name} = {value:.2f}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ForgeError as error:
        print(f"swing: {error}", file=sys.stderr)
        sys.exit(1)
