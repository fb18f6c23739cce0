from dataclasses import replace
from pathlib import Path

import pytest

from ifmux_forge import catalogue, netlist
from ifmux_forge.benches import swing
from ifmux_forge.characterise import arcs
from ifmux_forge.errors import ForgeError

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = {entry.name: entry for entry in catalogue.load(ROOT / "cells/catalogue.toml").values()}


def parity_of(entry):
    return swing.inner_parity(netlist.read(ROOT / entry.source), entry)


@pytest.mark.parametrize("name", sorted(ENTRIES))
@pytest.mark.parametrize("reverse", [False, True])
def test_every_vector_is_entered_from_the_other_level_of_every_node(name, reverse):
    entry = ENTRIES[name]
    parity = parity_of(entry)
    order = arcs.inputs_of(entry)[::-1] if reverse else arcs.inputs_of(entry)
    steps = swing.step_list(entry, parity, order)
    enabled = [vector for vector in arcs.states(order) if swing.levels(entry, parity, vector) is not None]
    assert {tuple(sorted(vector.items())) for vector, judged in steps if judged} == \
        {tuple(sorted(vector.items())) for vector in enabled}

    # each target and node has a judged entry right after a step holding that node at the other level
    for target in enabled:
        for node, level in swing.levels(entry, parity, target).items():
            assert any(judged and vector == target and swing.levels(entry, parity, steps[number - 1][0])[node] != level
                       for number, (vector, judged) in enumerate(steps) if number), (name, target, node)
    assert not steps[0][1]


def test_a_three_state_cell_is_judged_only_while_driven():
    entry = ENTRIES["ifx_einvn_1"]
    steps = swing.step_list(entry, parity_of(entry), arcs.inputs_of(entry))
    assert all(not vector["TE_B"] for vector, _ in steps)
    assert len([judged for _, judged in steps if judged]) == 2


def test_inner_nodes_follow_the_output_through_its_inverters():
    assert parity_of(ENTRIES["ifx_fsf1_1"]) == {"x": False}
    assert parity_of(ENTRIES["ifx_fsf2_1"]) == {"x": False}
    assert parity_of(ENTRIES["ifx_gdimux2_1"]) == {"xg": True}
    assert parity_of(ENTRIES["ifx_einvn_1"]) == {}


def test_an_inner_node_off_the_inverter_chain_is_refused():
    entry = replace(ENTRIES["ifx_fsf1_1"], inner=("B_n",))
    with pytest.raises(ForgeError, match="inner node B_n .* is not on the chain of inverters"):
        parity_of(entry)


def test_a_node_at_one_level_in_every_vector_is_refused():
    entry = replace(ENTRIES["ifx_fsf1_1"], function="1")
    with pytest.raises(ForgeError, match="is 1 in every vector"):
        swing.step_list(entry, {"x": False}, ["A", "B"])


@pytest.mark.parametrize("highs, lows, expected", [
    ([1.2, 1.1], [0.0, 0.06], (1.1 - 0.06) / 1.2 * 100),
    ([1.1, 1.2], [0.06, 0.0], (1.1 - 0.06) / 1.2 * 100),
    ([0.79], [0.0], 0.79 / 1.2 * 100),
])
def test_swing_is_lowest_high_less_highest_low(highs, lows, expected):
    settled, wanted = {}, {}
    for number, value in enumerate(highs):
        settled[(number, "x")], wanted[(number, "x")] = value, True
    for number, value in enumerate(lows, len(highs)):
        settled[(number, "x")], wanted[(number, "x")] = value, False
    assert swing.swing_pct(settled, wanted, 1.2) == pytest.approx(expected)


def test_swing_of_a_node_left_at_the_wrong_level_is_negative():
    assert swing.swing_pct({(0, "x"): 0.0, (1, "x"): 1.2}, {(0, "x"): True, (1, "x"): False}, 1.2) == pytest.approx(-100)


def test_a_missing_node_fails():
    with pytest.raises(ForgeError, match="no settled level of x after step 1"):
        swing.swing_pct({(0, "x"): 1.2}, {(0, "x"): True, (1, "x"): False}, 1.2)


def test_an_empty_run_fails():
    with pytest.raises(ForgeError, match="no settled level to judge"):
        swing.swing_pct({}, {}, 1.2)


def test_a_node_that_never_falls_fails():
    with pytest.raises(ForgeError, match="needs a high and a low"):
        swing.swing_pct({(0, "x"): 1.2}, {(0, "x"): True}, 1.2)
