"""Side-driver bench: gate-input arcs of the diffusion-input cells, ideal side inputs against kit inverters."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import catalogue, kit
from ..characterise import arcs, spice
from ..characterise.decks import SLEW_SHARE
from ..errors import ForgeError

DRIVER = "sg13g2_inv_1"
SLEW_NS = 0.02
START_NS = 0.1
WINDOW_NS = 1.0
PRINT_STEP_NS = 0.001
# The excursion is a peak read from the time points. At a 2 ps step limit the delays and peaks of the
# slow corner were within 0.1 ps and 0.3 mV of a run at 0.5 ps.
MAX_STEP_NS = 0.002
SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


@dataclass(frozen=True)
class Case:
    """One gate-input arc, with the diffusion inputs that a kit inverter holds in the real instance."""
    arc: arcs.Arc
    driven: tuple

    @property
    def name(self):
        side = "_".join(f"{pin}_{'high' if level else 'low'}" for pin, level in self.arc.side)
        return f"{self.arc.pin}_{self.arc.edge}_{side}".lower()


@dataclass
class Result:
    case: Case
    ideal_ps: float
    real_ps: float
    excursion_mv: dict

    @property
    def penalty_pct(self):
        return penalty_pct(self.ideal_ps, self.real_ps)


def penalty_pct(ideal, real):
    if ideal <= 0:
        raise ForgeError(f"an ideal delay of {ideal:g} ps can't be the base of a penalty")
    return (real / ideal - 1) * 100


def excursion_mv(highest, lowest, level):
    """Largest distance in mV of a net's highest and lowest volts from the level it is held at."""
    return max(abs(highest - level), abs(lowest - level)) * 1000


def worst(values):
    values = list(values)
    if not values:
        raise ForgeError("no figure to take the worst of")
    return max(values)


def cases_of(entry):
    """Every arc of a gate input in every side state that moves the output, in arcs_of order."""
    if not entry.diffusion:
        return []
    found = []
    for arc in arcs.arcs_of(entry):
        if arc.pin in entry.diffusion:
            continue
        if arc.kind != "combinational":
            raise ForgeError(f"{entry.name}: the side bench times combinational arcs only, and {arc.label()} "
                             "is not one")
        found.append(Case(arc, tuple(pin for pin in entry.diffusion if pin in arc.state)))
    return found


def groups(cases):
    """Cases that share a deck: one input pin and one side state, the input's edges in order."""
    found = {}
    for case in cases:
        found.setdefault((case.arc.pin, case.arc.side), []).append(case)
    return list(found.values())


# netlists

def subckts(path):
    """{name: ports} of every .subckt in a netlist file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def extracted_netlist(name, folder):
    """(path, ports) of a cell's extracted netlist; a missing one names the command that writes it."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise ForgeError(f"{path}: no extracted netlist of {name}; run 'signoff extract signoff/ifx.toml {name}' "
                         "from the project root first")
    ports = subckts(path).get(name)
    if not ports:
        raise ForgeError(f"{path}: no .subckt {name} line")
    return path.resolve(), ports


def driver_netlist(cell_netlist, folder):
    """(file to include or None, ports) of the kit inverter, for a run on a netlist that signoff wrote.

    signoff writes only the bench's own cell into that netlist, so the inverter normally comes from the
    project's extraction.
    """
    found = subckts(cell_netlist)
    if DRIVER in found:
        return None, found[DRIVER]
    try:
        return extracted_netlist(DRIVER, folder)
    except ForgeError as error:
        held = ", ".join(sorted(found)) or "no subcircuit"
        raise ForgeError(f"{cell_netlist} holds {held} and no {DRIVER}; {error}") from None


# deck

def deck(entry, cases, vdd, header, includes, cell_ports, driver_ports, title=""):
    """One deck of cases that share an input and side state: an ideal and a real instance, each loaded by
    an inverter. Returns the text and the measure names of each case."""
    pin, side = cases[0].arc.pin, dict(cases[0].arc.side)
    driven = cases[0].driven
    ramp = SLEW_NS / SLEW_SHARE
    lines = [f"* {title or entry.name + ' side drivers, ' + cases[0].name}", *header,
             *[f".include {path}" for path in includes],
             f"VDD vdd 0 {vdd:.6g}", "VSS vss 0 0"]

    # input ramps, one window each
    level = 0.0 if cases[0].arc.edge == "rise" else vdd
    points = [(0.0, level)]
    for number, case in enumerate(cases):
        start = START_NS + number * WINDOW_NS
        target = vdd if case.arc.edge == "rise" else 0.0
        points += [(start, level), (start + ramp, target)]
        level = target
    lines.append("VIN in 0 PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")")

    def instance(name, nodes, cell, ports):
        return f"X{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"

    def inverter(name, input_net, output_net):
        return instance(name, {"A": input_net, "Y": output_net, "VDD": "vdd", "VSS": "vss"}, DRIVER, driver_ports)

    # ideal: every side input on a rail
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "in", entry.output: "out_ideal"}
    nodes.update({name: "vdd" if high else "vss" for name, high in side.items()})
    lines.append(instance("ideal", nodes, entry.name, cell_ports))
    lines.append(inverter("load_ideal", "out_ideal", "z_ideal"))

    # real: diffusion inputs on a kit inverter with one fanout, its input on the opposite rail
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "in", entry.output: "out_real"}
    nodes.update({name: "vdd" if high else "vss" for name, high in side.items()})
    for name in driven:
        net = f"side_{name.lower()}"
        nodes[name] = net
        lines.append(inverter(f"driver_{name.lower()}", "vss" if side[name] else "vdd", net))
        lines.append(inverter(f"fanout_{name.lower()}", net, f"z_fanout_{name.lower()}"))
    lines.append(instance("real", nodes, entry.name, cell_ports))
    lines.append(inverter("load_real", "out_real", "z_real"))

    stop = START_NS + len(cases) * WINDOW_NS
    lines.append(f".tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n")
    names, half = [], vdd / 2
    for number, case in enumerate(cases):
        start = START_NS + number * WINDOW_NS
        end = start + WINDOW_NS
        into, out = case.arc.edge, case.arc.output
        for kind in ("ideal", "real"):
            lines.append(f".meas tran d{number}_{kind} trig v(in) val={half:.6g} td={start:.6g}n {into}=1 "
                         f"targ v(out_{kind}) val={half:.6g} td={start:.6g}n {out}=1")
        for name in case.driven:
            net = f"side_{name.lower()}"
            lines.append(f".meas tran h{number}_{name.lower()} max v({net}) from={start:.6g}n to={end:.6g}n")
            lines.append(f".meas tran l{number}_{name.lower()} min v({net}) from={start:.6g}n to={end:.6g}n")
        names.append(measure_names(number, case))
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def measure_names(number, case):
    return [f"d{number}_ideal", f"d{number}_real"] + [
        f"{kind}{number}_{name.lower()}" for name in case.driven for kind in ("h", "l")]


def results(cases, values, vdd, where="deck"):
    found = []
    for number, case in enumerate(cases):
        ideal, real, *extremes = spice.measured(values, measure_names(number, case), where)
        excursions = {}
        for index, name in enumerate(case.driven):
            level = vdd if case.arc.state[name] else 0.0
            excursions[name] = excursion_mv(extremes[2 * index], extremes[2 * index + 1], level)
        found.append(Result(case, ideal * 1e12, real * 1e12, excursions))
    return found


def figures(found):
    """{figure name: value} of every result, with the worst penalty and excursion of them all."""
    named = {}
    for result in found:
        name = result.case.name
        named[f"{name}_ideal_ps"] = result.ideal_ps
        named[f"{name}_real_ps"] = result.real_ps
        named[f"{name}_penalty_pct"] = result.penalty_pct
        for pin, value in result.excursion_mv.items():
            named[f"{name}_{pin.lower()}_excursion_mv"] = value
    named["worst_penalty_pct"] = worst(result.penalty_pct for result in found)
    named["worst_excursion_mv"] = worst(value for result in found for value in result.excursion_mv.values())
    return named


def measure(entry, vdd, header, includes, cell_ports, driver_ports, run_decks, tag="", cases=None):
    """[Result] of every case of a cell, or of the cases given, at one corner."""
    cases = cases_of(entry) if cases is None else cases
    if not cases:
        raise ForgeError(f"{entry.name} has no diffusion input, so the side bench has nothing to time")
    batches = groups(cases)
    decks, names = [], []
    for number, batch in enumerate(batches):
        name = f"side_{entry.name}{'_' + tag if tag else ''}_{number}"
        text, _ = deck(entry, batch, vdd, header, includes, cell_ports, driver_ports)
        decks.append((name, text))
        names.append(name)
    found = []
    for batch, name, values in zip(batches, names, run_decks(decks)):
        found += results(batch, values, vdd, name)
    return found


def record(entry, corner, found):
    """The JSON of one cell at one corner, for the datasheets."""
    return {
        "cell": entry.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp, "slew_ns": SLEW_NS, "driver": DRIVER, "load": DRIVER,
        "arcs": [{"pin": result.case.arc.pin, "edge": result.case.arc.edge, "output": result.case.arc.output,
                  "side": {pin: int(level) for pin, level in result.case.arc.side},
                  "ideal_ps": result.ideal_ps, "real_ps": result.real_ps, "penalty_pct": result.penalty_pct,
                  "excursion_mv": result.excursion_mv} for result in found],
        "figures": figures(found),
    }


def print_figures(named, stream=sys.stdout, indent=""):
    for name, value in named.items():
        print(f"{indent}{name} = {value:.3f}", file=stream, flush=True)


# signoff bench: one cell at the corner signoff sets

def signoff_run(name, entries, extracted="build/extracted"):
    missing = [variable for variable in SIGNOFF_VARIABLES if not os.environ.get(variable)]
    if missing:
        raise ForgeError(f"signoff sets {', '.join(missing)} for a bench command, and they are not set here")
    entry = entries.get(name)
    if entry is None:
        raise ForgeError(f"cells/catalogue.toml: no cell {name}")
    environment = os.environ
    try:
        corner = spice.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                              float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    except ValueError:
        raise ForgeError(f"SIGNOFF_VDD ({environment['SIGNOFF_VDD']}) or SIGNOFF_TEMP "
                         f"({environment['SIGNOFF_TEMP']}) is no number") from None
    kit_root = str(kit.root())
    netlist = Path(environment["SIGNOFF_NETLIST"])
    ports = subckts(netlist).get(name)
    if not ports:
        raise ForgeError(f"{netlist}: no .subckt {name}")
    driver, driver_ports = driver_netlist(netlist, extracted)

    # signoff's header holds models and temperature, and the solver options are the characterisation's own
    options = [line for line in spice.header(corner, kit_root) if line.startswith(".option")]
    header = [f".include {environment['SIGNOFF_HEADER']}", *options]
    includes = [netlist] + ([driver] if driver else [])
    folder = Path(environment["SIGNOFF_DIR"])

    def run_decks(decks):
        return [spice.run(text, folder, kit_root, deck_name) for deck_name, text in decks]

    found = measure(entry, corner.vdd, header, includes, ports, driver_ports, run_decks)
    print_figures(figures(found))


# own run: every diffusion-input cell at every corner of the limits file

def own_run(names, entries, extracted="build/extracted", out="build/side", limits="signoff/ifx.limits.toml",
            workers=None):
    from ..characterise.run import Runner, corners, write_json

    chosen = [entries[name] for name in names] if names else [entry for entry in entries.values() if entry.diffusion]
    netlists = {entry.name: extracted_netlist(entry.name, extracted) for entry in chosen}
    driver, driver_ports = extracted_netlist(DRIVER, extracted)
    kit_root = str(kit.root())
    runner = Runner(Path(out) / "runs", kit_root, workers or len(os.sched_getaffinity(0)))
    try:
        for corner in corners(limits):
            header = spice.header(corner, kit_root)
            for entry in chosen:
                path, ports = netlists[entry.name]
                found = measure(entry, corner.vdd, header, [path, driver], ports, driver_ports, runner.map,
                                corner.name)
                data = record(entry, corner, found)
                write_json(data, Path(out) / corner.name / f"{entry.name}.json")
                print(f"{entry.name} at {corner.name}:", flush=True)
                print_figures(data["figures"], indent="  ")
    finally:
        runner.close()


def main(argv):
    names = [word for word in argv if not word.startswith("-")]
    options = [word for word in argv if word.startswith("-")]
    unknown = [word for word in options if word != "--all"]
    if unknown or bool(names) == ("--all" in options):
        raise ForgeError("usage: python -m ifmux_forge.benches.side CELL (as a signoff bench) | --all | CELL ...")
    entries = {entry.name: entry for entry in catalogue.load().values()}
    if "SIGNOFF_DIR" in os.environ:
        if len(names) != 1:
            raise ForgeError("a signoff bench command times exactly one cell")
        signoff_run(names[0], entries)
        return
    unknown = [name for name in names if name not in entries]
    if unknown:
        raise ForgeError(f"cells/catalogue.toml: no cell {', '.join(unknown)}")
    plain = [name for name in names if not entries[name].diffusion]
    if plain:
        raise ForgeError(f"{', '.join(plain)} has no diffusion input, so the side bench has nothing to time")
    own_run(names, entries)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ForgeError as error:
        print(f"side: {error}", file=sys.stderr)
        sys.exit(1)
