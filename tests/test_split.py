import math
from pathlib import Path

import pytest

from ifmux_forge import template
from ifmux_forge.errors import ForgeError
from ifmux_forge.fold import Finger
from ifmux_forge.order import Arrangement, Placed
from ifmux_forge.place import Geometry, column_options, place
from ifmux_forge.rules import Rules
from ifmux_forge.split import clearance, layouts, plain

ROOT = Path(__file__).resolve().parents[1]
RULES = Rules.load(ROOT / "rules/sg13g2.toml")
ROW = template.load(ROOT / "templates/sg13g2_row.toml")


@pytest.fixture(scope="module")
def geometry():
    return Geometry(RULES, ROW, 130)


def device(name, kind, gate, width, drain="Y", source="A"):
    return Placed(Finger(name, name, kind, drain, gate, source, width, 130), False)


def full(geometry):
    """A transmission-gate column: PMOS on S and NMOS on S_n, both as wide as their bands."""
    top = device("XP", "pmos", "S", geometry.pmos[1] - geometry.pmos[0])
    bottom = device("XN", "nmos", "S_n", geometry.nmos[1] - geometry.nmos[0])
    return top, bottom


def rule(name):
    return RULES.nm(name)


def pad():
    return rule("Cnt.a") + 2 * rule("Cnt.d")


def ceiling(value):
    grid = RULES.nm("grid")
    return math.ceil(value / grid) * grid


# clearance of a split column

def test_split_column_halves_apart_and_contacted(geometry):
    top, bottom = full(geometry)
    found = layouts(geometry, top, bottom, (geometry.nmos[1], geometry.pmos[0]))
    assert found
    for _, pieces in found:
        poly = [piece for piece in pieces if piece.layer == "GatPoly"]
        for one in poly:
            for other in poly:
                if one.net != other.net:
                    assert one.rect.gap(other.rect) >= rule("Gat.b")
        assert sorted(piece.net for piece in pieces if piece.layer == "Cont") == ["S", "S_n"]
        assert sorted(piece.net for piece in pieces if piece.layer == "Metal1") == ["S", "S_n"]


def test_split_column_clearance_from_rules(geometry):
    top, bottom = full(geometry)
    channel = geometry.pmos[0] - geometry.nmos[1]

    # pads sit beside each other: each is pushed out until its corner clears the other half's strap
    dy = channel - 2 * rule("Gat.d") - pad() - rule("Gat.a")
    assert 0 < dy < rule("Gat.b")
    offset = ceiling(130 / 2 + math.sqrt(rule("Gat.b") ** 2 - dy ** 2)) + pad() // 2
    expected = offset + pad() // 2 + rule("Gat.b") + 130 // 2

    shared = plain(geometry, device("XA", "pmos", "A", 1135), device("XB", "nmos", "A", 760))
    sides, pieces = layouts(geometry, top, bottom, (geometry.nmos[1], geometry.pmos[0]))[0]
    assert sides in ((-1, 1), (1, -1))
    assert clearance(geometry, shared, pieces) == expected
    assert clearance(geometry, pieces, shared) == expected
    assert expected == 695
    assert expected > geometry.pitch_stacked


def test_split_column_uneven_sides_in_both_orders(geometry):
    """With room for one pad above the other half, the jogged pad makes one side wider than the other."""
    top = device("XP", "pmos", "S", 1120)
    bottom = device("XN", "nmos", "S_n", 740)
    channel = (geometry.band("nmos", 740)[1], geometry.band("pmos", 1120)[0])
    shared = plain(geometry, device("XA", "pmos", "A", 1120), device("XB", "nmos", "A", 740))
    spans = {}
    for sides, pieces in layouts(geometry, top, bottom, channel):
        spans[sides] = (clearance(geometry, shared, pieces), clearance(geometry, pieces, shared))
    assert spans[(0, -1)][0] > spans[(0, -1)][1]
    assert spans[(0, 1)][0] < spans[(0, 1)][1]
    assert spans[(0, -1)] == spans[(0, 1)][::-1]


def test_split_column_stacks_only_where_the_channel_holds_both(geometry):
    top = device("XP", "pmos", "S", 500)
    bottom = device("XN", "nmos", "S_n", 400)
    low = geometry.band("nmos", 400)[1]
    enough = 2 * rule("Gat.d") + 2 * pad() + rule("Gat.b")
    assert [sides for sides, _ in layouts(geometry, top, bottom, (low, low + enough))] == [(0, 0)]
    assert (0, 0) not in [sides for sides, _ in layouts(geometry, top, bottom, (low, low + enough - RULES.nm("grid")))]


def test_split_column_without_room_is_refused(geometry):
    top, bottom = full(geometry)
    low = geometry.nmos[1]
    tight = 2 * rule("Gat.d") + pad() + rule("Gat.a") - RULES.nm("grid")
    assert layouts(geometry, top, bottom, (low, low + tight)) == []

    # a PMOS taller than the band leaves the same channel inside a whole column
    tall = device("XP", "pmos", "S", geometry.pmos[1] - low - tight)
    arrangement = Arrangement(columns=[(tall, bottom)], rows={}, cost=(0,))
    with pytest.raises(ForgeError, match="no room for its two gate contacts"):
        column_options(arrangement, geometry)


# joins and placement

def test_half_joined_to_its_neighbour_needs_one_contact(geometry):
    """einvn_1: the TE_B half of the split column joins the TE_B column beside it above the PMOS band."""
    from ifmux_forge import netlist
    from ifmux_forge.fold import fold
    from ifmux_forge.order import arrange

    subckt = netlist.read(ROOT / "cells/einvn_1.cir", RULES)
    fingers = fold(subckt, {"nmos": 760, "pmos": 1135}, RULES.nm("grid"))
    placement = place(subckt.name, arrange(fingers), fingers, subckt.ports, geometry)
    split = [gate for gate in placement.gates if len(set(gate.nets.values())) == 2]
    assert len(split) == 1
    assert list(split[0].landings) == ["nmos"]
    bridges = [shape for shape in placement.shapes if shape.role == "bridge"]
    assert bridges and all(shape.net == "TE_B" for shape in bridges)
    assert min(shape.rect.bottom for shape in bridges) >= geometry.pmos[1] + rule("Gat.d")


# crossing pass pairs

@pytest.mark.xfail(strict=True, reason="listed miss ifmux:review:pass_pair_contacts: Place reserves no jumper gap yet")
def test_crossing_pass_pair_gets_its_jumper_gap(geometry):
    """The transmission-gate pair's diffusion nets come in another order in each row, so one must pass under another in GatPoly."""
    from ifmux_forge import netlist
    from ifmux_forge.fold import fold
    from ifmux_forge.order import arrange

    subckt = netlist.read(ROOT / "tests/cases/generator_tg_pair.cir", RULES)
    fingers = fold(subckt, {"nmos": 760, "pmos": 1135}, RULES.nm("grid"))
    arrangement = arrange(fingers)
    placement = place(subckt.name, arrangement, fingers, subckt.ports, geometry)

    # two pads, each landing with its space to a Metal1 wire between them, and the poly space to the gates outside
    landing = rule("Cnt.a") + 2 * max(rule("M1.c"), -(-(rule("M1.a") - rule("Cnt.a")) // 10) * 5)
    gap = 2 * rule("Gat.b") + pad() + landing + 2 * rule("M1.b") + rule("M1.a")
    assert gap == 1340

    orders = {kind: [junction.net for junction in sorted(placement.junctions[kind], key=lambda one: one.x)
                     if junction.kind == "contacted" and junction.net not in ("VDD", "VSS")] for kind in ("pmos", "nmos")}
    both = set(orders["pmos"]) & set(orders["nmos"])
    top, bottom = ([net for net in orders[kind] if net in both] for kind in ("pmos", "nmos"))
    assert top != bottom
    edges = sorted(gate.x for gate in placement.gates)
    assert max(right - left for left, right in zip(edges, edges[1:])) - geometry.length >= gap


def test_every_layout_contacts_every_gate_net(geometry):
    """Two split columns side by side may each join a half to the other, but never both halves of one net."""
    from ifmux_forge import netlist
    from ifmux_forge.fold import fold
    from ifmux_forge.order import arrange

    subckt = netlist.read(ROOT / "tests/cases/split_side_by_side.cir", RULES)
    fingers = fold(subckt, {"nmos": 760, "pmos": 1135}, RULES.nm("grid"))
    arrangement = arrange(fingers)
    assert [tuple(placed.finger.gate for placed in pair) for pair in arrangement.columns] == [("TE_B", "TE")] * 2
    variant, joined = 0, 0
    while (placement := place(subckt.name, arrangement, fingers, subckt.ports, geometry, variant=variant)) is not None:
        contacted = {gate.nets[kind] for gate in placement.gates for kind in gate.landings}
        assert contacted == {"TE_B", "TE"}, variant
        joined += any(shape.role == "bridge" for shape in placement.shapes)
        variant += 1
    assert variant > 1 and joined
