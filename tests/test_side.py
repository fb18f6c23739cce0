import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit
from ifmux_forge.benches import side
from ifmux_forge.characterise import arcs, run, spice
from ifmux_forge.errors import ForgeError
from ifmux_forge.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/side"
ENTRIES = catalogue.load(ROOT / "cells/catalogue.toml")
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+)$")


def case(pin, edge, output, side_state, driven):
    return side.Case(arcs.Arc(pin, edge, output, tuple(sorted(side_state.items()))), driven)


def result(name_pin, penalty, excursions):
    """A made-up result whose ideal delay is 100 ps, so the real delay gives the penalty directly."""
    made = case(name_pin, "rise", "rise", {"A": False}, ("A",))
    return side.Result(made, 100.0, 100.0 + penalty, excursions)


# Penalty and excursion arithmetic

def test_penalty_is_real_over_ideal_less_one():
    assert side.penalty_pct(50.0, 60.0) == pytest.approx(20.0)
    assert side.penalty_pct(60.0, 50.0) == pytest.approx(-100 / 6)
    assert side.penalty_pct(54.8, 73.8) == pytest.approx(34.67, abs=0.01)


def test_penalty_refuses_a_zero_ideal_delay():
    with pytest.raises(ForgeError, match="ideal delay of 0 ps"):
        side.penalty_pct(0.0, 60.0)


@pytest.mark.parametrize("highest, lowest, level, expected", [
    (0.12, -0.01, 0.0, 120.0),
    (0.01, -0.12, 0.0, 120.0),
    (1.08, 0.95, 1.08, 130.0),
    (1.20, 1.19, 1.08, 120.0),
])
def test_excursion_is_the_larger_side_of_the_held_level(highest, lowest, level, expected):
    assert side.excursion_mv(highest, lowest, level) == pytest.approx(expected)


def test_worst_takes_the_largest_in_either_order():
    assert side.worst([3.0, 7.0]) == 7.0
    assert side.worst([7.0, 3.0]) == 7.0
    assert side.worst([-2.0, -5.0]) == -2.0
    with pytest.raises(ForgeError, match="no figure"):
        side.worst([])


def test_worst_figures_in_either_order():
    # the larger penalty and the larger excursion sit in different results
    first = result("B", 12.0, {"A": 140.0})
    second = result("C", 30.0, {"A": 35.0})
    for order in ([first, second], [second, first]):
        named = side.figures(order)
        assert named["worst_penalty_pct"] == pytest.approx(30.0)
        assert named["worst_excursion_mv"] == pytest.approx(140.0)


def test_results_from_made_up_measures():
    cases = [case("S", "rise", "rise", {"A0": False, "A1": True}, ("A0", "A1")),
             case("S", "fall", "fall", {"A0": False, "A1": True}, ("A0", "A1"))]
    values = {"d0_ideal": 100e-12, "d0_real": 120e-12, "h0_a0": 0.05, "l0_a0": -0.01, "h0_a1": 1.09, "l0_a1": 0.90,
              "d1_ideal": 80e-12, "d1_real": 84e-12, "h1_a0": 0.11, "l1_a0": 0.0, "h1_a1": 1.08, "l1_a1": 1.03}
    rise, fall = side.results(cases, values, 1.08)
    assert (rise.ideal_ps, rise.real_ps, rise.penalty_pct) == pytest.approx((100.0, 120.0, 20.0))
    assert rise.excursion_mv == pytest.approx({"A0": 50.0, "A1": 180.0})
    assert fall.penalty_pct == pytest.approx(5.0)
    assert fall.excursion_mv == pytest.approx({"A0": 110.0, "A1": 50.0})

    named = side.figures([rise, fall])
    assert named["s_rise_a0_low_a1_high_penalty_pct"] == pytest.approx(20.0)
    assert named["s_fall_a0_low_a1_high_a0_excursion_mv"] == pytest.approx(110.0)
    assert named["worst_penalty_pct"] == pytest.approx(20.0)
    assert named["worst_excursion_mv"] == pytest.approx(180.0)


def test_missing_measure_is_named():
    cases = [case("B", "rise", "rise", {"A": False}, ("A",))]
    with pytest.raises(spice.SpiceError, match="measure h0_a, l0_a not printed"):
        side.results(cases, {"d0_ideal": 1e-11, "d0_real": 2e-11}, 1.2)


# Arcs and driven pins of every catalogue cell

EXPECTED = {
    "ifx_fsf1_1": [("B", "rise", "rise", {"A": 0}, ("A",)),
                   ("B", "fall", "fall", {"A": 0}, ("A",))],
    "ifx_fsf2_1": [("B", "rise", "rise", {"A": 1}, ("A",)),
                   ("B", "fall", "fall", {"A": 1}, ("A",))],
    "ifx_gdimux2_1": [("S", "rise", "rise", {"A0": 0, "A1": 1}, ("A0", "A1")),
                      ("S", "fall", "fall", {"A0": 0, "A1": 1}, ("A0", "A1")),
                      ("S", "rise", "fall", {"A0": 1, "A1": 0}, ("A0", "A1")),
                      ("S", "fall", "rise", {"A0": 1, "A1": 0}, ("A0", "A1"))],
    "ifx_einvn_1": [],
    "ifx_ebufn_2": [],
}


def test_every_catalogue_cell_is_listed():
    assert set(EXPECTED) == set(ENTRIES)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_cases_of_each_cell(name):
    found = [(item.arc.pin, item.arc.edge, item.arc.output, {pin: int(level) for pin, level in item.arc.side},
              item.driven) for item in side.cases_of(ENTRIES[name])]
    assert found == EXPECTED[name]


def test_figure_names_are_unique():
    for name, expected in EXPECTED.items():
        cases = side.cases_of(ENTRIES[name])
        if not cases:
            continue
        made = [side.Result(item, 100.0, 110.0, {pin: 1.0 for pin in item.driven}) for item in cases]
        names = list(side.figures(made))
        assert len(names) == len(set(names)) == 3 * len(cases) + sum(len(item.driven) for item in cases) + 2


def test_gdimux2_deck_drives_both_data_inputs():
    entry = ENTRIES["ifx_gdimux2_1"]
    (first, second) = side.groups(side.cases_of(entry))
    text, names = side.deck(entry, first, 1.2, ["* header"], ["cell.spice", "inverter.spice"],
                            ["X", "A0", "A1", "S", "VDD", "VSS"], ["Y", "A", "VDD", "VSS"])
    lines = text.splitlines()

    # A0 is held low, so its inverter's input is on VDD; A1 the other way round
    assert "Xdriver_a0 side_a0 vdd vdd vss sg13g2_inv_1" in lines
    assert "Xdriver_a1 side_a1 vss vdd vss sg13g2_inv_1" in lines
    assert "Xfanout_a0 z_fanout_a0 side_a0 vdd vss sg13g2_inv_1" in lines
    assert "Xideal out_ideal vss vdd in vdd vss ifx_gdimux2_1" in lines
    assert "Xreal out_real side_a0 side_a1 in vdd vss ifx_gdimux2_1" in lines
    assert "Xload_real z_real out_real vdd vss sg13g2_inv_1" in lines
    assert [line for line in lines if line.startswith("VIN")] == ["VIN in 0 PWL(0n 0 0.1n 0 0.133333n 1.2 1.1n 1.2 "
                                                                  "1.13333n 0)"]
    assert names == [["d0_ideal", "d0_real", "h0_a0", "l0_a0", "h0_a1", "l0_a1"],
                     ["d1_ideal", "d1_real", "h1_a0", "l1_a0", "h1_a1", "l1_a1"]]
    assert [item.arc.side for item in second] == [(("A0", True), ("A1", False))] * 2


# Netlists

EXTRACTED = ROOT / "build/extracted"


@pytest.fixture
def signoff_cells(tmp_path):
    """Netlists as signoff writes them for the bench, made from this checkout's extraction."""
    cell = (EXTRACTED / "ifx_fsf1_1.spice").read_text()
    inverter = (EXTRACTED / "sg13g2_inv_1.spice").read_text()
    alone = tmp_path / "cells_fsf1_1.spice"
    alone.write_text("* The cells of bench side_fsf1_1\n" + cell)
    both = tmp_path / "cells_with_inverter.spice"
    both.write_text("* The cells of bench side_fsf1_1, with the kit inverter\n" + cell + inverter)
    return alone, both

def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(ForgeError, match=r"no extracted netlist of ifx_fsf1_1; run 'signoff extract "
                                         r"signoff/ifx.toml ifx_fsf1_1'"):
        side.extracted_netlist("ifx_fsf1_1", tmp_path)


def test_signoff_netlist_without_inverter_needs_the_extraction(tmp_path, signoff_cells):
    with pytest.raises(ForgeError, match=r"holds ifx_fsf1_1 and no sg13g2_inv_1; .*sg13g2_inv_1.spice: no extracted "
                                         r"netlist of sg13g2_inv_1"):
        side.driver_netlist(signoff_cells[0], tmp_path)


def test_signoff_netlist_with_inverter_is_used_as_it_is(tmp_path, signoff_cells):
    assert side.driver_netlist(signoff_cells[1], tmp_path) == (None, ["Y", "A", "VDD", "VSS"])


def test_signoff_mode_names_missing_variables(monkeypatch):
    monkeypatch.chdir(ROOT)
    for variable in side.SIGNOFF_VARIABLES:
        monkeypatch.delenv(variable, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(ForgeError, match="SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, "
                                         "SIGNOFF_HEADER, SIGNOFF_NETLIST"):
        side.main(["ifx_fsf1_1"])


@pytest.mark.parametrize("argv", [[], ["--all", "ifx_fsf1_1"], ["--every"]])
def test_usage(argv, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ForgeError, match="usage"):
        side.main(argv)


# Simulation

def interpolate(table, slew, load):
    """Bilinear value of a Liberty table, in the library's time unit."""
    def bracket(axis, value):
        index = max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, down = bracket(table.index_1, slew)
    column, across = bracket(table.index_2, load)
    values = table.values
    return ((1 - down) * (1 - across) * values[row][column] + down * (1 - across) * values[row + 1][column]
            + (1 - down) * across * values[row][column + 1] + down * across * values[row + 1][column + 1])


def test_one_arc_against_the_liberty(tmp_path):
    # B rise of ifx_fsf1_1 with A low at the slow corner, the point of the design review's R2
    spice.ngspice()
    kit_root = kit.root()
    (corner,) = run.corners(ROOT / "signoff/ifx.limits.toml", ["slow"])
    entry = ENTRIES["ifx_fsf1_1"]
    (rise, fall) = side.cases_of(entry)
    cell, ports = side.extracted_netlist(entry.name, ROOT / "build/extracted")
    driver, driver_ports = side.extracted_netlist(side.DRIVER, ROOT / "build/extracted")

    def run_decks(decks):
        return [spice.run(text, tmp_path, str(kit_root), name) for name, text in decks]

    (found,) = side.measure(entry, corner.vdd, spice.header(corner, str(kit_root)), [cell, driver], ports,
                            driver_ports, run_decks, cases=[rise])
    assert found.penalty_pct > 0
    assert found.excursion_mv["A"] > 0

    # The load inverter acts as about 2.0 fF at Y's 50 % crossing, less than the 2.70 fF of the kit's
    # Liberty, so the bench reads about 3.5 % under the table here.
    library = liberty.read(ROOT / f"lib/ifx_{corner.name}.lib")
    kit_library = liberty.read(kit_root / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner.name}.lib")
    load = kit_library.cell(side.DRIVER).pin("A").capacitance
    (timing,) = [item for item in library.cell(entry.name).pin("Y").timings if item.related_pin == "B"]
    expected_rise = interpolate(timing.cell_rise, side.SLEW_NS, load) * 1000
    expected_fall = interpolate(timing.cell_fall, side.SLEW_NS, load) * 1000

    # the two edges must differ by more than the tolerance, or a swap would pass
    assert expected_fall > 1.1 * expected_rise
    assert found.ideal_ps == pytest.approx(expected_rise, rel=0.05)


def signoff_environment(tmp_path, header, netlist):
    environment = dict(os.environ, SIGNOFF_CORNER="slow_1p08V_125C", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.08",
                       SIGNOFF_TEMP="125", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    return environment


def test_signoff_bench_prints_figures(tmp_path, signoff_cells):
    spice.ngspice()
    kit_root = kit.root()
    (corner,) = run.corners(ROOT / "signoff/ifx.limits.toml", ["slow"])
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line for line in spice.header(corner, str(kit_root))
                                if not line.startswith(".option")) + "\n")
    done = subprocess.run([sys.executable, "-m", "ifmux_forge.benches.side", "ifx_fsf1_1"], cwd=ROOT,
                          env=signoff_environment(tmp_path, header, signoff_cells[1]),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(FIGURE.match(line).groups() for line in done.stdout.splitlines())
    assert set(figures) == {f"b_{edge}_a_low_{name}" for edge in ("rise", "fall")
                            for name in ("ideal_ps", "real_ps", "penalty_pct", "a_excursion_mv")} | {
        "worst_penalty_pct", "worst_excursion_mv"}
    assert float(figures["worst_penalty_pct"]) == float(figures["b_rise_a_low_penalty_pct"]) > 0
    assert list(tmp_path.glob("side_ifx_fsf1_1_0.log"))


def test_signoff_bench_fails_when_the_simulation_fails(tmp_path, signoff_cells):
    spice.ngspice()
    kit.root()
    done = subprocess.run([sys.executable, "-m", "ifmux_forge.benches.side", "ifx_fsf1_1"], cwd=ROOT,
                          env=signoff_environment(tmp_path, CASES / "header_nokit.spice",
                                                  signoff_cells[1]),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert done.stdout == ""
