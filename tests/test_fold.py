from dataclasses import replace
from pathlib import Path

import pytest

from ifmux_forge import netlist, synthesis, template
from ifmux_forge.errors import SourceError
from ifmux_forge.fold import fingers_of, fold
from ifmux_forge.netlist import MAX_FINGERS, Device
from ifmux_forge.order import arrangements
from ifmux_forge.place import Geometry, place
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
GRID = 5


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules/sg13g2.toml")


@pytest.fixture(scope="module")
def row():
    return template.load(ROOT / "templates/sg13g2_row.toml")


def device(w, ng=1, m=1):
    return Device("XP0", "pmos", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", w, 0.13, ng, m, 7)


def widths(fingers):
    return [finger.width for finger in fingers]


# Finger count

def test_device_twice_the_band_gives_two_band_fingers(rules):
    subckt = netlist.read(CASES / "fold_two_fingers.cir", rules)
    fingers = fold(subckt, {"pmos": 1120, "nmos": 740}, GRID)
    assert [(finger.name, finger.device, finger.width) for finger in fingers] == [
        ("XP0.0", "XP0", 1120), ("XP0.1", "XP0", 1120), ("XN0", "XN0", 740)]


def test_band_width_stays_one_finger():
    assert widths(fingers_of(device(1.12), 1120, GRID)) == [1120]


def test_one_grid_step_past_the_band_folds():
    # 1125 nm is 225 steps: two fingers would be 562.5 nm, so three of 375 nm
    assert widths(fingers_of(device(1.125), 1120, GRID)) == [375] * 3
    assert widths(fingers_of(device(1.13), 1120, GRID)) == [565] * 2


def test_ng_and_m_set_the_least_count():
    assert widths(fingers_of(device(1.0, ng=2), 1120, GRID)) == [500, 500]
    assert widths(fingers_of(device(0.5, ng=2, m=2), 1120, GRID)) == [250] * 4


def test_uneven_width_takes_the_next_count_that_splits_on_the_grid(rules):
    subckt = netlist.read(CASES / "fold_uneven.cir", rules)
    (wide, _, _) = subckt.devices
    assert widths(fingers_of(wide, 1135, GRID, subckt.path)) == [625] * 4


def test_width_no_count_splits_is_refused_with_its_line(rules):
    subckt = netlist.read(CASES / "fold_uneven.cir", rules)
    (_, prime, _) = subckt.devices
    with pytest.raises(SourceError) as caught:
        fingers_of(prime, 1135, GRID, subckt.path)
    message = str(caught.value)
    assert message.startswith(f"{subckt.path}:{prime.line}: XP1: w=2.33u does not split into 3 to {MAX_FINGERS} equal fingers")


def test_maximum_count_and_one_step_past_it():
    assert widths(fingers_of(device(MAX_FINGERS * 0.5), 500, GRID)) == [500] * MAX_FINGERS
    with pytest.raises(SourceError, match=f"needs {MAX_FINGERS + 1} fingers to fit its 500 nm band"):
        fingers_of(device(MAX_FINGERS * 0.5 + 0.005), 500, GRID)


def test_widest_devices_of_the_template_fold(rules, row):
    # the committed template's bands are 1135 nm (PMOS) and 760 nm (NMOS), so 16 fingers hold 18.16 and 12.16 um
    subckt = netlist.read(CASES / "fold_widest.cir", rules)
    geometry, fingers = synthesis.folded(subckt, rules, row)
    assert sorted({(finger.kind, finger.width) for finger in fingers}) == [("nmos", 760), ("pmos", 1135)]
    assert len(fingers) == 2 * MAX_FINGERS


@pytest.mark.parametrize("name, line, widest", [("pmos", 4, "18.16"), ("nmos", 6, "12.16")])
def test_one_step_past_the_widest_device_refused(rules, row, name, line, widest):
    path = CASES / f"fold_{name}_past_widest.cir"
    subckt = netlist.read(path, rules)
    with pytest.raises(SourceError) as caught:
        synthesis.folded(subckt, rules, row)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: X{name[0].upper()}0: w={float(widest) + 0.005:g}u needs 17 fingers")
    assert message.endswith(f"so the widest {name.upper()} this row holds is {widest} um")


# Placement of the fingers

def test_two_fingers_share_one_contacted_junction(rules, row):
    subckt = netlist.read(CASES / "fold_two_fingers.cir", rules)
    geometry = Geometry(rules, row, 130)
    fingers = fold(subckt, {"pmos": 1120, "nmos": 740}, GRID)
    arrangement = arrangements(fingers)[0]
    placement = place(subckt.name, arrangement, fingers, subckt.ports, geometry)
    junctions = placement.junctions["pmos"]
    assert [junction.net for junction in junctions] in (["VDD", "Y", "VDD"], ["Y", "VDD", "Y"])
    (shared,) = [junction for junction in junctions[1:-1]]
    left, right = [gate.x for gate in placement.gates if "pmos" in gate.nets]
    assert left < shared.x < right
    assert right - left == geometry.pitch_contacted
    cuts = [shape.rect for shape in placement.of("Cont", "contact") if shape.net == shared.net
            and shape.rect.left < shared.x < shape.rect.right and shape.rect.bottom >= geometry.pmos[0]]
    assert len(cuts) == len(shared.sites) > 1
