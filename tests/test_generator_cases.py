import itertools
import re
import tomllib
from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit, netlist, synthesis, template
from ifmux_forge.fold import fold
from ifmux_forge.function import parse
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = ROOT / "tests/cases/generator_catalogue.toml"
ENTRIES = catalogue.load(CATALOGUE)
# Static gates drawn with the device widths of their kit neighbour, so that the widths compare.
STATIC_GATES = ["case_nand3", "case_a21oi", "case_nor3", "case_o21ai", "case_a22oi", "case_xor2", "case_nand2b"]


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


def kit_subckt(name):
    """Ports and (kind, w in um) of each device of a kit cell, from the kit's CDL."""
    path = kit.root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    text = path.read_text(encoding="utf-8")
    block = re.search(rf"^\.SUBCKT {re.escape(name)} (.*?)$(.*?)^\.ENDS", text, re.M | re.S)
    assert block, f"{path} has no subcircuit {name}"
    devices = []
    for line in block.group(2).splitlines():
        words = line.split()
        if words and words[0].startswith("M"):
            width = next(word for word in words if word.startswith("w="))
            devices.append((netlist.MODELS[words[5]], float(netlist.spice_number(width[2:]) * netlist.MICRON)))
    return tuple(block.group(1).split()), devices


def switch_level(subckt, pins):
    """Each net's rails through the conducting channels, settled from the inputs; PMOS conducts on 0, NMOS on 1."""
    values = {**pins, "VDD": True, "VSS": False}
    nets = {node for device in subckt.devices for node in (device.drain, device.gate, device.source)}
    for _ in range(len(nets) + 1):
        group = {net: {net} for net in nets}
        for device in subckt.devices:
            if device.gate in values and values[device.gate] == (device.kind == "nmos"):
                joined = group[device.drain] | group[device.source]
                for net in joined:
                    group[net] = joined
        rails = {net: {values[rail] for rail in group[net] if rail in ("VDD", "VSS")} for net in nets}
        settled = {**pins, "VDD": True, "VSS": False}
        settled.update({net: next(iter(found)) for net, found in rails.items() if net not in pins and len(found) == 1})
        if settled == values:
            return rails
        values = settled
    raise AssertionError(f"{subckt.name} does not settle under {pins}")


# Catalogue

def test_catalogue_lists_the_cases():
    assert set(ENTRIES) == {"case_tg_pair", "case_gdimux_core", "case_folded_output", *STATIC_GATES}


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_case_fits_its_entry(name, rules):
    subckt = case(name, rules)
    assert subckt.name == name
    catalogue.check(ENTRIES[name], subckt, CATALOGUE)


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_case_reads_through_to_folding(name):
    # synthesis.inputs checks the catalogue entry and the kit neighbour and folds, without routing
    subckt, entry, _, _ = synthesis.inputs(ROOT / ENTRIES[name].source, catalogue_file=CATALOGUE)
    assert (subckt.name, entry.name) == (name, name)
    assert subckt.ports[-2:] == ("VDD", "VSS")


@pytest.mark.parametrize("name", sorted(ENTRIES))
def test_diffusion_lists_exactly_the_inputs_on_a_channel(name, rules):
    subckt = case(name, rules)
    channels = {node for device in subckt.devices for node in (device.drain, device.source)}
    inputs = set(subckt.ports) - set(netlist.SUPPLIES) - {ENTRIES[name].output}
    assert inputs & channels == set(ENTRIES[name].diffusion)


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


# Static gates

@pytest.mark.parametrize("name", [name for name in sorted(ENTRIES) if not ENTRIES[name].diffusion])
def test_static_case_is_complementary_and_computes_its_function(name, rules):
    # Under every input no net meets both rails, and each stage output (a net that drives a gate, or the cell's
    # output) meets exactly one: its pull-up and pull-down are duals, never both on or both off. Nodes inside a
    # stack may float.
    subckt, entry = case(name, rules), ENTRIES[name]
    inputs = sorted(set(subckt.ports) - set(netlist.SUPPLIES) - {entry.output})
    stages = {device.gate for device in subckt.devices} - set(inputs) | {entry.output}
    function = parse(entry.function)
    for values in itertools.product((False, True), repeat=len(inputs)):
        pins = dict(zip(inputs, values))
        rails = switch_level(subckt, pins)
        for net, found in rails.items():
            if net not in pins:
                assert len(found) == 1 if net in stages else len(found) <= 1, f"{net} meets {len(found)} rails under {pins}"
        assert rails[entry.output] == {function.evaluate(pins)}, f"{entry.output} under {pins}"


@pytest.mark.parametrize("name", STATIC_GATES)
def test_static_gate_has_its_neighbours_ports_and_widths(name, rules):
    subckt = case(name, rules)
    ports, devices = kit_subckt(ENTRIES[name].neighbour)
    assert subckt.ports == ports
    assert sorted((device.kind, round(device.w, 3)) for device in subckt.devices) == sorted(
        (kind, round(width, 3)) for kind, width in devices)


def test_static_xor_is_a_nor_into_an_aoi21(rules):
    subckt = case("case_xor2", rules)
    assert len(subckt.devices) == 10 <= netlist.MAX_DEVICES
    gates = {device.gate for device in subckt.devices}
    assert gates == {"A", "B", "nor_ab"}
    # nor_ab drives one PMOS and one NMOS of the second stage, whose drains are the output
    assert sorted((device.kind, device.drain) for device in subckt.devices if device.gate == "nor_ab") == [
        ("nmos", "X"), ("pmos", "X")]
