from pathlib import Path

import pytest

from ifmux_forge import template
from ifmux_forge.geometry import Rect
from ifmux_forge.place import Geometry, Shape
from ifmux_forge.route import METAL1, METAL2, POLY, Route, RouteError, Router, merged_region, rules_from, runs, too_close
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
    area = [Rect(0, 0, WIDTH, HEIGHT)] * 4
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


# Corners on the 5 nm grid, with the kit's Metal1 and GatPoly space of 180 nm

@pytest.mark.parametrize("dx, dy, close", [(125, 125, True), (125, 130, False), (130, 125, False), (175, -50, True), (180, -50, False)])
def test_corner_spacing_on_grid(rules, dx, dy, close):
    for layer in (POLY, METAL1):
        first, second = apart(dx, dy)
        assert too_close(first, second, rules.space[layer]) is close
        assert too_close(second, first, rules.space[layer]) is close


@pytest.mark.parametrize("dx, dy, legal", [(125, 125, False), (125, 130, True)])
def test_router_refuses_corner_to_corner(rules, dx, dy, legal):
    wall = Rect(1000, 400, 1160, 800)
    made = Router([Shape("Metal1", wall, "W", "wall")], rules, [0], [0], [Rect(0, 0, WIDTH, HEIGHT)] * 4)
    candidate = Rect(wall.right + dx, wall.top + dy, wall.right + dx + 160, wall.top + dy + 400)
    assert made.hard(METAL1, candidate, "N") is legal
    assert made.hard(METAL1, candidate.mirrored_x(2 * wall.centre[0]), "N") is legal


# A net's own pieces: necks and notches that the merge can't close

def own_net(rules, fixed, routed, walls=()):
    """A router where net N has fixed and routed shapes, and net W has walls."""
    shapes = [Shape(layer, rect, "N", "fixed") for layer, rect in fixed] + [Shape(layer, rect, "W", "wall") for layer, rect in walls]
    made = Router(shapes, rules, [0], [0], [Rect(-5000, -5000, 10_000, 10_000)] * 4)
    route = Route("N")
    for layer, rect in routed:
        shape = Shape(layer, rect, "N", "wire")
        made.enter(shape)
        route.shapes.append(shape)
    made.routes["N"] = route
    return made, route


STRIPE = ("GatPoly", Rect(1000, 0, 1130, 1000))


@pytest.mark.parametrize("overlap, neck", [(90, True), (95, False)])
def test_poly_corner_neck(rules, overlap, neck):
    # a poly wire over the stripe's top corner: the two meet in a neck as wide as the overlap's diagonal
    wire = ("GatPoly", Rect(1130 - overlap, 1000 - overlap, 1130 - overlap + 400, 1000 - overlap + 130))
    made, _ = own_net(rules, [STRIPE], [wire])
    assert bool(made.faults("N")) is neck


@pytest.mark.parametrize("dx, dy, notch", [(135, 20, True), (125, 130, False), (175, -155, True), (175, -160, False)])
def test_metal1_corner_gap_of_one_net(rules, dx, dy, notch):
    # the merge closes a gap under the space, but a corner gap stays, and a strip narrower than the width is a neck
    first = Rect(0, 0, 160, 400)
    second = Rect(160 + dx, 400 + dy, 320 + dx, 800 + dy)
    made, _ = own_net(rules, [], [("Metal1", first), ("Metal1", second)])
    assert bool(made.faults("N")) is notch


def test_neck_patched(rules):
    wire = ("GatPoly", Rect(1040, 910, 1440, 1040))
    made, route = own_net(rules, [STRIPE], [wire])
    assert made.faults("N")
    laid, left = made.mend("N")
    assert (laid, left) == (1, [])
    patch = next(shape.rect for shape in route.shapes if shape.role == "patch")
    assert not made.soft(POLY, patch, "N") and made.hard(POLY, patch, "N")


def test_patches_on_grid(rules):
    made, _ = own_net(rules, [STRIPE], [("GatPoly", Rect(1040, 910, 1440, 1040))])
    faults = made.faults("N")
    assert any(value % 5 for _, spot in faults for value in (spot.left, spot.bottom, spot.right, spot.top))
    for layer, spot in faults:
        for patch in made.patches(layer, spot):
            assert all(value % 5 == 0 for value in (patch.left, patch.bottom, patch.right, patch.top))


def test_corner_gap_left_where_no_patch_fits(rules):
    # W keeps the space to both pieces of N, but not to anything that fills the gap between their corners
    pieces = [("Metal1", Rect(0, 0, 160, 400)), ("Metal1", Rect(295, 420, 455, 820))]
    made, _ = own_net(rules, [], pieces, [("Metal1", Rect(340, -1000, 500, 240))])
    assert all(made.hard(METAL1, rect, "N") for _, rect in pieces)
    _, left = made.mend("N")
    assert left
    assert "N" in made.settle()


# Area rules

def island_area(made, layer, net):
    return merged_region(made.shapes_of(layer, net), made.rules.space[layer]).area()


def test_contact_and_via_stack_grows_to_metal1_area(rules):
    made, route = own_net(rules, [], [])
    for kind in ("contact", "via"):
        shapes, _, _ = made.structure(kind, 2000, 2000, "N")
        for shape in shapes:
            made.enter(shape)
            route.shapes.append(shape)
    before = island_area(made, METAL1, "N")
    assert before < rules.least_area[METAL1]
    made.grow()
    assert island_area(made, METAL1, "N") >= rules.least_area[METAL1]
    assert island_area(made, POLY, "N") >= rules.least_area[POLY]
    assert island_area(made, METAL2, "N") >= rules.least_area[METAL2]
    assert not made.settle()


@pytest.mark.parametrize("height, grown", [(445, True), (450, False)])
def test_metal1_area_limit(rules, height, grown):
    # 200 x 450 nm is exactly M1.d
    made, route = own_net(rules, [], [("Metal1", Rect(0, 0, 200, height))])
    made.grow()
    assert any(shape.role == "grown" for shape in route.shapes) is grown
    assert island_area(made, METAL1, "N") >= rules.least_area[METAL1]


@pytest.mark.parametrize("length, grown", [(810, True), (815, False)])
def test_activ_area_limit(rules, length, grown):
    # a 150 nm finger between two contacts is 810 nm long, 0.1215 um2 against Act.d = 0.122
    made = Router([Shape("Activ", Rect(1000, 600, 1000 + length, 750), None, "device")], rules, [0], [0],
                  [Rect(-5000, -5000, 10_000, 10_000)] * 4)
    added = made.grow()
    assert bool(added) is grown
    assert merged_region([Rect(1000, 600, 1000 + length, 750)] + [shape.rect for shape in added], 0).area() >= rules.diffusion_area


def test_growth_blocked(rules):
    pad = ("Metal1", Rect(0, 0, 160, 260))
    walls = [("Metal1", Rect(-1000, 440, 1000, 600)), ("Metal1", Rect(-1000, -340, 1000, -180)),
             ("Metal1", Rect(340, -1000, 500, 1000)), ("Metal1", Rect(-340, -1000, -180, 1000))]
    made, _ = own_net(rules, [], [pad], walls)
    with pytest.raises(RouteError, match=r"^net N: a Metal1 island of 0\.0416 um2 .* can't grow to 0\.09 um2"):
        made.grow()


def test_conflict_count_agrees_with_the_spacing_test(rules):
    """The router's unrolled count gives what too_close and space give shape by shape, wide Metal1 included."""
    import random

    draw = random.Random(11)
    wall, _ = router(rules)
    others = []
    for index in range(60):
        left, bottom = draw.randrange(0, 3000, 5), draw.randrange(0, 3000, 5)
        rect = Rect(left, bottom, left + draw.choice((160, 200, 320, 600)), bottom + draw.choice((160, 200, 320, 600)))
        net = f"n{index % 5}"
        wall.enter(Shape("Metal1", rect, net, "wire"))
        others.append((rect, net))
    for _ in range(200):
        left, bottom = draw.randrange(-200, 3200, 5), draw.randrange(-200, 3200, 5)
        rect = Rect(left, bottom, left + draw.choice((160, 330)), bottom + draw.choice((160, 330)))
        expected = sum(1 for other, owner in others if owner != "n0" and too_close(rect, other, wall.space(METAL1, rect, other)))
        assert wall.soft(METAL1, rect, "n0") == expected




@pytest.mark.parametrize("bend", [None, (0, 0, 0)])
def test_metal2_turns_once_between_offset_pads(rules, monkeypatch, bend):
    """Metal1 and GatPoly are walled off between the pads, which sit a row apart, so Metal2 must climb."""
    import ifmux_forge.route

    if bend:
        monkeypatch.setattr(ifmux_forge.route, "BEND_COST", bend)
    pads = [Shape("Metal1", Rect(220, 200, 380, 400), "N", "pad"), Shape("Metal1", Rect(2020, 1200, 2180, 1400), "N", "pad")]
    walls = [Shape(layer, rect, "W", "wall") for layer in ("Metal1", "GatPoly")
             for rect in (Rect(700, -1000, 1700, 2600), Rect(-1000, 700, 700, 2600), Rect(1700, -1000, 3400, 900))]
    made = Router(pads + walls, rules, range(0, WIDTH + 1, 100), range(0, HEIGHT + 1, 100), [Rect(0, 0, WIDTH, HEIGHT)] * 4)
    route = made.route("N", [made.nodes_on(METAL1, pad.rect, "N") for pad in pads], set(), [], {POLY, METAL1, METAL2})
    segments = len(layers_of(route, "Metal2", "wire"))
    if bend:
        assert segments > 2
    else:
        assert segments == 2


# Pin access

@pytest.mark.parametrize("left, clash", [(1345 + 210, False), (1345 + 205, True)])
def test_other_metal2_keeps_clear_of_a_pin_access_landing(rules, left, clash):
    # the landings are squares of 145 nm half width on (1200, 400) and (1200, 800), and the Metal2 space is 210 nm
    made, groups = router(rules)
    bar = Rect(1095, 255, 1305, 945)
    keepouts = [Rect.around(1200, 400, 145), Rect.around(1200, 800, 145)]
    route = made.route("N", groups, set(), [(bar, made.nodes_on(METAL1, bar, "N"), keepouts)], {POLY, METAL1})
    assert route.pin == bar
    assert not any(made.conflicts().values())
    assert not any(shape.role == "access" for shape in route.shapes)

    wire = Shape("Metal2", Rect(left, 300, left + 200, 500), "M", "wire")
    made.routes["M"] = Route("M", [wire])
    made.enter(wire)
    found = made.conflicts()
    assert bool(found.get("N")) == clash
    assert bool(found.get("M")) == clash
    made.unroute("N")
    assert not any(made.conflicts().values())
