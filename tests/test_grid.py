from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from ifmux_forge import synthesis, template
from ifmux_forge.geometry import centred, half_up, low_half
from ifmux_forge.place import Geometry
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
ROW = ROOT / "templates/sg13g2_row.toml"


def varied(**values):
    """The committed table with some rule values changed, for Geometry alone."""
    table = Rules.load(ROOT / "rules/sg13g2.toml")
    entries = dict(table.entries)
    for name, value in values.items():
        entries[name.replace("_", ".", 1)] = replace(entries[name.replace("_", ".", 1)], value=value)
    return Rules(entries, table.grid, "varied")


def region_of(shape):
    if isinstance(shape.rect, db.Region):
        return shape.rect.dup()
    rect = shape.rect
    return db.Region(db.Box(rect.left, rect.bottom, rect.right, rect.top))


# derived values

@pytest.mark.parametrize("size, half, low", [(160, 80, 80), (165, 85, 80), (190, 95, 95), (205, 105, 100)])
def test_halves(size, half, low):
    assert half_up(size, 5) == half
    assert low_half(size, 5) == low
    cut = centred(1000, 2000, size, 5)
    assert (cut.width, cut.height) == (size, size)
    assert all(value % 5 == 0 for value in (cut.left, cut.bottom, cut.right, cut.top))


def test_kit_geometry():
    geometry = Geometry(Rules.load(ROOT / "rules/sg13g2.toml"), template.load(ROW), 130)
    assert geometry.half == {"GatPoly": 65, "Metal1": 80, "Metal2": 100}
    assert (geometry.wire_pitch, geometry.mesh_step) == (340, 85)
    assert (geometry.gate_to_contact, geometry.pitch_contacted, geometry.pitch_break) == (255, 510, 1020)


def test_odd_metal1_width_snaps_outward():
    geometry = Geometry(varied(M1_a=0.165), template.load(ROW), 130)
    assert geometry.half["Metal1"] == 85
    assert geometry.wire_pitch == 350
    assert geometry.mesh_step == 90


def test_odd_activ_space_snaps_outward():
    geometry = Geometry(varied(Act_b=0.205, pSD_c=0.15), template.load(ROW), 130)
    assert geometry.edge["Activ"] == 105
    assert geometry.pitch_break == 2 * (255 + 80 + 70) + 205
    assert geometry.pitch_break % 5 == 0


@pytest.mark.parametrize("values, edge", [({}, 110), ({"pSD_c": 0.175}, 105), ({"pSD_c": 0.185}, 115),
                                          ({"Act_b": 0.23, "pSD_c": 0.175}, 115)])
def test_activ_edge_keeps_psd_enclosure_and_half_space(values, edge):
    """PMOS diffusion stays pSD.c inside the implant, which overhangs the cell by 0.07 um, and half of Act.b from the edge."""
    assert Geometry(varied(**values), template.load(ROW), 130).edge["Activ"] == edge


def test_odd_gate_length():
    geometry = Geometry(Rules.load(ROOT / "rules/sg13g2.toml"), template.load(ROW), 135)
    assert geometry.gate(1000) == (935, 1070)
    assert geometry.gate_to_contact == 70 + 110 + 80
    assert geometry.pitch_stacked == 135 + 180


# a whole cell drawn with M1.a = 0.165

@pytest.fixture(scope="module")
def odd_cell():
    rules = Rules.load(CASES / "table_m1_a_odd.toml")
    return synthesis.synth(ROOT / "cells/einvn_1.cir", rules, ROW, ROOT / "cells/catalogue.toml")


def test_odd_width_on_grid(odd_cell):
    for shape in odd_cell.shapes:
        for polygon in region_of(shape).each():
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull()), shape.layer
    for _, x, y in odd_cell.labels:
        assert x % 5 == 0 and y % 5 == 0


def test_odd_width_metal1_wires_and_gaps(odd_cell):
    nets = {}
    for shape in odd_cell.shapes:
        if shape.layer == "Metal1":
            nets.setdefault(shape.net, db.Region()).insert(region_of(shape))
    assert len(nets) >= 5
    for net, region in nets.items():
        region.merge()
        assert region.width_check(165, False, db.Metrics.Euclidian).is_empty(), net
        assert region.space_check(180, False, db.Metrics.Euclidian).is_empty(), net
    names = sorted(nets)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            assert nets[net].separation_check(nets[other], 180, False, db.Metrics.Euclidian).is_empty(), (net, other)


def test_routing_grid_on_the_grid_beside_a_stack():
    # the einvn stacks put their gates 395 nm apart, so the middle of each stack is off the 5 nm grid
    rules = Rules.load(ROOT / "rules/sg13g2.toml")
    subckt, entry, rules, row = synthesis.inputs(ROOT / "cells/einvn_1.cir", rules, ROW, ROOT / "cells/catalogue.toml")
    geometry, fingers = synthesis.folded(subckt, rules, row)
    passing = synthesis.pass_nets(subckt, entry)
    placement = synthesis.candidates(subckt, entry, fingers, geometry, passing)[0][4]
    stacks = [junction.x for row in placement.junctions.values() for junction in row if junction.kind == "stacked"]
    assert any(x % geometry.grid for x in stacks)
    xs, ys, _ = synthesis.grid_of(placement, geometry)
    assert all(x % geometry.grid == 0 for x in xs)
    assert all(y % geometry.grid == 0 for y in ys)
