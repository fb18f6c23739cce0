import inspect
import itertools
import tomllib
from pathlib import Path

import pytest

from ifmux_forge.function import MAX_DEPTH, FunctionError, parse

ROOT = Path(__file__).resolve().parents[1]


def table(text, python):
    """Truth tables of a Liberty text and of a Python function whose parameters are named after the pins."""
    names = list(inspect.signature(python).parameters)
    function = parse(text)
    rows = list(itertools.product((False, True), repeat=len(names)))
    return [function.evaluate(dict(zip(names, row))) for row in rows], [bool(python(*row)) for row in rows]


# Operators and spellings

@pytest.mark.parametrize("text, python", [
    ("A", lambda A: A),
    ("!A", lambda A: not A),
    ("A'", lambda A: not A),
    ("A''", lambda A: A),
    ("!!A", lambda A: A),
    ("!A'", lambda A: A),
    ("(A)'", lambda A: not A),
    ("A & B", lambda A, B: A and B),
    ("A*B", lambda A, B: A and B),
    ("A B", lambda A, B: A and B),
    ("A (B)", lambda A, B: A and B),
    ("(A)(B)", lambda A, B: A and B),
    ("A' B", lambda A, B: not A and B),
    ("A'B", lambda A, B: not A and B),
    ("!A & B", lambda A, B: not A and B),
    ("A | B", lambda A, B: A or B),
    ("A+B", lambda A, B: A or B),
    ("A|B", lambda A, B: A or B),
    ("A^B", lambda A, B: A != B),
    ("A ^ B ^ C", lambda A, B, C: A ^ B ^ C),
    ("!A | B", lambda A, B: not A or B),
    ("!A ^ B", lambda A, B: (not A) != B),
    ("(S & A1) | (!S & A0)", lambda S, A0, A1: A1 if S else A0),
    ("(S & A1) | (S' & A0)", lambda S, A0, A1: A1 if S else A0),
    ("!(!A_N & B)", lambda A_N, B: not (not A_N and B)),
    (" \tA\n&\r\nB ", lambda A, B: A and B),
    ("0", lambda: False),
    ("1", lambda: True),
    ("!0", lambda: True),
    ("1'", lambda: False),
    ("A & 1", lambda A: A),
    ("A | 1", lambda A: True),
    ("A ^ 1", lambda A: not A),
])
def test_truth_table(text, python):
    found, expected = table(text, python)
    assert found == expected


# Each wrong reading differs from the right one, so a parser with the wrong precedence fails here.
@pytest.mark.parametrize("text, right, wrong", [
    ("A | B & C", lambda A, B, C: A or (B and C), lambda A, B, C: (A or B) and C),
    ("A & B | C", lambda A, B, C: (A and B) or C, lambda A, B, C: A and (B or C)),
    ("A ^ B & C", lambda A, B, C: (A != B) and C, lambda A, B, C: A != (B and C)),
    ("A & B ^ C", lambda A, B, C: A and (B != C), lambda A, B, C: (A and B) != C),
    ("A ^ B | C", lambda A, B, C: (A != B) or C, lambda A, B, C: A != (B or C)),
    ("A B | C", lambda A, B, C: (A and B) or C, lambda A, B, C: A and (B or C)),
    ("A | B C", lambda A, B, C: A or (B and C), lambda A, B, C: (A or B) and C),
    ("A ^ B C", lambda A, B, C: (A != B) and C, lambda A, B, C: A != (B and C)),
    ("!A & B", lambda A, B: not A and B, lambda A, B: not (A and B)),
    ("!A B", lambda A, B: not A and B, lambda A, B: not (A and B)),
    ("A B'", lambda A, B: A and not B, lambda A, B: not (A and B)),
    ("A | B'", lambda A, B: A or not B, lambda A, B: not (A or B)),
])
def test_precedence(text, right, wrong):
    found, expected = table(text, right)
    assert found == expected
    assert found != table(text, wrong)[1]


def test_long_texts_parse():
    chain = " & ".join(f"A{index}" for index in range(2000))
    assert parse(chain).evaluate({f"A{index}": True for index in range(2000)})
    assert parse("!" * 1001 + "A").evaluate({"A": True}) is False
    assert parse("(" * MAX_DEPTH + "A" + ")" * MAX_DEPTH).evaluate({"A": True})


# Pins and text

@pytest.mark.parametrize("text, pins", [
    ("A", {"A"}),
    ("(S & A1) | (S' & A0)", {"S", "A0", "A1"}),
    ("TE_B & TE_B'", {"TE_B"}),
    ("!(!A_N & B) | 1", {"A_N", "B"}),
    ("0", set()),
    ("1 ^ !0", set()),
])
def test_pins(text, pins):
    assert parse(text).pins == frozenset(pins)
    assert isinstance(parse(text).pins, frozenset)


def test_text_is_kept():
    assert parse(" A' B ").text == " A' B "


def test_missing_pin_raises_key_error():
    function = parse("A & B")
    with pytest.raises(KeyError):
        function.evaluate({"A": False})


# Catalogue functions

@pytest.mark.parametrize("path", ["cells/catalogue.toml", "tests/cases/generator_catalogue.toml"])
def test_catalogue_functions_parse(path):
    with (ROOT / path).open("rb") as stream:
        entries = tomllib.load(stream)
    for entry in entries.values():
        for key in ("function", "three_state"):
            if key in entry:
                assert parse(entry[key]).pins


# Syntax errors

@pytest.mark.parametrize("text, message, column", [
    ("", "empty function", None),
    (" \t ", "empty function", None),
    ("()", "empty brackets at column 1", 1),
    ("A & ( )", "empty brackets at column 5", 5),
    ("A &", "missing operand after '&' at column 3", 3),
    ("A & !", "missing operand after '!' at column 5", 5),
    ("A ^ )", "missing operand after '^' at column 3", 3),
    ("& A", "missing operand before '&' at column 1", 1),
    ("(+ A)", "missing operand before '+' at column 2", 2),
    ("'A", "missing operand before \"'\" at column 1", 1),
    ("A | | B", "missing operand after '|' at column 3", 3),
    ("(A & B", "unclosed '(' opened at column 1", 1),
    ("A & (B | (C)", "unclosed '(' opened at column 5", 5),
    ("A & (", "unclosed '(' opened at column 5", 5),
    ("A & B)", "unexpected ')' at column 6", 6),
    (") A", "unexpected ')' at column 1", 1),
    ("(A))(B)", "unexpected ')' at column 4", 4),
    ("A ~ B", "unknown character '~' at column 3", 3),
    ("A & B;", "unknown character ';' at column 6", 6),
    ("A \u00e9", "unknown character '\u00e9' at column 3", 3),
    ("A\x00", "unknown character '\\x00' at column 2", 2),
    ("2", "constant '2' is neither 0 nor 1 at column 1", 1),
    ("A & 01", "constant '01' is neither 0 nor 1 at column 5", 5),
    ("1A", "name '1A' begins with a digit at column 1", 1),
    ("A | 0_B", "name '0_B' begins with a digit at column 5", 5),
    ("(" * (MAX_DEPTH + 1) + "A" + ")" * (MAX_DEPTH + 1),
     f"brackets nested deeper than {MAX_DEPTH} at column {MAX_DEPTH + 1}", MAX_DEPTH + 1),
])
def test_syntax_error(text, message, column):
    with pytest.raises(FunctionError) as caught:
        parse(text)
    assert str(caught.value) == message
    assert caught.value.column == column


def test_leftmost_fault_is_reported():
    with pytest.raises(FunctionError, match="missing operand after '&' at column 3"):
        parse("A &&& )( ~~")


def test_function_error_is_value_error():
    with pytest.raises(ValueError):
        parse("A & ~")


def test_pin_names_as_netlist_nodes_spell_them():
    # bus bits and other node names that the netlist reader takes
    function = parse("D[0] & !S<1> | a.b")
    assert function.pins == frozenset({"D[0]", "S<1>", "a.b"})
    assert function.evaluate({"D[0]": True, "S<1>": False, "a.b": False})
    assert not function.evaluate({"D[0]": True, "S<1>": True, "a.b": False})
    with pytest.raises(FunctionError, match=r"unknown character '\[' at column 2"):
        parse("0[1] & A")
