import tomllib
from pathlib import Path

import pytest

from ifmux_forge import catalogue, netlist, template
from ifmux_forge.fold import fold
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = ROOT / "tests/cases/generator_catalogue.toml"
ENTRIES = catalogue.load(CATALOGUE)


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules/sg13g2.toml")


@pytest.fixture(scope="module")
def bands():
    row = template.load(ROOT / "templates/sg13g2_row.toml")
    return {kind: round((high - low) * 1000) for kind, (low, high) in (("nmos", row.band.nmos), ("pmos", row.band.pmos))}


def case(name, rules):
    return netlist.read(ROOT / ENTRIES[name].source, rules)


def pass_pairs(subckt):
    """PMOS and NMOS devices that join the same two diffusion nets, as (pmos, nmos)."""
    devices = subckt.devices
    return [(top, bottom) for top in devices if top.kind == "pmos" for bottom in devices if bottom.kind == "nmos"
            and {top.drain, top.source} == {bottom.drain, bottom.source}]


# Catalogue

def test_catalogue_lists_three_cases():
    assert set(ENTRIES) == {"case_tg_pair", "case_gdimux_core", "case_folded_output"}


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_case_fits_its_entry(name, rules):
    subckt = case(name, rules)
    assert subckt.name == name
    catalogue.check(ENTRIES[name], subckt, CATALOGUE)


def test_cases_stay_out_of_library():
    library = catalogue.load(ROOT / "cells/catalogue.toml")
    sources = {Path(entry.source).name for entry in library.values()}
    for entry in ENTRIES.values():
        assert entry.name not in library
        assert Path(entry.source).name not in sources
        assert entry.source.startswith("tests/cases/")


def test_signoff_names_exactly_the_cases():
    with (ROOT / "signoff/cases.toml").open("rb") as stream:
        config = tomllib.load(stream)
    cells = config["library"]["cells"]
    assert len(cells) == len(set(cells))
    assert set(cells) == set(ENTRIES)


# Circuits

@pytest.mark.parametrize("name", ["case_tg_pair", "case_gdimux_core"])
def test_pass_pairs_have_crossed_selects(name, rules):
    pairs = pass_pairs(case(name, rules))
    assert len(pairs) == 2
    for top, bottom in pairs:
        assert top.gate != bottom.gate
    (first_top, first_bottom), (second_top, second_bottom) = pairs
    assert first_top.gate == second_bottom.gate and first_bottom.gate == second_top.gate
    assert {first_top.gate, first_bottom.gate} == {"S", "S_n"}


def test_gdimux_core_restores_each_input(rules):
    # P = A0 and N = A1 under S, each restored by the other type under S_n
    pairs = pass_pairs(case("case_gdimux_core", rules))
    found = {}
    for top, bottom in pairs:
        (pin,) = {top.drain, top.source} - {"mid"}
        found[pin] = (top.gate, bottom.gate)
    assert found == {"A0": ("S", "S_n"), "A1": ("S_n", "S")}


def test_folded_output_has_two_fingers_a_device(rules, bands):
    subckt = case("case_folded_output", rules)
    fingers = fold(subckt, bands, rules.nm("grid"))
    for device in subckt.devices:
        own = [finger for finger in fingers if finger.device == device.name]
        assert len(own) == 2
        assert {finger.width for finger in own} == {round(device.w * 500)}
        assert all(finger.width <= bands[device.kind] for finger in own)
