import random
from pathlib import Path
from types import SimpleNamespace

import pytest

from ifmux_forge import catalogue, netlist, synthesis, template
from ifmux_forge.errors import ForgeError
from ifmux_forge.fold import fold
from ifmux_forge.order import arrangements
from ifmux_forge.route import METAL2
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
RULES = Rules.load(ROOT / "rules/sg13g2.toml")
ROW = template.load(ROOT / "templates/sg13g2_row.toml")


def inputs(name):
    path = ROOT / f"cells/{name}.cir"
    return netlist.read(path, RULES), catalogue.entry_for(path, ROOT / "cells/catalogue.toml")


@pytest.fixture
def finished(monkeypatch):
    """finish and the pin check replaced, so a test sees which outcome the search chose."""
    import ifmux_forge.finish

    monkeypatch.setattr(ifmux_forge.finish, "finish", lambda subckt, entry, placement, *rest: SimpleNamespace(chosen=placement))
    monkeypatch.setattr(synthesis, "check_pins", lambda *args, **kwargs: None)


def scripted(monkeypatch, answer):
    """attempt replaced by answer(number of the call, job); every job is recorded."""
    jobs = []

    def attempt(job):
        jobs.append(job)
        return answer(len(jobs) - 1, job)

    monkeypatch.setattr(synthesis, "attempt", attempt)
    return jobs


def failed(number, job):
    return {"routed": False, "net": "Z", "error": f"net Z: attempt {number} failed", "width": 0, "conflicts": 3}


def routed(marker, length, metal2=0):
    return {"routed": True, "placement": marker, "routes": {}, "metal1": length, "metal2": metal2}


def width_of(job):
    name, arrangement, fingers, ports, geometry, slack, variant = job[:7]
    return synthesis.place(name, arrangement, fingers, ports, geometry, slack=slack, variant=variant).width


# bounds

def test_search_stops_after_its_counts(monkeypatch):
    jobs = scripted(monkeypatch, failed)
    subckt, entry = inputs("fsf1_1")
    with pytest.raises(ForgeError, match="does not route after"):
        synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)

    # the least width as placed, then per layer set: each carried candidate with its spare room in every gap and at
    # either end, and at each wider width that candidate widened and the candidates placed that wide; Metal2 first as placed
    carried, widenings = synthesis.CARRIED, synthesis.WIDENINGS
    geometry = synthesis.Geometry(RULES, ROW, 130)
    fingers = fold(subckt, {"nmos": 760, "pmos": 1135}, RULES.nm("grid"))
    found = synthesis.candidates(subckt, entry, fingers, geometry, synthesis.pass_nets(subckt, entry))
    narrowest = min(synthesis.PLACED, sum(1 for item in found if item[0] == found[0][0]))
    places = max(len(item[3].columns) for item in found) - 1 + 2
    assert narrowest < len(jobs) <= narrowest + 2 * (carried * places + 2 * carried * widenings) + carried
    assert len({(id(job[1]), job[6]) for job in jobs[narrowest:] if not job[5] and METAL2 not in job[7]}) <= carried * widenings
    # a pass-gate cell tries Metal2 at each width before the next width
    steps = [(width_of(job), METAL2 in job[7]) for job in jobs]
    assert steps == sorted(steps)
    assert any(metal2 for _, metal2 in steps) and not all(metal2 for _, metal2 in steps)


def test_metal2_at_the_least_width_before_wider_metal1_in_a_pass_gate_cell(monkeypatch, finished):
    jobs = scripted(monkeypatch, lambda number, job: routed(job, 1) if METAL2 in job[7] else failed(number, job))
    subckt, entry = inputs("fsf1_1")
    chosen = synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)
    assert {width_of(job) for job in jobs} == {width_of(chosen.chosen)}
    assert METAL2 in chosen.chosen[7]


def test_metal2_only_after_two_sites_fail(monkeypatch, finished):
    jobs = scripted(monkeypatch, lambda number, job: routed(job, 1) if METAL2 in job[7] else failed(number, job))
    subckt, entry = inputs("einvn_1")
    chosen = synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)
    widths = sorted({width_of(job) for job in jobs if METAL2 not in job[7]})
    assert len(widths) == synthesis.WIDENINGS + 1
    assert widths[1] - widths[0] == widths[2] - widths[1] == ROW_SITE
    assert METAL2 in chosen.chosen[7]


ROW_SITE = round(ROW.site_width * 1000)


# choice among routed placements

@pytest.mark.parametrize("lengths, expected", [((900, 700), 1), ((700, 900), 0), ((800, 800), 0)])
def test_shortest_metal1_wins_then_order(monkeypatch, finished, lengths, expected):
    scripted(monkeypatch, lambda number, job: routed(number, lengths[number]) if number < len(lengths) else failed(number, job))
    subckt, entry = inputs("fsf1_1")
    assert synthesis.synthesise(subckt, entry, RULES, ROW, workers=1).chosen == expected


@pytest.mark.parametrize("segments, expected", [((3, 1), 1), ((1, 3), 0)])
def test_fewest_metal2_segments_win_before_metal1(monkeypatch, finished, segments, expected):
    lengths = (500, 900) if expected else (900, 500)
    scripted(monkeypatch, lambda number, job: routed(number, lengths[number], segments[number]) if number < 2 else failed(number, job))
    subckt, entry = inputs("fsf1_1")
    assert synthesis.synthesise(subckt, entry, RULES, ROW, workers=1).chosen == expected


def test_narrowest_width_wins(monkeypatch, finished):
    """A placement at the least width with its spare room moved beats a shorter route one site wider."""
    def answer(number, job):
        width = width_of(job)
        if not least:
            least.append(width)
        if width > least[0]:
            return routed("wider", 1)
        if job[5]:
            return routed("least", 10_000)
        return failed(number, job)

    least = []
    scripted(monkeypatch, answer)
    subckt, entry = inputs("fsf1_1")
    assert synthesis.synthesise(subckt, entry, RULES, ROW, workers=1).chosen == "least"


def test_carried_candidates_have_fewest_conflicts(monkeypatch):
    """The candidates carried past the least width are those whose first routing left the fewest conflicting nets."""
    def answer(number, job):
        outcome = failed(number, job)
        outcome["conflicts"] = 1 if number in (5, 2) else 4
        return outcome

    jobs = scripted(monkeypatch, answer)
    subckt, entry = inputs("fsf1_1")
    with pytest.raises(ForgeError):
        synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)
    first = jobs[:synthesis.PLACED]
    keys = [(id(job[1]), job[6]) for job in first]
    spare = {(id(job[1]), job[6]) for job in jobs[synthesis.PLACED:] if job[5] and width_of(job) == width_of(first[0])}
    assert spare == {keys[2], keys[5]} and len(spare) == synthesis.CARRIED


# determinism

def test_arrangements_ignore_input_order():
    subckt, _ = inputs("fsf1_1")
    fingers = fold(subckt, {"nmos": 760, "pmos": 1135}, RULES.nm("grid"))
    reference = arrangements(fingers)
    shuffled = list(fingers)
    random.Random(7).shuffle(shuffled)
    for other in (arrangements(fingers[::-1]), arrangements(shuffled)):
        assert [one.columns for one in other] == [one.columns for one in reference]


def test_same_cell_with_one_or_four_workers():
    path = ROOT / "tests/cases/generator_folded_output.cir"
    subckt = netlist.read(path, RULES)
    entry = catalogue.entry_for(path, ROOT / "tests/cases/generator_catalogue.toml")
    cells = [synthesis.synthesise(subckt, entry, RULES, ROW, workers=workers) for workers in (1, 4)]
    drawn = [sorted((shape.layer, shape.net or "", str(shape.rect)) for shape in cell.shapes) for cell in cells]
    assert drawn[0] == drawn[1]
    assert cells[0].attempts == cells[1].attempts > 1


def test_poly_and_metal2_stay_inside_the_cell():
    # Metal2 on y = 0 once ran into the next row; Metal1 alone may reach the rails on the cell's edge.
    from ifmux_forge.place import Geometry
    from ifmux_forge.route import METAL1, POLY

    subckt, entry = inputs("einvn_1")
    geometry = Geometry(RULES, ROW, 130)
    fingers = fold(subckt, {"nmos": geometry.nmos[1] - geometry.nmos[0], "pmos": geometry.pmos[1] - geometry.pmos[0]}, 5)
    placement = synthesis.place(subckt.name, arrangements(fingers)[0], fingers, subckt.ports, geometry)
    _, _, area = synthesis.grid_of(placement, geometry)
    for layer, name in ((POLY, "GatPoly"), (METAL2, "Metal2")):
        edge = geometry.edge[name]
        assert (area[layer].left, area[layer].bottom, area[layer].right, area[layer].top) == (
            edge, edge, placement.width - edge, placement.height - edge)
    assert area[METAL1].bottom < 0 and area[METAL1].top > placement.height


def test_pin_check_failure_moves_on_to_the_next_outcome(monkeypatch, finished):
    # the outcome with less Metal1 comes first but fails its pin check, so the other one is taken
    def pins(cell, **options):
        if cell.chosen == "short":
            raise ForgeError("ifx_fsf1_1: pin A has 1 Via1 access points")

    monkeypatch.setattr(synthesis, "check_pins", pins)
    scripted(monkeypatch, lambda number, job: {**routed("short" if number == 0 else "long", 100 if number == 0 else 200),
                                               "width": 0} if number < 2 else failed(number, job))
    subckt, entry = inputs("fsf1_1")
    cell = synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)
    assert cell.chosen == "long"


def test_pin_check_failure_everywhere_is_reported(monkeypatch, finished):
    def pins(cell, **options):
        raise ForgeError("ifx_fsf1_1: pin A has 1 Via1 access points")

    monkeypatch.setattr(synthesis, "check_pins", pins)
    scripted(monkeypatch, lambda number, job: {**routed(number, 100), "width": 0})
    subckt, entry = inputs("fsf1_1")
    with pytest.raises(ForgeError, match="does not route after .* placements; first: ifx_fsf1_1: pin A has 1"):
        synthesis.synthesise(subckt, entry, RULES, ROW, workers=1)
