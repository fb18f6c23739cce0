import io
import random
from pathlib import Path

import pytest

from ifmux_forge import catalogue, netlist, synthesis, template
from ifmux_forge.fold import Finger, fold
from ifmux_forge.order import ALIGNMENTS, align, arrange, arrangements, chains, kept, rows_of
from ifmux_forge.place import Geometry
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "tests/cases/order_inverter_chain_6.cir"


def finger(name, kind, drain, gate, source, width=740):
    return Finger(name, name, kind, drain, gate, source, width, 130)


def hand_cost(top, bottom, pairs):
    """Cost of an alignment counted again from its pairs: one per unpaired or mismatched column."""
    cost = 0
    for i, j in pairs:
        if i is None or j is None or top[i] != bottom[j]:
            cost += 1
    return cost


def geometry():
    return Geometry(Rules.load(ROOT / "rules/sg13g2.toml"), template.load(ROOT / "templates/sg13g2_row.toml"), 130)


def fingers_of(path):
    found = geometry()
    bands = {"nmos": found.nmos[1] - found.nmos[0], "pmos": found.pmos[1] - found.pmos[0]}
    return fold(netlist.read(path), bands, found.grid)


def real_fingers(name):
    return fingers_of(ROOT / f"cells/{name}.cir")


def breaks_in(row):
    return sum(1 for item in row if item[0] == "break")


# Series stack

STACK = [finger("N1", "nmos", "Z", "A", "mid"), finger("N2", "nmos", "mid", "B", "VSS")]


def test_series_stack_is_one_chain():
    options = chains(STACK)
    assert options
    for option in options:
        assert len(option) == 1
        assert "mid" in option[0].nets[1:-1]


def test_series_stack_shares_inner_diffusion():
    row = rows_of(chains(STACK)[0])
    assert breaks_in(row) == 0
    kinds = [item[0] for item in row]
    assert kinds == ["diff", "gate", "diff", "gate", "diff"]
    assert row[2] == ("diff", "mid")


def test_single_row_stack_counts_no_break():
    arrangement = arrange(STACK)
    assert breaks_in(arrangement.rows["nmos"]) == 0
    assert arrangement.breaks == 0


# Input order

MIXED = [finger("P0", "pmos", "B_n", "B", "VDD", 840), finger("N0", "nmos", "B_n", "B", "VSS", 550),
         finger("P1", "pmos", "x", "B", "VDD", 840), finger("N1", "nmos", "x", "B", "A"),
         finger("P2", "pmos", "x", "B_n", "A", 840), finger("P3", "pmos", "Y", "x", "VDD", 1120),
         finger("N3", "nmos", "Y", "x", "VSS"), finger("N4", "nmos", "Y", "C", "m"), finger("N5", "nmos", "m", "D", "VSS")]


@pytest.mark.parametrize("fingers", [MIXED, STACK + [finger("P9", "pmos", "Z", "A", "VDD")]])
def test_arrangement_ignores_input_order(fingers):
    shuffled = list(fingers)
    random.Random(7).shuffle(shuffled)
    assert shuffled != fingers
    reference = arrange(fingers)
    for other in (arrange(fingers[::-1]), arrange(shuffled)):
        assert other.columns == reference.columns
        assert other.rows == reference.rows
        assert other.cost == reference.cost


# Gate alignment

@pytest.mark.parametrize("top, bottom, expected", [
    (["A", "B", "C"], ["B", "C", "D"], 2),
    (["A", "B"], ["A", "X", "B"], 1),
    (["A", "B", "C", "D"], ["D", "C"], 3),
    ([], ["A", "B"], 2),
])
def test_align_least_cost_either_order(top, bottom, expected):
    cost, pairs = align(top, bottom)
    swapped_cost, swapped_pairs = align(bottom, top)
    assert cost == swapped_cost == expected
    assert hand_cost(top, bottom, pairs) == cost
    assert hand_cost(bottom, top, swapped_pairs) == swapped_cost
    assert [i for i, _ in pairs if i is not None] == list(range(len(top)))
    assert [j for _, j in pairs if j is not None] == list(range(len(bottom)))


def test_align_prefers_shift_over_mismatch():
    # straight down the diagonal would cost 3 here
    cost, pairs = align(["A", "B", "C"], ["B", "C", "D"])
    assert (1, 0) in pairs and (2, 1) in pairs
    assert cost < hand_cost(["A", "B", "C"], ["B", "C", "D"], [(0, 0), (1, 1), (2, 2)])


# Odd vertices

def test_four_odd_vertices_give_two_chains():
    star = [finger("N1", "nmos", "c", "G1", "a"), finger("N2", "nmos", "c", "G2", "b"), finger("N3", "nmos", "d", "G3", "c")]
    options = chains(star)
    assert options
    for option in options:
        assert len(option) == 2
        assert sorted(placed.finger.name for chain in option for placed in chain.devices) == ["N1", "N2", "N3"]


def test_two_odd_vertices_give_one_chain():
    path = [finger("N1", "nmos", "a", "G1", "b"), finger("N2", "nmos", "c", "G2", "b"), finger("N3", "nmos", "c", "G3", "d")]
    assert {len(option) for option in chains(path)} == {1}


# Real cells

def test_fsf1_breaks_once_per_row():
    arrangement = arrange(real_fingers("fsf1_1"))
    assert breaks_in(arrangement.rows["pmos"]) == 1
    assert breaks_in(arrangement.rows["nmos"]) == 1
    assert arrangement.breaks == 2


def test_einvn_has_no_break():
    arrangement = arrange(real_fingers("einvn_1"))
    assert breaks_in(arrangement.rows["pmos"]) == 0
    assert breaks_in(arrangement.rows["nmos"]) == 0
    assert arrangement.breaks == 0


def test_einvn_stack_gates_adjacent():
    arrangement = arrange(real_fingers("einvn_1"))
    column = {placed.finger.name: index for index, pair in enumerate(arrangement.columns) for placed in pair if placed}
    gate = {placed.finger.name: placed.finger.gate for pair in arrangement.columns for placed in pair if placed}
    assert (gate["XP1"], gate["XP2"]) == ("TE_B", "A")
    assert abs(column["XP1"] - column["XP2"]) == 1
    assert abs(column["XN2"] - column["XN1"]) == 1


# Counts

@pytest.mark.parametrize("tops, bottoms, expected", [
    (100, 200, (100, 200)),
    (100, 201, (100, 200)),
    (201, 100, (200, 100)),
    (142, 142, (141, 141)),
    (4000, 4000, (141, 141)),
    (4000, 10, (2000, 10)),
    (10, 4000, (10, 2000)),
])
def test_alignments_kept_within_the_count(tops, bottoms, expected):
    assert ALIGNMENTS == 20_000
    assert kept(tops, bottoms, ALIGNMENTS) == expected


def test_alignment_count_stops_and_says_so():
    messages = []
    found = arrangements(fingers_of(CHAIN), log=messages.append)
    assert messages == ["order stage: stopped at 19881 of 518400 alignments, the first 141 PMOS by the first 141 NMOS chain options"]
    assert len(found) == 24
    # six leaves on VDD and six on VSS: three chains a row
    assert {arrangement.breaks for arrangement in found} == {4}


def test_chain_count_says_so():
    star = [finger(f"N{index}", "nmos", f"out{index}", f"G{index}", "VSS") for index in range(4)]
    messages = []
    assert len(chains(star, limit=3, log=messages.append)) == 3
    assert messages == ["order stage: stopped at 3 NMOS chain options"]
    assert len(chains(star, log=messages.append)) == 24 and len(messages) == 1


def test_the_run_says_where_the_order_stage_stopped():
    subckt = netlist.read(CHAIN)
    entry = catalogue.Entry(subckt.name, str(CHAIN), "Y", "A", "", (), (), "sg13g2_buf_1")
    log = io.StringIO()
    synthesis.candidates(subckt, entry, fingers_of(CHAIN), geometry(), frozenset(), log)
    assert log.getvalue() == f"{subckt.name}: order stage: stopped at 19881 of 518400 alignments, the first 141 PMOS by the first 141 NMOS chain options\n"


def test_no_count_reached_in_the_library_cells():
    # gdimux2_1 aligns 108 PMOS by 108 NMOS chain options, the most of the five
    fingers = real_fingers("gdimux2_1")
    messages = []
    found = arrangements(fingers, log=messages.append)
    assert messages == []
    assert found == arrangements(fingers, alignments=108 * 108)
    assert found != arrangements(fingers, alignments=108 * 108 - 1)
