import os
import re
import shutil
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from ifmux_forge import kit, netlist, synthesis, template
from ifmux_forge.errors import ForgeError, SourceError
from ifmux_forge.fold import fold
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DEVICE_LINE = re.compile(r"M\S+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos m=\d+ w=[\d.]+[nu] l=[\d.]+[nu] ng=\d+")


def case(name):
    return CASES / f"netlist_{name}.cir"


@pytest.fixture(scope="module")
def rules():
    return Rules.load(ROOT / "rules/sg13g2.toml")


def refused(path, line, words, rules=None):
    with pytest.raises(SourceError) as caught:
        netlist.read(path, rules)
    message = str(caught.value)
    assert caught.value.line == line
    assert message.startswith(f"{path}:{line}: ")
    for word in words:
        assert word in message


# Real cells

def test_fsf1_reads():
    cell = netlist.read(ROOT / "cells/fsf1_1.cir")
    assert cell.name == "ifx_fsf1_1"
    assert cell.ports == ("Y", "A", "B", "VDD", "VSS")
    assert len(cell.devices) == 7
    assert [device.kind for device in cell.devices].count("pmos") == 4
    widths = {device.name: device.w for device in cell.devices}
    assert widths == {"XP0": 0.84, "XN0": 0.55, "XP1": 0.84, "XN1": 0.74, "XP2": 0.84, "XP3": 1.12, "XN3": 0.74}
    assert {device.l for device in cell.devices} == {0.13}
    assert cell.devices[3].drain == "x" and cell.devices[3].source == "A" and cell.devices[3].line == 8


def test_einvn_reads():
    cell = netlist.read(ROOT / "cells/einvn_1.cir")
    assert cell.name == "ifx_einvn_1"
    assert cell.ports == ("Z", "A", "TE_B", "VDD", "VSS")
    assert len(cell.devices) == 6
    assert [device.w for device in cell.devices] == [0.64, 0.42, 1.12, 1.12, 0.74, 0.74]
    assert all(device.ng == 1 and device.m == 1 for device in cell.devices)


def test_accepted_spellings():
    cell = netlist.read(case("spellings"))
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    first, second, third = cell.devices
    assert (first.model, first.w, first.l, first.ng, first.line) == ("sg13_lv_pmos", 1.12, 0.13, 2, 4)
    assert (second.w, third.w, third.l, third.m) == (0.84, 0.84, 0.13, 2)


# Refused netlists

@pytest.mark.parametrize("name, line, message", [
    ("unknown_model", 4, "unknown model sg13_hv_nmos"),
    ("missing_port", 2, "port S is not connected"),
    ("no_vss", 2, "no VSS port"),
    ("garbled", 5, "found 3 nodes"),
    ("zero_width", 7, "w must be positive"),
    ("negative_length", 2, "l must be positive"),
    ("bad_number", 3, "unparsable number '0.5.5u'"),
    ("unknown_parameter", 2, "unknown parameter nf"),
    ("missing_length", 3, "missing parameter l"),
    ("fractional_fingers", 2, "ng must be an integer"),
    ("zero_fingers", 3, "ng must be at least 1"),
    ("duplicate_device", 4, "already defined on line 2"),
    ("wrong_bulk", 3, "pmos bulk is Y"),
    ("outside", 5, "outside a .subckt"),
    ("second_subckt", 5, "second .subckt"),
    ("missing_ends", 2, "has no .ends"),
    ("case_clash", 3, "node y differs from Y"),
    ("unread_net", 13, "net spare reaches no gate and no port, directly or through a channel; nothing reads it"),
    ("name_nul", 5, "'pull\\x00up' holds '\\x00'; a netlist is printable ASCII outside its comments, as LVS and LEF expect"),
    ("name_non_ascii", 7, "'pull_d\\xf3wn' holds '\\xf3'; a netlist is printable ASCII outside its comments"),
    ("devices_25", 27, "XN12 is device 25 of .subckt ifx_chain_25; a row cell holds at most 24 devices"),
    ("inverter_chain_100", 27, "XP12 is device 25 of .subckt ifx_chain_200; a row cell holds at most 24 devices"),
    ("channel_to_itself", 5, "XN1: drain and source are both Y, so the channel joins the net to itself"),
    ("channel_across_supplies", 5, "XP1: its channel joins VDD and VSS directly"),
    ("gate_on_supply", 3, "XP0: gate on VSS; a gate tied to a supply is not supported"),
    ("breaks_in_comments", 5, "XN0: unknown model sg13_hv_nmos"),
    ("no_break_space", 3, "'A\\xa0VDD' holds '\\xa0'"),
    ("fullwidth_digits", 3, "'w=\\uff11.\\uff11\\uff12u' holds '\\uff11'"),
    ("kelvin_sign", 4, "'l=1.3e-10\\u212a' holds '\\u212a'"),
    ("escape_in_model", 3, "'sg13_lv_pmos\\x1b[31m' holds '\\x1b'"),
    ("name_65", 2, "node AAAAAAAAAAAAAAAA... is 65 characters long, above the limit of 64"),
    ("finger_name_clash", 4, "device 'XP0.1' is not made of an X, then ASCII letters, digits and _"),
    ("cell_name_dot", 2, "subcircuit name '.x.partial' is not made of an ASCII letter or _"),
    ("device_x", 3, "device 'X' is not made of an X, then ASCII letters"),
    ("node_zero", 3, "node 0 is SPICE's ground"),
])
def test_refused(name, line, message):
    path = case(name)
    with pytest.raises(SourceError) as caught:
        netlist.read(path)
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)


@pytest.mark.parametrize("name", ["byte_order_mark", "crlf", "name_64"])
def test_accepted_file_forms(name):
    cell = netlist.read(case(name))
    assert len(cell.devices) == 2 and cell.devices[1].line == 4


@pytest.mark.parametrize("make", [os.mkfifo, lambda path: path.mkdir()])
def test_netlist_that_is_no_plain_file(tmp_path, make):
    path = tmp_path / "cell.cir"
    make(path)
    with pytest.raises(ForgeError, match=f"^{path}: the netlist is not a plain file$"):
        netlist.read(path)
    with pytest.raises(ForgeError, match="^/dev/zero: the netlist is not a plain file$"):
        netlist.read("/dev/zero")


def test_line_break_in_a_file_name(tmp_path):
    path = tmp_path / "new\nline.cir"
    shutil.copy(case("unknown_model"), path)
    with pytest.raises(SourceError) as caught:
        netlist.read(path)
    assert "\n" not in str(caught.value) and str(caught.value).startswith(f"{tmp_path}/new\\nline.cir:4: ")


def test_no_subckt():
    path = case("no_subckt")
    with pytest.raises(SourceError, match="no .subckt") as caught:
        netlist.read(path)
    assert str(caught.value).startswith(f"{path}: ")


def test_nonexistent_file(tmp_path):
    path = tmp_path / "absent.cir"
    with pytest.raises(ForgeError, match=re.escape(str(path))):
        netlist.read(path)


# SPICE numbers

@pytest.mark.parametrize("text, microns", [
    ("0.84u", "0.84"),
    ("840n", "0.84"),
    ("840.00N", "0.84"),
    ("8.4e-7", "0.84"),
    ("0.13U", "0.13"),
    ("130n", "0.13"),
    ("1.5p", "0.0000015"),
    ("2m", "2000"),
    ("2M", "2000"),
    ("2meg", "2e12"),
    (".5k", "5e8"),
])
def test_spice_number(text, microns):
    assert netlist.spice_number(text) * netlist.MICRON == Decimal(microns)


def test_suffixes_differ():
    values = [netlist.spice_number(text) for text in ("1f", "1p", "1n", "1u", "1m", "1", "1k", "1meg", "1g", "1t")]
    assert values == sorted(values) and len(set(values)) == len(values)
    assert netlist.spice_number("0.85u") > netlist.spice_number("840n")
    assert netlist.spice_number("840n") < netlist.spice_number("0.85u")


@pytest.mark.parametrize("text", ["", "u", "1e", "0.84um", "0.5.5u", "1x", "--1",
                                  "inf", "-inf", "Infinity", "nan", "NaN", "1e99999999999999999999",
                                  "\uff11.\uff11\uff12u", "1.3e-10\u212a", "0.84\u00b5"])
def test_spice_number_refused(text):
    with pytest.raises(ValueError):
        netlist.spice_number(text)


def test_spice_number_exact():
    # 35 significant digits, more than the default Decimal context keeps
    assert netlist.spice_number("0.15000000000000000000000000000000001u") == Decimal("0.15000000000000000000000000000000001e-6")
    assert netlist.spice_number("1e400") == Decimal("1e400")


# Rule limits

@pytest.mark.parametrize("name, line, words", [
    ("length_below_gat_a", 5, ["XN0", "l=0.125u", "below Gat.a = 130 nm"]),
    ("width_below_act_a", 5, ["XN0", "w=0.145u", "below Act.a = 150 nm"]),
    ("finger_below_act_a", 7, ["XP1", "w=0.29u in 2 fingers is 145 nm a finger", "below Act.a = 150 nm"]),
    ("width_and_length_below_minimum", 5, ["XN0", "l=0.10u", "below Gat.a"]),
    ("width_off_grid", 7, ["XP1", "w=1.122u", "5 nm grid"]),
    ("length_off_grid", 5, ["XN0", "l=0.132u", "5 nm grid"]),
])
def test_refused_by_rules(rules, name, line, words):
    refused(case(name), line, words, rules)


@pytest.mark.parametrize("name, device, w, l", [
    ("length_at_gat_a", 1, 0.42, 0.13),
    ("width_at_act_a", 1, 0.15, 0.13),
    ("width_at_maximum", 2, 20.0, 0.13),
    ("fingers_at_maximum", 2, 17.92, 0.13),
    ("length_at_maximum", 1, 0.42, 1.0),
])
def test_accepted_at_limits(rules, name, device, w, l):
    cell = netlist.read(case(name), rules)
    assert (cell.devices[device].w, cell.devices[device].l) == (w, l)


def test_real_cells_within_rules(rules):
    for name in ("einvn_1", "fsf1_1"):
        assert netlist.read(ROOT / f"cells/{name}.cir", rules).devices


def test_rule_limits_need_rules():
    # without a rule table only the rule-free checks run
    assert netlist.read(case("length_below_gat_a")).devices[1].l == 0.125


# Maxima and numbers

@pytest.mark.parametrize("name, line, words", [
    ("width_in_metres", 7, ["XP1", "w=0.0076", "without a unit is in metres", "maximum width of 20 um"]),
    ("width_overflow", 7, ["XP1", "w=1e400", "maximum width of 20 um"]),
    ("width_infinite", 7, ["XP1", "unparsable number 'inf'"]),
    ("width_above_maximum", 7, ["XP1", "w=20.005u", "maximum width of 20 um"]),
    ("width_times_m_above_maximum", 7, ["XP1", "w=10.005u times m=2", "maximum width of 20 um"]),
    ("fingers_above_maximum", 7, ["XP1", "ng=17", "maximum of 16 fingers"]),
    ("fingers_times_m_above_maximum", 7, ["XP1", "ng=9 times m=2 gives 18 fingers", "maximum of 16"]),
    ("fingers_overflow", 7, ["XP1", "ng=1e400", "maximum of 16 fingers"]),
    ("length_above_maximum", 5, ["XN0", "l=1.005u", "maximum of 1 um"]),
])
@pytest.mark.parametrize("with_rules", [False, True])
def test_refused_above_maximum(rules, name, line, words, with_rules):
    refused(case(name), line, words, rules if with_rules else None)


# Nets

@pytest.mark.parametrize("name, line, words", [
    ("floating_gate_net", 7, ["net TE reaches only gates (XN2)", "no source or drain"]),
    ("one_terminal_net", 10, ["net pull_down is on the drain of XN2 only", "at least two terminals"]),
])
def test_refused_nets(name, line, words):
    refused(case(name), line, words)


def transistor(name, drain, gate, source, line):
    kind = "nmos" if name.startswith("XN") else "pmos"
    bulk = netlist.BULKS[kind]
    return netlist.Device(name, kind, f"sg13_lv_{kind}", drain, gate, source, bulk, 0.74, 0.13, line=line)


# a spare inverter on A into near, and a pass device from near into far, with no gate on either
SPARE = [transistor("XP3", "near", "A", "VDD", 12), transistor("XN3", "near", "A", "VSS", 13),
         transistor("XN4", "far", "B", "near", 14)]


@pytest.mark.parametrize("devices", [SPARE, SPARE[::-1]])
def test_unread_group_named_at_its_first_device(devices):
    ((group, first),) = netlist.unread(devices, netlist.SUPPLIES, {"A", "B", "Y"})
    assert (group, first.name) == (["far", "near"], "XP3")


@pytest.mark.parametrize("reader", ["near", "far"])
def test_group_read_by_a_port_or_a_gate_passes(reader):
    assert netlist.unread(SPARE, netlist.SUPPLIES, {reader}) == []
    assert netlist.unread(SPARE + [transistor("XP5", "VSS", reader, "VDD", 15)], netlist.SUPPLIES, set()) == []


def test_unread_walk_stops_at_its_bounds():
    # across the input A, the spare net is read by nothing
    devices = SPARE[:2] + [transistor("XP5", "A", "B", "near", 15), transistor("XN5", "Y", "A", "VSS", 16)]
    assert netlist.unread(devices, netlist.SUPPLIES, {"A", "Y"}) == []
    ((group, first),) = netlist.unread(devices, {"VDD", "VSS", "A"}, {"Y"})
    assert (group, first.name) == (["near"], "XP3")


# Folding

@pytest.fixture(scope="module")
def bands():
    row = template.load(ROOT / "templates/sg13g2_row.toml")
    return {kind: round((high - low) * 1000) for kind, (low, high) in (("nmos", row.band.nmos), ("pmos", row.band.pmos))}


def test_fold_at_maximum(rules, bands):
    cell = netlist.read(case("fingers_at_maximum"), rules)
    fingers = [finger for finger in fold(cell, bands, 5) if finger.device == "XP1"]
    assert len(fingers) == netlist.MAX_FINGERS
    assert {finger.width for finger in fingers} == {1120}


def test_fold_refuses_past_maximum(rules, bands):
    path = case("width_at_maximum")
    cell = netlist.read(path, rules)
    with pytest.raises(SourceError) as caught:
        fold(cell, bands, 5)
    assert caught.value.line == 7
    assert str(caught.value).startswith(f"{path}:7: XP1: w=20u needs 18 fingers to fit its {bands['pmos']} nm band")
    assert "maximum of 16" in str(caught.value)


@pytest.mark.parametrize("name, refused", [("cell_fingers_64", False), ("cell_fingers_65", True)])
def test_cell_finger_limit(rules, bands, name, refused):
    cell = netlist.read(case(name), rules)
    if not refused:
        assert len(fold(cell, bands, 5)) == 64
        return
    with pytest.raises(SourceError) as caught:
        fold(cell, bands, 5)
    assert caught.value.line == 7
    assert "XN2: the cell folds into more than 64 fingers by this device" in str(caught.value)


def test_fold_refuses_before_splitting(bands):
    # 7.6 mm, the width the review's unitless w=0.0076 stood for, once folded into thousands of fingers
    path = case("fingers_at_maximum")
    cell = netlist.read(path)
    wide = replace(cell, devices=tuple(replace(device, w=7600.0) if device.name == "XP1" else device for device in cell.devices))
    with pytest.raises(SourceError, match=r"XP1: w=7600u needs 6697 fingers") as caught:
        fold(wide, bands, 5)
    assert caught.value.line == 7


# Through the synthesiser

@pytest.mark.parametrize("name, line, words", [
    ("floating_gate_net", 7, ["net TE reaches only gates"]),
    # refused because synth passes its rule table to netlist.read
    ("length_below_gat_a", 5, ["l=0.125u", "below Gat.a"]),
    # refused with the catalogue, which names the output
    ("unread_through_input", 13, ["net spare reaches no gate and not the output Z", "nothing reads it"]),
    ("output_undriven", 2, ["output Y reaches only gates (XP0) and no source or drain; nothing drives it"]),
    ("inverter_chain_100", 27, ["device 25", "at most 24 devices"]),
    ("name_nul", 5, ["'pull\\x00up' holds '\\x00'"]),
])
def test_synthesiser_refuses(monkeypatch, tmp_path, name, line, words):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: pytest.fail("routing started"))
    path = Path(f"tests/cases/netlist_{name}.cir")
    with pytest.raises(ForgeError) as caught:
        synthesis.build([path], rules_path=ROOT / "rules/sg13g2.toml", template_path=ROOT / "templates/sg13g2_row.toml",
                        out=tmp_path, catalogue_file=CASES / "catalogue_netlist_cases.toml")
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    for word in words:
        assert word in message
    assert list(tmp_path.iterdir()) == []


# CDL

def test_cdl(tmp_path):
    cell = netlist.read(ROOT / "cells/einvn_1.cir")
    path = tmp_path / "einvn_1.cdl"
    netlist.write_cdl(cell, path, {"Z": "O", "A": "I", "TE_B": "I", "VDD": "B", "VSS": "B"})
    lines = path.read_text().splitlines()

    assert lines[0].startswith("* Generated by ifmux-forge")
    assert lines[2] == ".SUBCKT ifx_einvn_1 Z A TE_B VDD VSS"
    assert lines[3] == "*.PININFO A:I TE_B:I Z:O VDD:B VSS:B"
    assert lines[4] == "MP0 TE TE_B VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1"
    assert lines[6] == "MP1 pull_up TE_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"
    assert lines[-1] == ".ENDS"
    assert all(DEVICE_LINE.fullmatch(line) for line in lines[4:-1])


def test_cdl_matches_kit_style():
    text = (kit.stdcell_lef().parents[1] / "cdl/sg13g2_stdcell.cdl").read_text()
    block = re.search(r"^\.SUBCKT sg13g2_einvn_2 .*?^\.ENDS$", text, re.M | re.S).group(0).splitlines()
    assert block[1] == "*.PININFO A:I TE_B:I Z:O VDD:B VSS:B"
    assert all(DEVICE_LINE.fullmatch(line) for line in block[2:-1])
    assert "MN0 TE TE_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1" in block


def test_cdl_without_directions(tmp_path):
    cell = netlist.read(ROOT / "cells/fsf1_1.cir")
    path = tmp_path / "fsf1_1.cdl"
    netlist.write_cdl(cell, path)
    lines = path.read_text().splitlines()
    assert not any(line.startswith("*.PININFO") for line in lines)
    assert sum(line.startswith("M") for line in lines) == 7


@pytest.mark.parametrize("directions, message", [
    ({"Y": "O", "A": "I", "VDD": "B", "VSS": "B"}, "no direction for B"),
    ({"Y": "O", "A": "I", "B": "I", "C": "I", "VDD": "B", "VSS": "B"}, "C not a port"),
    ({"Y": "T", "A": "I", "B": "I", "VDD": "B", "VSS": "B"}, "Y not I, O or B"),
])
def test_cdl_bad_directions(tmp_path, directions, message):
    cell = netlist.read(ROOT / "cells/fsf1_1.cir")
    with pytest.raises(ForgeError, match=message):
        netlist.write_cdl(cell, tmp_path / "fsf1_1.cdl", directions)


@pytest.mark.parametrize("microns, text", [(0.42, "420.00n"), (0.13, "130.00n"), (0.995, "995.00n"),
                                           (1.0, "1.00u"), (1.12, "1.12u"), (1.045, "1.045u")])
def test_cdl_length(microns, text):
    assert netlist.length(microns) == text


# Device limit and the order stage's count

def inverter_chain(inverters, parallel=False):
    """A chain of inverters from A to Y, as the chain cases hold it; parallel adds a second NMOS to the last one."""
    devices = 2 * inverters + parallel
    second = " and a second NMOS on the last" if parallel else ""
    name = f"ifx_chain_{devices}"
    lines = [f"* Written by inverter_chain() in tests/test_netlist.py: {inverters} inverters from A to Y{second}, "
             f"{devices} devices", f".subckt {name} Y A VDD VSS"]
    source = "A"
    for index in range(inverters):
        drain = "Y" if index == inverters - 1 else f"n{index}"
        lines += [f"XP{index} {drain} {source} VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1",
                  f"XN{index} {drain} {source} VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1"]
        source = drain
    if parallel:
        lines.append(f"XN{inverters} Y n{inverters - 2} VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1")
    return "\n".join(lines + [f".ends {name}", ""])


CHAINS = {
    "netlist_devices_23.cir": (11, True),
    "netlist_devices_24.cir": (12, False),
    "netlist_devices_25.cir": (12, True),
    "netlist_inverter_chain_100.cir": (100, False),
    "order_inverter_chain_6.cir": (6, False),
}


@pytest.mark.parametrize("name, devices", [("devices_23", 23), ("devices_24", 24)])
def test_devices_up_to_the_limit_are_accepted(rules, name, devices):
    assert devices <= netlist.MAX_DEVICES
    assert len(netlist.read(case(name), rules).devices) == devices


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_chain_cases_are_their_generator_output(name):
    assert (CASES / name).read_text(encoding="utf-8") == inverter_chain(*CHAINS[name])
