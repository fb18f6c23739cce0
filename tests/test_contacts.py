import klayout.db as db
import pytest

from ifmux_forge import catalogue, netlist, synthesis
from ifmux_forge.rules import Rules

from conftest import ROOT

RULES = Rules.load(ROOT / "rules/sg13g2.toml")


def allowed(band):
    """Contacts a junction's band holds, from Cnt.a, Cnt.b and Cnt.c."""
    size, space, enclosure = (RULES.nm(name) for name in ("Cnt.a", "Cnt.b", "Cnt.c"))
    return (band[1] - band[0] - 2 * enclosure + space) // (size + space)


def drawn(cell, x, band):
    cuts = db.Region()
    for shape in cell.shapes:
        if shape.layer == "Cont":
            cuts += shape.rect
    return sum(1 for cut in cuts.each() if cut.bbox().center().x == x and band[0] <= cut.bbox().center().y <= band[1])


def pass_nets(name):
    path = ROOT / f"cells/{name}.cir"
    return synthesis.pass_nets(netlist.read(path, RULES), catalogue.entry_for(path, ROOT / "cells/catalogue.toml"))


def given_up(cell):
    found = {}
    for _, net, x, band in cell.junctions:
        missing = allowed(band) - drawn(cell, x, band)
        assert missing >= 0, net
        if missing:
            found[net] = found.get(net, 0) + missing
    return found


@pytest.mark.parametrize("fixture", ["einvn", "fsf1"])
def test_figures_list_every_contact_given_up(request, fixture):
    cell = request.getfixturevalue(fixture)
    assert cell.junctions
    assert given_up(cell) == cell.short


@pytest.mark.parametrize("fixture, name", [("einvn", "einvn_1"), ("fsf1", "fsf1_1")])
def test_only_pass_nets_give_up_contacts(request, fixture, name):
    assert set(given_up(request.getfixturevalue(fixture))) <= pass_nets(name)


def test_allowed_counts_against_the_kit_band():
    """A 0.74 um NMOS band holds two contacts and the 1.12 um PMOS band three, as in the kit's einvn_2."""
    assert allowed((570, 1310)) == 2
    assert allowed((2060, 3180)) == 3
    assert allowed((570, 570 + 2 * RULES.nm("Cnt.c") + RULES.nm("Cnt.a") - 5)) == 0
