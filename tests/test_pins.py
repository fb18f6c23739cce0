from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ifmux_forge.errors import ForgeError
from ifmux_forge.geometry import Rect
from ifmux_forge.pins import access_points, check_pins, clear_points, clearances_of, metal1_of
from ifmux_forge.place import Shape
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]

# a vertical bar over (480, 420) and (480, 840), a horizontal one over (480, 420) and (960, 420)
VERTICAL = Rect(480 - 105, 420 - 145, 480 + 105, 840 + 145)
HORIZONTAL = Rect(480 - 145, 420 - 105, 960 + 145, 420 + 105)


def region(*rects):
    found = db.Region()
    for rect in rects:
        found.insert(db.Box(rect.left, rect.bottom, rect.right, rect.top))
    return found


def one_pin_cell(*rects):
    shapes = [Shape("Metal1", rect, "A", "pin") for rect in rects]
    shapes.append(Shape("Metal1", Rect(0, -220, 960, 220), "VSS", "rail"))
    return SimpleNamespace(name="ifx_test", directions={"A": "I", "VSS": "B"}, shapes=shapes)


# Bars on the grid

def test_vertical_bar_covers_two():
    assert access_points(region(VERTICAL)) == [(480, 420), (480, 840)]
    check_pins(one_pin_cell(VERTICAL))


def test_horizontal_bar_covers_two():
    assert access_points(region(HORIZONTAL)) == [(480, 420), (960, 420)]
    check_pins(one_pin_cell(HORIZONTAL))


@pytest.mark.parametrize("short", [5, 1])
def test_vertical_bar_short_at_top(short):
    bar = Rect(VERTICAL.left, VERTICAL.bottom, VERTICAL.right, VERTICAL.top - short)
    assert access_points(region(bar)) == [(480, 420)]
    with pytest.raises(ForgeError, match="pin A has 1 Via1 access points"):
        check_pins(one_pin_cell(bar))


@pytest.mark.parametrize("short", [5, 1])
def test_horizontal_bar_short_at_left(short):
    bar = Rect(HORIZONTAL.left + short, HORIZONTAL.bottom, HORIZONTAL.right, HORIZONTAL.top)
    assert access_points(region(bar)) == [(960, 420)]
    with pytest.raises(ForgeError, match="pin A has 1"):
        check_pins(one_pin_cell(bar))


def test_narrow_side_short():
    # 5 nm too narrow for the narrow enclosure, and too short for the long one
    bar = Rect(VERTICAL.left + 5, VERTICAL.bottom, VERTICAL.right, VERTICAL.top)
    assert access_points(region(bar)) == []


def test_two_pieces_make_one_landing():
    halves = (Rect(VERTICAL.left, VERTICAL.bottom, 480, VERTICAL.top), Rect(480, VERTICAL.bottom, VERTICAL.right, VERTICAL.top))
    assert access_points(region(*halves)) == [(480, 420), (480, 840)]
    check_pins(one_pin_cell(*halves))


def test_off_grid_bar():
    assert access_points(region(VERTICAL.moved(5, 0))) == []


def test_empty_region_fails():
    assert access_points(db.Region()) == []
    with pytest.raises(ForgeError, match="pin A has 0"):
        check_pins(one_pin_cell())


def test_garbled_inputs_fail():
    with pytest.raises(ForgeError, match="klayout.db.Region"):
        access_points([VERTICAL])
    with pytest.raises(ForgeError, match="must be positive"):
        access_points(region(VERTICAL), site_width_nm=0)


def test_rules_on_cell_are_used():
    rules = Rules.load(ROOT / "rules/sg13g2.toml")
    assert (rules.nm("V1.a"), rules.nm("V1.c"), rules.nm("V1.c1")) == (190, 10, 50)
    cell = one_pin_cell(VERTICAL)
    cell.rules = rules
    check_pins(cell)
    cell.row_pitch = 400
    with pytest.raises(ForgeError, match="480 x 400 nm grid"):
        check_pins(cell)


# Metal2 and Via1 of other nets

def with_other_net(cell, layer, rect, net="B"):
    cell.shapes.append(Shape(layer, rect, net, "wire"))
    return cell


@pytest.mark.parametrize("left, clear", [(790, 2), (785, 1)])
def test_other_metal2_beside_a_landing(left, clear):
    # the narrow landing at (480, 420) ends at x = 580, and Mn.b is 210 nm
    cell = with_other_net(one_pin_cell(VERTICAL), "Metal2", Rect(left, 300, left + 200, 540))
    points = access_points(metal1_of(cell, "A"))
    assert len(clear_points(cell, "A", points)) == clear
    if clear == 2:
        check_pins(cell)
    else:
        with pytest.raises(ForgeError, match=r"pin A has 1 Via1 access points .* \(1 more too near other nets' Metal2"):
            check_pins(cell)


@pytest.mark.parametrize("left, clear", [(795, 2), (790, 1)])
def test_other_via_beside_a_landing(left, clear):
    # the cut at (480, 420) ends at x = 575, and V1.b is 220 nm
    cell = with_other_net(one_pin_cell(VERTICAL), "Via1", Rect(left, 325, left + 190, 515))
    assert len(clear_points(cell, "A", access_points(metal1_of(cell, "A")))) == clear


def test_other_metal2_over_the_pin_leaves_none():
    cell = with_other_net(one_pin_cell(VERTICAL), "Metal2", Rect(380, 200, 580, 1100))
    with pytest.raises(ForgeError, match=r"pin A has 0 Via1 access points .* \(2 more"):
        check_pins(cell)


def test_own_metal2_over_the_pin_is_no_obstacle():
    check_pins(with_other_net(one_pin_cell(VERTICAL), "Metal2", Rect(380, 200, 580, 1100), net="A"))


def test_clearances_from_the_rule_table():
    rules = Rules.load(ROOT / "rules/sg13g2.toml")
    assert clearances_of(rules) == clearances_of()


# Real cells

def test_einvn_pins_reachable(einvn):
    check_pins(einvn)
    for port, direction in einvn.directions.items():
        if direction != "B":
            assert len(access_points(metal1_of(einvn, port))) >= 2, port


def test_fsf1_pins_reachable(fsf1):
    check_pins(fsf1)
    for port, direction in fsf1.directions.items():
        if direction != "B":
            assert len(access_points(metal1_of(fsf1, port))) >= 2, port


def test_fsf1_inner_node_labelled_not_pin(fsf1):
    assert "x" not in fsf1.directions
    assert "x" not in fsf1.pins
    spots = [(x, y) for text, x, y in fsf1.labels if text == "x"]
    assert len(spots) == 1
    metal = metal1_of(fsf1, "x")
    assert not metal.is_empty()
    x, y = spots[0]
    assert (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) - metal).is_empty()
