import os
from dataclasses import replace
from pathlib import Path

import pytest

from ifmux_forge import catalogue, netlist
from ifmux_forge.errors import ForgeError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def case(name):
    return CASES / f"catalogue_{name}.toml"


def only_entry(path):
    (entry,) = catalogue.load(path).values()
    return entry, netlist.read(ROOT / entry.source)


# Loading

def test_real_catalogue():
    path = ROOT / "cells/catalogue.toml"
    entries = catalogue.load(path)
    assert set(entries) == {"ifx_einvn_1", "ifx_fsf1_1", "ifx_fsf2_1", "ifx_gdimux2_1", "ifx_ebufn_2"}
    assert entries["ifx_fsf1_1"].inner == ("x",)
    assert entries["ifx_gdimux2_1"].inner == ("xg",)
    for entry in entries.values():
        catalogue.check(entry, netlist.read(ROOT / entry.source), path)


@pytest.mark.parametrize("name, line, words", [
    ("binary", None, ["not UTF-8 text", "byte 4"]),
    ("garbled", 3, ["garbled catalogue", "column 13"]),
    ("wrong_type", 9, ["[ifx_einvn_1] inner must be a list of strings", "'pull_up'"]),
    ("wrong_type_output", 5, ["[ifx_einvn_1] output must be a string", "['Z']"]),
    ("wrong_type_item", 7, ["[ifx_fsf1_1] diffusion must be a list of strings", "[1]"]),
    ("function_garbled", 6, ["[ifx_fsf1_1] function 'A &&& )( ~~' is no Liberty function", "column 3"]),
    ("three_state_garbled", 7, ["[ifx_einvn_1] three_state 'TE_B)' is no Liberty function", "column 5"]),
])
def test_load_refused(name, line, words):
    path = case(name)
    with pytest.raises(ForgeError) as caught:
        catalogue.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ")
    for word in words:
        assert word in message


def test_catalogue_that_is_no_plain_file(tmp_path):
    path = tmp_path / "catalogue.toml"
    os.mkfifo(path)
    with pytest.raises(ForgeError, match=f"^{path}: the catalogue is not a plain file$"):
        catalogue.load(path)


def test_missing_catalogue(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ForgeError, match="catalogue not found"):
        catalogue.load(path)


# Checking against the netlist

@pytest.mark.parametrize("name, line, words", [
    ("output_not_port", 5, ["[ifx_einvn_1] output TE is not a port of ifx_einvn_1"]),
    ("diffusion_not_port", 7, ["[ifx_fsf1_1] diffusion pin x is not a port"]),
    ("diffusion_gate_only", 8, ["[ifx_einvn_1] diffusion pin TE_B reaches no source or drain"]),
    ("port_inner", 8, ["[ifx_fsf1_1] inner node A is a port of ifx_fsf1_1"]),
    ("unknown_inner", 8, ["[ifx_fsf1_1] inner node x_n is not a net of ifx_fsf1_1"]),
    ("output_supply", 5, ["[ifx_einvn_1] output VDD is a supply"]),
    ("output_diffusion", 5, ["[ifx_fsf1_1] output A is a diffusion input"]),
    ("function_missing_pins", 6, ["[ifx_fsf1_1] function 'R & !A | Q' names Q, which is no port of ifx_fsf1_1"]),
    ("function_missing_pins_swapped", 6, ["[ifx_fsf1_1] function 'Q & !A | R' names Q, which is no port of ifx_fsf1_1"]),
    ("function_output", 6, ["[ifx_fsf1_1] function '!A & Y' names the output Y"]),
    ("function_supply", 6, ["[ifx_fsf1_1] function '!A & B & VDD' names the supply VDD, not an input"]),
    ("three_state_missing_pin", 7, ["[ifx_einvn_1] three_state 'EN' names EN, which is no port of ifx_einvn_1"]),
    ("three_state_output", 7, ["[ifx_einvn_1] three_state 'Z' names the output Z"]),
])
def test_check_refused(name, line, words):
    path = case(name)
    entry, subckt = only_entry(path)
    with pytest.raises(ForgeError) as caught:
        catalogue.check(entry, subckt, path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    for word in words:
        assert word in message


def test_function_in_every_spelling_passes():
    path = case("function_parses")
    entry, subckt = only_entry(path)
    catalogue.check(entry, subckt, path)


def test_places_of_keys_and_headers():
    text = 'top = 1\n[a]\nkey = 2\n  [ "b" ]  # quoted\nkey=3\nlist = [\n  "x = 1",\n]\n[[c]]\nkey = 4\n'
    assert catalogue.places(text) == {(None, "top"): 1, ("a", ""): 2, ("a", "key"): 3, ("b", ""): 4, ("b", "key"): 5,
                                      ("b", "list"): 6, ("c", ""): 9, ("c", "key"): 10}


def test_stack_node_passes_netlist_check():
    # pull_up joins two stacked PMOS and has no contacted junction, which only the placement shows;
    # the check after placement refuses it (test_stack_node_refused_after_placement), so this one lets it through.
    path = case("stack_inner")
    entry, subckt = only_entry(path)
    assert entry.inner == ("pull_up",)
    catalogue.check(entry, subckt, path)


def test_inner_node_without_diffusion():
    # netlist.read already refuses such a net, so the subcircuit is cut down here
    path = ROOT / "cells/catalogue.toml"
    entry = catalogue.load(path)["ifx_fsf1_1"]
    subckt = netlist.read(ROOT / entry.source)
    renamed = tuple(replace(device, drain="x_d") if device.drain == "x" else device for device in subckt.devices)
    gates_only = replace(subckt, devices=renamed)
    with pytest.raises(ForgeError, match=r"\[ifx_fsf1_1\] inner node x reaches no source or drain"):
        catalogue.check(entry, gates_only, path)


def test_stack_node_refused_after_placement(monkeypatch):
    from ifmux_forge import synthesis
    from ifmux_forge.rules import Rules

    def routed(*arguments):
        pytest.fail("routing started before the inner nodes were checked")

    monkeypatch.setattr(synthesis, "route_cell", routed)
    with pytest.raises(ForgeError, match=r"cells/einvn_1\.cir: the catalogue names pull_up an inner node .* stacked gates"):
        synthesis.synth(ROOT / "cells/einvn_1.cir", Rules.load(ROOT / "rules/sg13g2.toml"), ROOT / "templates/sg13g2_row.toml",
                        case("stack_inner"))


def test_unknown_neighbour_refused_before_routing(monkeypatch):
    from ifmux_forge import synthesis

    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: pytest.fail("routing started"))
    path = case("unknown_neighbour")
    with pytest.raises(ForgeError, match=rf"^{path}:10: \[ifx_einvn_1\] neighbour sg13g2_nokit_1 is no cell of the kit's LEF "):
        synthesis.synth(ROOT / "cells/einvn_1.cir", None, None, path)


@pytest.mark.parametrize("source, name", [
    ("cells/einvn_1.cir", "ifx_einvn_1"),
    (ROOT / "cells/einvn_1.cir", "ifx_einvn_1"),
    ("tests/cases/copy/einvn_1.cir", "ifx_einvn_1_copy"),
    (None, None),
])
def test_shared_file_name_matched_by_path(monkeypatch, source, name):
    monkeypatch.chdir(ROOT)
    path = case("shared_file_name")
    if name:
        assert catalogue.entry_for(source, path).name == name
    else:
        with pytest.raises(ForgeError, match="more than one entry .* has a source named einvn_1.cir"):
            catalogue.entry_for("elsewhere/einvn_1.cir", path)
