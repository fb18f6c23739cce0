import math
import os
import pickle
import re
import shutil
import signal
import subprocess
import sys
import time
import weakref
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
    assert list(tmp_path.iterdir()) == []


def test_interrupt_keeps_folders_made_before(einvn, tmp_path, capsys, monkeypatch):
    def interrupted(cell, path):
        raise KeyboardInterrupt

    (tmp_path / "lef").mkdir()
    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", interrupted)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path)
    assert (code, error) == (130, "ifmux-forge: interrupted\n")
    assert [path.name for path in tmp_path.iterdir()] == ["lef"]


def test_interrupt_turned_into_another_exception(einvn, tmp_path, capsys, monkeypatch, sigint_default):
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


def test_interrupt_dropped_in_a_weakref_callback(einvn, tmp_path, capsys, monkeypatch, sigint_default):
    # Python prints an exception raised in a weakref callback and goes on, as it did once in the
    # real-signal test below when the signal landed in importlib's cache.
    class Holder:
        pass

    def dropping_writer(cell, path):
        stand_in_gds(cell, path)
        holder = Holder()
        watch = weakref.ref(holder, lambda reference: os.kill(os.getpid(), signal.SIGINT))
        del holder
        assert watch() is None

    monkeypatch.setattr(synthesis, "synthesise", lambda *arguments, **options: einvn)
    monkeypatch.setattr(Cell, "write_gds", dropping_writer)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path / "build")
    assert (code, error) == (130, "ifmux-forge: interrupted\n")
    assert list(tmp_path.iterdir()) == []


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


# refusal lines

FORM = re.compile(r"^ifmux-forge: (?P<where>[^:\n]+?)(?::(?P<line>\d+))?: (?P<message>[^\n]+)\n$")
# a message that begins with a second place, as a doubled prefix does
SECOND_PLACE = re.compile(r"^(\S+\.(toml|cir|lef|gds)(:\d+)?|PDK_ROOT): ")


def kit_states(tmp_path):
    """PDK_ROOT values, each paired with the place its refusal must name."""
    empty_kit = tmp_path / "empty_kit"
    (empty_kit / "ihp-sg13g2").mkdir(parents=True)
    return {
        "unset": (None, "PDK_ROOT"),
        "empty": ("", "PDK_ROOT"),
        "file": (str(CASES / "kit_root_is_file"), str(CASES / "kit_root_is_file")),
        "no kit": (str(tmp_path), str(tmp_path / "ihp-sg13g2")),
        "empty kit": (str(empty_kit), str(empty_kit / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")),
    }


def assert_form(error, where, line=None):
    found = FORM.match(error)
    assert found, f"not one refusal line: {error!r}"
    assert (found["where"], found["line"]) == (str(where), line and str(line))
    assert not SECOND_PLACE.match(found["message"]), f"a second place in {error!r}"
    assert str(where) not in found["message"]


@pytest.mark.parametrize("command", ["rules", "template"])
@pytest.mark.parametrize("state", ["unset", "empty", "file", "nokit"])
def test_from_kit_refusal_form(command, state, tmp_path, monkeypatch, capsys):
    if state == "nokit":
        value, where = os.environ["PDK_ROOT"], str(Path(os.environ["PDK_ROOT"]) / "nokit")
    else:
        value, where = kit_states(tmp_path)[state]
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    kit = ["nokit"] if state == "nokit" else []
    code = cli.main([command, "--from-kit", *kit, "--out", str(tmp_path / "out.toml")])
    assert code == 1
    assert_form(capsys.readouterr().err, where)
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("state", ["unset", "no kit", "empty kit"])
def test_synth_kit_refusal_form(state, tmp_path, monkeypatch, capsys, no_routing):
    value, where = kit_states(tmp_path)[state]
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    code, error = run_synth(capsys, EINVN, "--out", tmp_path / "out")
    assert code == 1
    assert_form(error, where)


@pytest.mark.parametrize("option, case, line", [
    ("--catalogue", "catalogue_garbled.toml", 3),
    ("--rules", "table_garbled.toml", 5),
    ("--template", "template_garbled.toml", 4),
    ("--catalogue", "catalogue_diffusion_not_port.toml", 7),
])
def test_input_refusal_form(option, case, line, tmp_path, capsys, no_routing):
    arguments = list(INPUTS)
    arguments[arguments.index(option) + 1] = str(CASES / case)
    netlist = ROOT / "cells/fsf1_1.cir"
    code = cli.main(["synth", str(netlist), *arguments, "--out", str(tmp_path / "out")])
    assert code == 1
    assert_form(capsys.readouterr().err, CASES / case, line)


# real signals

# The child builds the einvn cell from its pickle instead of routing it, so the signal lands in the
# write stage, while the GDS writer imports gdsfactory. It takes SIGINT as a terminal gives it,
# because a test run started in the background passes SIGINT on ignored.
CHILD = """
import pickle, signal, sys
from ifmux_forge import cli, synthesis
signal.signal(signal.SIGINT, signal.default_int_handler)
with open(sys.argv[1], "rb") as stream:
    cell = pickle.load(stream)
synthesis.synthesise = lambda *arguments, **options: cell
sys.exit(cli.main(sys.argv[2:]))
"""
POLLS = 2000


@pytest.mark.parametrize("number, word, code", [(signal.SIGINT, "interrupted", 130), (signal.SIGTERM, "terminated", 143)])
def test_real_signal_in_write_stage(einvn, tmp_path, number, word, code):
    pickled = tmp_path / "cell.pickle"
    pickled.write_bytes(pickle.dumps(einvn))
    out = tmp_path / "build"
    child = subprocess.Popen([sys.executable, "-c", CHILD, str(pickled), "synth", str(EINVN), *INPUTS, "--out", str(out)],
                             stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    for _ in range(POLLS):
        if (out / "gds").is_dir() or child.poll() is not None:
            break
        time.sleep(0.05)
    assert (out / "gds").is_dir(), "the build never reached its write stage"
    time.sleep(0.5)
    child.send_signal(number)
    _, error = child.communicate()
    assert (child.returncode, error) == (code, f"ifmux-forge: {word}\n")
    assert not out.exists()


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
