"""The library's circuits against the plan: port order, inner nodes, pass pairs and stacks."""

from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit, netlist

ROOT = Path(__file__).resolve().parents[1]
ENTRIES = catalogue.load(ROOT / "cells/catalogue.toml")


def kit_ports(name):
    path = kit.root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", name]:
            return tuple(words[2:])
    raise AssertionError(f"{path} has no subcircuit {name}")


def circuit(name):
    return netlist.read(ROOT / ENTRIES[name].source)


def device(subckt, name):
    (found,) = [one for one in subckt.devices if one.name == name]
    return found.kind, found.drain, found.gate, found.source


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_ports_follow_the_kit_neighbour(name):
    # The kit marks an inverted input with _N; our cells take the true input at that place.
    expected = tuple(port.removesuffix("_N") for port in kit_ports(ENTRIES[name].neighbour))
    assert circuit(name).ports == expected


def test_kit_ports_of_a_missing_cell_fail():
    with pytest.raises(AssertionError, match="no subcircuit nokit_inv_1"):
        kit_ports("nokit_inv_1")


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_inner_nodes_differ_from_every_port_in_any_case(name):
    ports = {port.lower() for port in circuit(name).ports}
    for node in ENTRIES[name].inner:
        assert node.lower() not in ports


def test_fsf2_is_the_dual_of_fsf1():
    fsf1, fsf2 = circuit("ifx_fsf1_1"), circuit("ifx_fsf2_1")
    assert device(fsf1, "XN1") == ("nmos", "x", "B", "A") and device(fsf1, "XP1") == ("pmos", "x", "B", "VDD")
    assert device(fsf2, "XP1") == ("pmos", "x", "B", "A") and device(fsf2, "XN1") == ("nmos", "x", "B", "VSS")
    assert device(fsf1, "XP2") == ("pmos", "x", "B_n", "A")
    assert device(fsf2, "XN2") == ("nmos", "x", "B_n", "A")


def test_gdimux_pass_devices_and_their_restoring_pair():
    mux = circuit("ifx_gdimux2_1")
    assert device(mux, "XP1") == ("pmos", "xg", "S", "A0")
    assert device(mux, "XN1") == ("nmos", "xg", "S", "A1")
    assert device(mux, "XN2") == ("nmos", "xg", "S_n", "A0")
    assert device(mux, "XP2") == ("pmos", "xg", "S_n", "A1")
    assert device(mux, "XP4")[1:3] == ("X", "x_n") and device(mux, "XP3")[1:3] == ("x_n", "xg")


def test_ebufn_has_two_stacks_of_the_einvn_stack():
    einvn, ebufn = circuit("ifx_einvn_1"), circuit("ifx_ebufn_2")
    assert [device(einvn, one)[::2] for one in ("XP1", "XP2", "XN2", "XN1")] == [("pmos", "TE_B"), ("pmos", "A"), ("nmos", "TE"), ("nmos", "A")]
    for top, inner, bottom in (("XP2", "pull_up_1", "XP3"), ("XP4", "pull_up_2", "XP5"),
                               ("XN3", "pull_down_1", "XN2"), ("XN5", "pull_down_2", "XN4")):
        kind, drain, gate, source = device(ebufn, top)
        assert (drain, gate, source) == (inner, "TE_B" if kind == "pmos" else "TE", "VDD" if kind == "pmos" else "VSS")
        assert device(ebufn, bottom)[1:] == ("Z", "A_n", inner)
    widths = {one.name: (one.w, one.ng, one.m) for one in ebufn.devices}
    assert {widths[name] for name in ("XP2", "XP3", "XP4", "XP5")} == {(1.12, 1, 1)}
    assert {widths[name] for name in ("XN2", "XN3", "XN4", "XN5")} == {(0.74, 1, 1)}
