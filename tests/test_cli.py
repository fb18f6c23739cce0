import math
import os
import re
import shutil
import signal
import time
from dataclasses import replace
from pathlib import Path

import pytest

import ifmux_forge
from ifmux_forge import cli, synthesis, template
from ifmux_forge.errors import ForgeError
from ifmux_forge.rules import Rules
from ifmux_forge.synthesis import Cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
EINVN = ROOT / "cells/einvn_1.cir"
INPUTS = ["--rules", str(ROOT / "rules/sg13g2.toml"), "--template", str(ROOT / "templates/sg13g2_row.toml"),
          "--catalogue", str(ROOT / "cells/catalogue.toml")]


def files(out):
    return {path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file()}


def stand_in_gds(cell, path):
    # the draw stage imports gdsfactory, which takes 40 s
    Path(path).write_bytes(b"GDS of " + cell.name.encode())


@pytest.fixture
def no_routing(monkeypatch):
    def routed(*arguments, **options):
        pytest.fail("routing started before the output folder was checked")

    monkeypatch.setattr(synthesis, "synthesise", routed)


def run_synth(capsys, *arguments):
    """Exit code and stderr of one synth command."""
    code = cli.main(["synth", *map(str, arguments), *INPUTS])
    return code, capsys.readouterr().err


# output folder

@pytest.mark.parametrize("below", ["", "build"])
def test_out_on_a_file_refused_at_once(tmp_path, capsys, no_routing, below):
    blocking = tmp_path / "cli_out_is_file"
    shutil.copy(CASES / "cli_out_is_file", blocking)
    code, error = run_synth(capsys, EINVN, "--out", blocking / below)
    assert code == 1
    assert error.startswith(f"ifmux-forge: {blocking}: ")
    assert "Traceback" not in error


def test_lef_folder_on_a_file_refused_at_once(tmp_path, capsys, no_routing):
    out = tmp_path / "build"
    out.mkdir()
    shutil.copy(CASES / "cli_lef_is_file", out / "lef")
    code, error = run_synth(capsys, EINVN, "--out", out)
    assert code == 1
    assert error.startswith(f"ifmux-forge: {out / 'lef'}: ")
    assert files(out) == {"lef"}


# failures and interrupts

def test_every_failed_cell_reported(einvn, tmp_path, capsys, monkeypatch):
    # the two others are refused before routing
    monkeypatch.setattr(synthesis, "synthesise", lambda subckt, *rest, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", stand_in_gds)
    garbled, unknown = CASES / "netlist_garbled.cir", CASES / "netlist_unknown_model.cir"
    code, error = run_synth(capsys, garbled, EINVN, unknown, "--out", tmp_path)
    assert code == 1
    lines = error.splitlines()
    assert [line for line in lines if line.startswith("ifmux-forge:")] == lines
    assert lines[0].startswith(f"ifmux-forge: {garbled}:")
    assert lines[1].startswith(f"ifmux-forge: {unknown}:")
    assert len(lines) == 2
    assert files(tmp_path) == {"gds/ifx_einvn_1.gds", "lef/ifx_einvn_1.lef", "cdl/ifx_einvn_1.cdl"}


def test_interrupt_exits_130_with_outputs_cleaned(einvn, tmp_path, capsys, monkeypatch):
    def interrupted(cell, path):
        stand_in_gds(cell, path)
        raise KeyboardInterrupt

    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", interrupted)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path)
    assert (code, error) == (130, "ifmux-forge: interrupted\n")
    assert files(tmp_path) == set()


def test_interrupt_turned_into_another_exception(einvn, tmp_path, capsys, monkeypatch):
    def import_swallowing_interrupt(cell, path):
        try:
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(1)
        except KeyboardInterrupt:
            raise AttributeError("partially initialized module") from None

    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", import_swallowing_interrupt)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path)
    assert (code, error) == (130, "ifmux-forge: interrupted\n")
    assert files(tmp_path) == set()


def test_os_error_naming_a_file(tmp_path, capsys, monkeypatch):
    def unwritable(*arguments, **options):
        raise PermissionError(13, "Permission denied", str(tmp_path / "gds"))

    monkeypatch.setattr(synthesis, "build", unwritable)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path)
    assert (code, error) == (1, f"ifmux-forge: {tmp_path / 'gds'}: Permission denied\n")


def test_bug_still_raises(einvn, tmp_path, monkeypatch):
    def broken(cell, path):
        raise AttributeError("a bug in the draw stage")

    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", broken)
    with pytest.raises(AttributeError):
        cli.main(["synth", str(EINVN), *INPUTS, "--out", str(tmp_path)])
    assert files(tmp_path) == set()


# Python API

def test_rules_as_a_string(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(synthesis, "synthesise", lambda subckt, entry, rules, row, log: rules)
    rules = ifmux_forge.synth("cells/einvn_1.cir", "rules/sg13g2.toml")
    assert rules.entries == Rules.load(ROOT / "rules/sg13g2.toml").entries


def test_rules_as_a_path_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(synthesis, "synthesise", lambda subckt, entry, rules, row, log: rules)
    rules = ifmux_forge.synth(EINVN, ROOT / "rules/sg13g2.toml")
    assert rules.entries == Rules.load(ROOT / "rules/sg13g2.toml").entries


def test_defaults_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(synthesis, "synthesise", lambda subckt, entry, rules, row, log: (subckt, entry, rules, row))
    subckt, entry, rules, row = ifmux_forge.synth(EINVN)
    assert (subckt.name, entry.name) == ("ifx_einvn_1", "ifx_einvn_1")
    assert Path(rules.path) == ROOT / "rules/sg13g2.toml"
    assert row == template.load(ROOT / "templates/sg13g2_row.toml")


@pytest.mark.parametrize("rules", ["nokit", Path("nokit"), str(ROOT / "rules/nokit.toml")])
def test_missing_rule_table(rules, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ForgeError, match=rf"^{re.escape(str(rules))}: no such rule table"):
        ifmux_forge.synth(EINVN, rules)


def changed(rule, value, path):
    """table_layout.toml as a Rules object with one value changed in Python, named as path."""
    table = Rules.load(CASES / "table_layout.toml")
    entries = dict(table.entries)
    entries[rule] = replace(entries[rule], value=value)
    return Rules(entries, table.grid, path)


@pytest.mark.parametrize("case, value, refused", [
    ("table_m1_b_nan.toml", math.nan, "rule M1.b has value nan, which is not finite"),
    ("table_m1_b_off_grid.toml", 0.182, "rule M1.b has value 0.182, which is off the 0.005 um grid"),
    ("table_m1_b_huge.toml", 1e30, "rule M1.b has value 1e+30, above the 10 um that a rule of a row cell can be"),
])
def test_rules_object_refused_as_its_table_is(no_routing, case, value, refused):
    path = CASES / case
    with pytest.raises(ForgeError) as loaded:
        Rules.load(path)
    assert str(loaded.value) == f"{path}: {refused}"
    with pytest.raises(ForgeError) as given:
        ifmux_forge.synth(EINVN, changed("M1.b", value, path))
    assert str(given.value) == str(loaded.value)


@pytest.mark.parametrize("value", [0.185, 0.175])
def test_rules_object_on_the_grid_is_taken(monkeypatch, value):
    monkeypatch.setattr(synthesis, "synthesise", lambda subckt, entry, rules, row, log: rules)
    assert ifmux_forge.synth(EINVN, changed("M1.b", value, "changed"))["M1.b"] == value


@pytest.mark.parametrize("entries, grid, refused", [
    ({"grid": "0.005"}, 0.005, "not a rule table"),
    ("rules", 0.005, "not a rule table"),
    (None, 0.01, "grid = 0.01 disagrees with rule.grid = 0.005"),
])
def test_rules_object_garbled(no_routing, entries, grid, refused):
    table = Rules.load(CASES / "table_layout.toml")
    with pytest.raises(ForgeError, match=f"^garbled: {re.escape(refused)}"):
        ifmux_forge.synth(EINVN, Rules(table.entries if entries is None else entries, grid, "garbled"))


def test_rules_object_with_a_bare_value(no_routing):
    table = Rules.load(CASES / "table_layout.toml")
    entries = {**table.entries, "M1.b": 0.18}
    with pytest.raises(ForgeError, match=r"^bare: rule M1\.b is 0\.18, not a rule entry$"):
        ifmux_forge.synth(EINVN, Rules(entries, table.grid, "bare"))


@pytest.mark.parametrize("rules", [42, {"grid": 0.005}, b"rules/sg13g2.toml"])
def test_rules_of_a_wrong_type(rules):
    with pytest.raises(ForgeError, match=rf"^rules must be a Rules object, .*, not {re.escape(repr(rules))}$"):
        ifmux_forge.synth(EINVN, rules)


def test_template_and_netlist_of_a_wrong_type():
    rules = Rules.load(ROOT / "rules/sg13g2.toml")
    with pytest.raises(ForgeError, match="row template must be given as a path, not 3"):
        ifmux_forge.synth(EINVN, rules, 3)
    with pytest.raises(ForgeError, match="netlist must be given as a path, not None"):
        ifmux_forge.synth(None, rules)


def test_project_not_found(tmp_path, monkeypatch):
    monkeypatch.setattr(synthesis, "__file__", str(tmp_path / "src/ifmux_forge/synthesis.py"))
    with pytest.raises(ForgeError, match=rf"^rules/sg13g2\.toml: .*{re.escape(str(tmp_path / 'pyproject.toml'))} is missing"):
        ifmux_forge.synth(EINVN)
    shutil.copy(CASES / "cli_pyproject_other_name.toml", tmp_path / "pyproject.toml")
    with pytest.raises(ForgeError, match=rf"{re.escape(str(tmp_path / 'pyproject.toml'))} is missing or is not ifmux-forge's"):
        ifmux_forge.synth(EINVN)
