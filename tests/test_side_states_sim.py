"""S to X of ifx_gdimux2_1 in both side states that let S move X, against the committed Liberty."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit
from ifmux_forge.characterise import run, spice
from ifmux_forge.characterise.tables import SLEWS
from ifmux_forge.views import liberty

ROOT = Path(__file__).resolve().parents[1]
NAME = "ifx_gdimux2_1"
STATES = {"a0_high": {"A0": 1, "A1": 0}, "a1_high": {"A0": 0, "A1": 1}}

# the slowest input at the least load, and the specify point
SLOW_ROW, LEAST_COLUMN = 6, 0
SPECIFY = 3
WINDOW_NS = 10.0
START_NS = 0.2


def instance(cell, vdd, tag, state, ramp, load):
    """One instance on its own supply and held inputs; S rises at START_NS and falls one window later."""
    fall = START_NS + WINDOW_NS
    nodes = {"VDD": f"vdd{tag}", "VSS": "vss", "S": f"s{tag}", "X": f"x{tag}",
             "A0": f"a0{tag}", "A1": f"a1{tag}"}
    return [
        f"VDD{tag} vdd{tag} 0 {vdd}",
        f"VA0{tag} a0{tag} 0 {vdd * state['A0']}",
        f"VA1{tag} a1{tag} 0 {vdd * state['A1']}",
        f"VS{tag} s{tag} 0 PWL(0n 0 {START_NS}n 0 {START_NS + ramp}n {vdd} {fall}n {vdd} {fall + ramp}n 0)",
        f"X{tag} " + " ".join(nodes[port] for port in cell.ports) + f" {NAME}",
        f"C{tag} x{tag} 0 {load}p",
    ]


def measures(tag, vdd, state):
    """The output's 20 % to 80 % transition and each source's charge and end currents, per S edge."""
    lines = []
    for edge, start in (("rise", START_NS), ("fall", START_NS + WINDOW_NS)):
        end = start + WINDOW_NS
        output = "rise" if (edge == "rise") == bool(state["A1"]) else "fall"
        low, high = (0.2, 0.8) if output == "rise" else (0.8, 0.2)
        lines.append(f".meas tran t_{tag}_{edge} trig v(x{tag}) val={low * vdd} td={start}n {output}=1 "
                     f"targ v(x{tag}) val={high * vdd} td={start}n {output}=1")
        for source in (f"vdd{tag}", f"va0{tag}", f"va1{tag}"):
            lines += [
                f".meas tran q_{source}_{edge} integ i({source}) from={start}n to={end}n",
                f".meas tran i_{source}_{edge}_start find i({source}) at={start}n",
                f".meas tran i_{source}_{edge}_end find i({source}) at={end}n",
            ]
    return lines


def simulated(corner_name, folder):
    """{state: (transition ns by output edge at the slowest input and least load, rise energy pJ at the
    specify point)} at one corner, on the extracted netlist with a 1 ps step."""
    spice.ngspice()
    kit_root = str(kit.root())
    (corner,) = run.corners(ROOT / "signoff/ifx.limits.toml", [corner_name])
    entry = catalogue.load(ROOT / "cells/catalogue.toml")[NAME]
    cell = run.cell_of(NAME, entry, ROOT / "build/extracted")
    vdd = corner.vdd
    slow_ramp, specify_ramp = SLEWS[SLOW_ROW] / 0.6, SLEWS[SPECIFY] / 0.6
    specify_load = 0.0648

    lines = [f"* {NAME} S to X in both side states", *spice.header(corner, kit_root), f".include {cell.netlist}",
             "VSS vss 0 0"]
    for state_name, state in STATES.items():
        lines += instance(cell, vdd, f"t{state_name}", state, slow_ramp, 0.001)
        lines += measures(f"t{state_name}", vdd, state)
        lines += instance(cell, vdd, f"e{state_name}", state, specify_ramp, specify_load)
        lines += measures(f"e{state_name}", vdd, state)
    lines += [f".tran 1p {START_NS + 2 * WINDOW_NS}n 0 1p", ".end"]
    values = spice.run("\n".join(lines) + "\n", Path(folder) / corner_name, kit_root, f"{NAME}_sides")

    found = {}
    for state_name, state in STATES.items():
        # S falls into a rising X where A0 is high, and rises into it where A1 is high
        rising_edge = "fall" if state["A0"] else "rise"
        falling_edge = "rise" if state["A0"] else "fall"
        tag = f"t{state_name}"
        transition = {"rise": values[f"t_{tag}_{rising_edge}"] * 1e9,
                      "fall": values[f"t_{tag}_{falling_edge}"] * 1e9}

        tag = f"e{state_name}"
        start = START_NS if rising_edge == "rise" else START_NS + WINDOW_NS
        middle = start + specify_ramp / 2
        energy = 0.0
        for source, level in ((f"vdd{tag}", 1), (f"va0{tag}", state["A0"]), (f"va1{tag}", state["A1"])):
            before = values[f"i_{source}_{rising_edge}_start"]
            after = values[f"i_{source}_{rising_edge}_end"]
            static = (before * (middle - start) + after * (start + WINDOW_NS - middle)) * 1e-9
            energy += -vdd * level * (values[f"q_{source}_{rising_edge}"] - static)
        energy -= specify_load * 1e-12 * vdd ** 2
        found[state_name] = (transition, energy * 1e12)
    return corner, found


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    """Both corners, one ngspice run each, side by side."""
    folder = tmp_path_factory.mktemp("sides")
    names = ["typ", "slow"]
    with ThreadPoolExecutor(len(names)) as pool:
        return dict(zip(names, pool.map(simulated, names, [folder] * len(names))))


def s_arcs(corner):
    library = liberty.read(ROOT / f"lib/ifx_{corner.name}.lib")
    pin = library.cell(NAME).pin("X")
    (timing,) = [item for item in pin.timings if item.related_pin == "S"]
    (power,) = [item for item in pin.internal_power if item.related_pin == "S"]
    return timing, power


@pytest.mark.parametrize("corner_name", ["typ", "slow"])
@pytest.mark.parametrize("output", ["rise", "fall"])
def test_transition_bounds_both_states(corner_name, output, corners):
    corner, found = corners[corner_name]
    timing, _ = s_arcs(corner)
    table = timing.tables[f"{output}_transition"]
    assert table.index_1[SLOW_ROW] == pytest.approx(2.5074)
    assert table.index_2[LEAST_COLUMN] == pytest.approx(0.001)

    # the states must differ by more than the tolerance, or a table of either would pass
    first, second = (found[state][0][output] for state in STATES)
    assert max(first, second) > 1.1 * min(first, second)
    larger = max(first, second)
    assert table.at(SLOW_ROW, LEAST_COLUMN) == pytest.approx(larger, abs=max(0.05 * larger, 0.002))


@pytest.mark.parametrize("corner_name", ["typ", "slow"])
def test_rise_energy_bounds_both_states(corner_name, corners):
    corner, found = corners[corner_name]
    _, power = s_arcs(corner)
    table = power.rise_power
    assert table.index_1[SPECIFY] == pytest.approx(0.3294)
    assert table.index_2[SPECIFY] == pytest.approx(0.0648)

    first, second = (energy for _, energy in found.values())
    assert max(first, second) > 1.05 * min(first, second)
    larger = max(first, second)
    assert table.at(SPECIFY, SPECIFY) == pytest.approx(larger, rel=0.05)
