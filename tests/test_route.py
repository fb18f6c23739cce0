from pathlib import Path

import pytest

from ifmux_forge import template
from ifmux_forge.geometry import Rect
from ifmux_forge.place import Geometry, Shape
from ifmux_forge.route import METAL1, METAL2, POLY, RouteError, Router, rules_from, runs, too_close
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
WIDTH, HEIGHT = 2400, 1600


@pytest.fixture(scope="module")
def rules():
    geometry = Geometry(Rules.load(ROOT / "rules/sg13g2.toml"), template.load(ROOT / "templates/sg13g2_row.toml"), 130)
    return rules_from(geometry)


def router(rules, metal1_wall=False, poly_wall=False):
    """Net N has a Metal1 pad at each end of the area; the walls of W and P run past its top and bottom."""
    pads = [Shape("Metal1", Rect(220, 700, 380, 900), "N", "pad"), Shape("Metal1", Rect(2020, 700, 2180, 900), "N", "pad")]
    shapes = list(pads)
    if metal1_wall:
        shapes.append(Shape("Metal1", Rect(1120, -1000, 1280, HEIGHT + 1000), "W", "wall"))
    if poly_wall:
        shapes.append(Shape("GatPoly", Rect(1135, -1000, 1265, HEIGHT + 1000), "P", "wall"))
    area = [Rect(0, 0, WIDTH, HEIGHT)] * 3
    made = Router(shapes, rules, range(0, WIDTH + 1, 100), range(0, HEIGHT + 1, 100), area)
    groups = [made.nodes_on(METAL1, pad.rect, "N") for pad in pads]
    assert all(groups)
    return made, groups


def layers_of(route, layer, role=None):
    return [shape for shape in route.shapes if shape.layer == layer and (role is None or shape.role == role)]


# Walls

def test_walls_block_poly_and_metal1(rules):
    made, groups = router(rules, metal1_wall=True, poly_wall=True)
    with pytest.raises(RouteError, match="net N: no path") as caught:
        made.route("N", groups, set(), [], {POLY, METAL1})
    assert caught.value.net == "N"


def test_walls_crossed_on_metal2(rules):
    made, groups = router(rules, metal1_wall=True, poly_wall=True)
    route = made.route("N", groups, set(), [], {POLY, METAL1, METAL2})
    assert len(layers_of(route, "Metal2", "wire")) >= 1
    assert len(layers_of(route, "Via1")) >= 2
    wall = Rect(1120, -1000, 1280, HEIGHT + 1000)
    for shape in layers_of(route, "Metal1"):
        assert not too_close(shape.rect, wall, rules.space[METAL1])


def test_metal1_wall_alone_crossed_on_poly(rules):
    made, groups = router(rules, metal1_wall=True)
    route = made.route("N", groups, set(), [], {POLY, METAL1})
    assert layers_of(route, "GatPoly", "wire")
    assert len(layers_of(route, "Cont")) >= 2


def test_open_area_keeps_off_metal2(rules):
    made, groups = router(rules)
    route = made.route("N", groups, set(), [], {POLY, METAL1, METAL2})
    assert route.shapes
    assert not layers_of(route, "Metal2")
    assert not layers_of(route, "Via1")


# Spacing

SPACE = 180


def apart(dx, dy, width=160, height=400):
    """A box and another one dx to its right and dy above it (negative values overlap in that axis)."""
    first = Rect(0, 0, width, height)
    return first, Rect(width + dx, height + dy, 2 * width + dx, 2 * height + dy)


@pytest.mark.parametrize("dx, dy, close", [
    (SPACE, -100, False), (SPACE - 1, -100, True),
    (-50, SPACE, False), (-50, SPACE - 1, True),
    (0, -100, True), (-20, -20, True),
    (108, 144, False), (108, 143, True), (144, 108, False), (143, 108, True),
    (SPACE - 1, SPACE - 1, False), (1, 1, True),
])
def test_too_close_limits(dx, dy, close):
    first, second = apart(dx, dy)
    assert too_close(first, second, SPACE) is close
    assert too_close(second, first, SPACE) is close


# Runs

def test_runs_joins_straight():
    path = [(METAL1, i, 4) for i in range(5)]
    assert runs(path) == [((METAL1, 0, 4), (METAL1, 4, 4))]


def test_runs_splits_at_bend():
    path = [(METAL1, 0, 0), (METAL1, 1, 0), (METAL1, 2, 0), (METAL1, 2, 1), (METAL1, 2, 2)]
    assert runs(path) == [((METAL1, 0, 0), (METAL1, 2, 0)), ((METAL1, 2, 0), (METAL1, 2, 2))]


def test_runs_splits_at_layer_change():
    path = [(METAL1, 0, 0), (METAL1, 1, 0), (METAL2, 1, 0), (METAL2, 2, 0), (METAL2, 3, 0)]
    assert runs(path) == [((METAL1, 0, 0), (METAL1, 1, 0)), ((METAL1, 1, 0), (METAL2, 1, 0)), ((METAL2, 1, 0), (METAL2, 3, 0))]


def test_runs_two_changes_in_a_row():
    path = [(POLY, 0, 0), (METAL1, 0, 0), (METAL2, 0, 0)]
    assert runs(path) == [((POLY, 0, 0), (METAL1, 0, 0)), ((METAL1, 0, 0), (METAL2, 0, 0))]
