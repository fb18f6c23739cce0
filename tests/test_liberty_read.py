from pathlib import Path

import pytest

from ifmux_forge.errors import ForgeError
from ifmux_forge.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/views"
TYPICAL = CASES / "ifx_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(TYPICAL)


def copy(tmp_path, text, name="broken.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def refusal(path):
    with pytest.raises(ForgeError) as caught:
        liberty.read(path)
    assert "Traceback" not in str(caught.value)
    return str(caught.value)


# Reading

def test_library(library):
    assert library.name == "ifx_typ_1p20V_25C"
    assert library.cells == ["ifx_einvn_1", "ifx_fsf1_1"]
    assert (library.time_unit, library.capacitance_unit, library.leakage_unit, library.energy_unit) == ("ns", "pF", "pW", "pJ")


def test_cell(library):
    cell = library.cell("ifx_fsf1_1")
    assert cell.area == 12.7008
    assert cell.cell_leakage_power == 90.1371
    assert [(leakage.when, leakage.value) for leakage in cell.leakage_power] == [
        ("!A&!B", 112.734), ("!A&B", 84.2093), ("A&!B", 97.5581), ("A&B", 66.0472)]
    assert [pin.name for pin in cell.inputs] == ["A", "B"]
    assert [pin.name for pin in cell.outputs] == ["Y"]


def test_pins(library):
    cell = library.cell("ifx_einvn_1")
    output = cell.pin("Z")
    assert (output.direction, output.function, output.three_state) == ("output", "!A", "TE_B")
    assert (output.capacitance, output.max_capacitance) == (0.00231577, 0.06)
    enable = cell.pin("TE_B")
    assert (enable.direction, enable.capacitance, enable.function, enable.three_state) == ("input", 0.00342881, "", "")
    assert enable.max_capacitance is None


def test_timing_groups(library):
    timings = library.cell("ifx_einvn_1").pin("Z").timings
    assert [(timing.related_pin, timing.timing_sense, timing.timing_type, timing.when) for timing in timings] == [
        ("A", "negative_unate", "combinational", ""),
        ("TE_B", "negative_unate", "three_state_enable", ""),
        ("TE_B", "positive_unate", "three_state_disable", "")]
    assert set(timings[0].tables) == set(liberty.DELAY_TABLES)
    assert set(timings[2].tables) == {"cell_rise", "cell_fall"}
    assert timings[2].rise_transition is None

    rise = timings[0].cell_rise
    assert rise.index_1 == (0.02, 0.08, 0.2, 0.4, 0.9)
    assert rise.index_2 == (0.001, 0.005, 0.012, 0.025, 0.06)
    assert rise.values[0] == (0.0321375, 0.0559365, 0.0972223, 0.173607, 0.378722)
    assert rise.at(3, 3) == 0.268115
    assert timings[0].fall_transition.at(0, 0) == 0.020707


def test_internal_power(library):
    cell = library.cell("ifx_fsf1_1")
    powers = cell.pin("Y").internal_power
    assert [power.related_pin for power in powers] == ["A", "B"]
    assert powers[0].rise_power.index_2 == (0.001, 0.005, 0.012, 0.025, 0.06)

    (passive,) = cell.pin("B").internal_power
    assert (passive.related_pin, passive.when) == ("", "!A")
    assert passive.fall_power.index_2 == ()
    assert len(passive.fall_power.values) == 5
    assert passive.fall_power.at(3) == pytest.approx(0.000468 + 0.00018 * 0.4)


def test_index_from_template(tmp_path):
    """A table without its own index takes its template's, as Liberty allows."""
    text = TYPICAL.read_text()
    start = text.index("cell (ifx_fsf1_1)")
    at = text.index('index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");\n', start)
    end = text.index("\n", text.index("index_2", at)) + 1
    cut = text[:at] + text[end:]
    cell = liberty.read(copy(tmp_path, cut)).cell("ifx_fsf1_1")
    rise = cell.pin("Y").timings[0].cell_rise
    assert rise.index_1 == (0.02, 0.08, 0.2, 0.4, 0.9)
    assert rise.index_2 == (0.001, 0.005, 0.012, 0.025, 0.06)


# Files that can't be read

def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    message = refusal(path)
    assert message.startswith(f"{path}: ") and "not found" in message


def test_garbled(tmp_path):
    text = TYPICAL.read_text()
    line = text[:text.index("timing_sense : negative_unate;")].count("\n") + 1
    path = copy(tmp_path, text.replace("timing_sense : negative_unate;", "timing_sense negative_unate;", 1))
    message = refusal(path)
    assert message.startswith(f"{path}:{line}: garbled Liberty")
    assert "negative_unate" in message


@pytest.mark.parametrize("cut", [
    pytest.param(lambda text: text[:int(len(text) * 0.6)], id="last 40 % cut off"),
    pytest.param(lambda text: text.rstrip()[:-1], id="closing brace missing"),
])
def test_truncated(tmp_path, cut):
    text = cut(TYPICAL.read_text())
    path = copy(tmp_path, text)
    message = refusal(path)
    assert message.startswith(f"{path}:{text.count(chr(10)) + 1}: garbled Liberty")
    assert "cut short or a closing brace is missing" in message


@pytest.mark.parametrize("text, words", [
    ("", "Liberty file is empty"),
    ("library (a) {\n}\nlibrary (b) {\n}\n", "more than one top-level group"),
    ("cell (a) {\n}\n", "the top group is cell, not library"),
])
def test_not_a_library(tmp_path, text, words):
    path = copy(tmp_path, text)
    message = refusal(path)
    assert message.startswith(f"{path}") and words in message


def test_not_utf8(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"library (x) {\n  comment : \"\xff\";\n}\n")
    assert "not UTF-8" in refusal(path)


def test_folder(tmp_path):
    assert "not a plain file" in refusal(tmp_path)


# Contents that can't be used

def test_unknown_cell(library):
    with pytest.raises(liberty.LibertyError, match="no cell ifx_nokit.*ifx_einvn_1, ifx_fsf1_1"):
        library.cell("ifx_nokit")


def test_unknown_pin(library):
    with pytest.raises(liberty.LibertyError, match="has no pin Q; its pins are Y, A, B"):
        library.cell("ifx_fsf1_1").pin("Q")


@pytest.mark.parametrize("old, new, words", [
    ('"0.0321375, 0.0559365, 0.0972223, 0.173607, 0.378722"', '"0.0321375, 0.0559365, 0.0972223, 0.173607"',
     "do not fit 5 index_1 by 5 index_2"),
    ("0.0321375, 0.0559365", "0.0321375, fast", "values entry 'fast' is not a number"),
    ("area : 10.8864;", "area : 10.8864;\n    area : 3;", "area is given 2 times"),
    ('direction : "output";', 'direction : "sideways";', "direction 'sideways'"),
])
def test_bad_contents(tmp_path, old, new, words):
    text = TYPICAL.read_text()
    assert old in text
    path = copy(tmp_path, text.replace(old, new, 1))
    library = liberty.read(path)
    line = text[:text.index("cell (ifx_einvn_1)")].count("\n") + 1
    with pytest.raises(liberty.LibertyError) as caught:
        library.cell("ifx_einvn_1")
    assert str(caught.value).startswith(f"{path}:{line}: cell ifx_einvn_1")
    assert words in str(caught.value)
