"""Liberty files, read with liberty-parser into the cells, pins, arcs and tables the views use."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import SourceError, plain_file

CELL_LINE = re.compile(r"^[ \t]*cell[ \t]*\([ \t]*\"?([^\s\")]+)\"?[ \t]*\)", re.MULTILINE)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATES = ("lu_table_template", "power_lut_template")
UNIT = re.compile(r"(1|10|100)\s*([a-z]+)", re.IGNORECASE)
PREFIXES = {"": "", "m": "m", "u": "u", "n": "n", "p": "p", "f": "f"}


class LibertyError(SourceError):
    """A Liberty file that can't be read, or that lacks something a view needs."""


@dataclass(frozen=True)
class Table:
    """A lookup table. values holds a row for each index_1 entry and a column for each index_2 entry.

    A one-dimensional table has an empty index_2 and one column, and a scalar has no index at all.
    """
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, row=0, column=0):
        return self.values[row][column]


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict

    @property
    def cell_rise(self):
        return self.tables.get("cell_rise")

    @property
    def cell_fall(self):
        return self.tables.get("cell_fall")

    @property
    def rise_transition(self):
        return self.tables.get("rise_transition")

    @property
    def fall_transition(self):
        return self.tables.get("fall_transition")


@dataclass(frozen=True)
class Power:
    related_pin: str
    when: str
    tables: dict

    @property
    def rise_power(self):
        return self.tables.get("rise_power")

    @property
    def fall_power(self):
        return self.tables.get("fall_power")


@dataclass(frozen=True)
class Leakage:
    value: float
    when: str


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float
    function: str
    three_state: str
    max_capacitance: float
    timings: tuple
    internal_power: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakage_power: tuple
    pins: dict
    path: Path
    line: int

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(self.path, self.line, f"cell {self.name} has no pin {name}; "
                                                     f"its pins are {', '.join(self.pins) or 'none'}")
        return self.pins[name]

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction in ("output", "inout")]


class Library:
    def __init__(self, path, group, text):
        self.path = Path(path)
        self.name = name_of(group.args[0]) if group.args else ""
        self._group = group
        self._cells = {}
        self._lines = {}
        for match in CELL_LINE.finditer(text):
            self._lines.setdefault(match.group(1), text.count("\n", 0, match.start()) + 1)
        self._templates = {name_of(template.args[0]): template for kind in TEMPLATES
                           for template in group.get_groups(kind) if template.args}

        # units
        self.time_unit = self.unit("time_unit", "ns")
        self.voltage_unit = self.unit("voltage_unit", "V")
        self.leakage_unit = self.unit("leakage_power_unit", "pW")
        self.capacitance_unit = self.load_unit()

    @property
    def cells(self):
        return [name_of(group.args[0]) for group in self._group.get_groups("cell") if group.args]

    @property
    def energy_unit(self):
        """Internal power tables hold energy, in the capacitance unit times the voltage unit squared."""
        prefix = self.capacitance_unit[:-1]
        if self.voltage_unit == "V" and prefix in PREFIXES:
            return f"{prefix}J"
        return f"{self.capacitance_unit}*{self.voltage_unit}^2"

    def attribute(self, key):
        values = self._group.get_attributes(key)
        if len(values) > 1:
            raise LibertyError(self.path, None, f"library {self.name} gives {key} {len(values)} times")
        return values[0] if values else None

    def unit(self, key, default):
        value = self.attribute(key)
        if value is None:
            return default
        # liberty-parser reads an unquoted 1ns as a number with a unit
        text = f"{value.value:g}{value.unit}" if hasattr(value, "unit") else text_of(value).strip()
        found = UNIT.fullmatch(text)
        if not found:
            raise LibertyError(self.path, None, f"library {self.name}: {key} {text!r} is no unit")
        scale, unit = found.groups()
        return ("" if scale == "1" else scale) + unit

    def load_unit(self):
        value = self.attribute("capacitive_load_unit")
        if value is None:
            return "pF"
        if not isinstance(value, list) or len(value) != 2:
            raise LibertyError(self.path, None, f"library {self.name}: capacitive_load_unit {value!r} is not (scale, unit)")
        scale, unit = number_of(value[0]), text_of(value[1]).lower()
        if scale != 1 or not unit.endswith("f") or unit[:-1] not in PREFIXES:
            raise LibertyError(self.path, None, f"library {self.name}: capacitive_load_unit ({text_of(value[0])}, "
                                                f"{text_of(value[1])}) is not one farad unit such as (1,pf)")
        return unit[:-1] + "F"

    def template(self, name):
        return self._templates.get(name)

    def cell(self, name):
        if name not in self._cells:
            groups = self._group.get_groups("cell", name)
            if not groups:
                known = ", ".join(self.cells) or "none"
                raise LibertyError(self.path, None, f"no cell {name} in library {self.name}; its cells are {known}")
            line = self._lines.get(name)
            if len(groups) > 1:
                raise LibertyError(self.path, line, f"cell {name} is given {len(groups)} times")
            self._cells[name] = CellReader(self, name, line).cell(groups[0])
        return self._cells[name]


def read(path):
    """The Liberty library in path; every way it can't be read ends in a LibertyError that names the file."""
    path = Path(path)
    plain_file(path, "Liberty file")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(path, None, "Liberty file not found") from None
    except UnicodeDecodeError as error:
        raise LibertyError(path, None, f"Liberty file is not UTF-8 text (byte {error.start}: {error.reason})") from None
    except OSError as error:
        raise LibertyError(path, None, f"cannot read the Liberty file ({error.strerror or error})") from None
    if not text.strip():
        raise LibertyError(path, None, "Liberty file is empty")

    # sympy and numpy come with liberty-parser and take over a second to import
    from liberty.parser import LibertyParser

    # The parser wraps every fault but one in an exception that carries the 0-based line it had reached.
    try:
        group = LibertyParser().parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        raise LibertyError(path, None if line is None else line + 1, f"garbled Liberty: {fault(error)}") from None
    if group.group_name != "library":
        raise LibertyError(path, None, f"the top group is {group.group_name}, not library")
    return Library(path, group, text)


def fault(error):
    inner = getattr(error, "e", error)
    kind = type(inner).__name__
    if kind == "UnexpectedToken" and inner.actual is None or kind == "UnexpectedEndOfFile":
        return "the file ends inside a group, so it is cut short or a closing brace is missing"
    if kind == "UnexpectedToken":
        expected = str(inner.expected).replace(" | ", " or ")
        return f"expected {expected}, found {inner.actual!r}"
    if "exactly one top group" in str(inner):
        return "more than one top-level group; a Liberty file holds one library"
    return str(inner) or kind


def text_of(value):
    """The text of an attribute value; quoted strings and expressions keep theirs in .value."""
    inner = getattr(value, "value", None)
    return inner if isinstance(inner, str) else str(value)


def name_of(value):
    return text_of(value).strip()


def number_of(value):
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        number = float(text_of(value))
    if not math.isfinite(number):
        raise ValueError(f"{text_of(value)} is not a finite number")
    return number


class CellReader:
    def __init__(self, library, name, line):
        self.library, self.name, self.line = library, name, line

    def fail(self, where, message):
        raise LibertyError(self.library.path, self.line, f"cell {self.name}{where}: {message}")

    def single(self, group, key, where):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(where, f"{key} is given {len(values)} times")
        return values[0] if values else None

    def text(self, group, key, where, default=""):
        value = self.single(group, key, where)
        return default if value is None else text_of(value).strip()

    def number(self, group, key, where, default=None):
        value = self.single(group, key, where)
        if value is None:
            return default
        try:
            return number_of(value)
        except (TypeError, ValueError):
            self.fail(where, f"{key} {text_of(value)!r} is not a number")

    def cell(self, group):
        pins = {}
        for pin_group in group.get_groups("pin"):
            pin = self.pin(pin_group)
            if pin.name in pins:
                self.fail("", f"pin {pin.name} is given twice")
            pins[pin.name] = pin
        leakage = tuple(Leakage(self.number(item, "value", " leakage_power", 0.0), self.text(item, "when", " leakage_power"))
                        for item in group.get_groups("leakage_power"))
        return Cell(self.name, self.number(group, "area", ""), self.number(group, "cell_leakage_power", ""), leakage,
                    pins, self.library.path, self.line)

    def pin(self, group):
        if len(group.args) != 1:
            self.fail("", f"a pin group has {len(group.args)} names")
        name = name_of(group.args[0])
        where = f" pin {name}"
        direction = self.text(group, "direction", where)
        if direction not in ("input", "output", "inout", "internal"):
            self.fail(where, f"direction {direction!r} is not input, output, inout or internal")
        timings = tuple(self.timing(timing, where) for timing in group.get_groups("timing"))
        powers = tuple(self.power(power, where) for power in group.get_groups("internal_power"))
        return Pin(name, direction, self.number(group, "capacitance", where), self.text(group, "function", where),
                   self.text(group, "three_state", where), self.number(group, "max_capacitance", where), timings, powers)

    def timing(self, group, where):
        related = self.text(group, "related_pin", where + " timing")
        if not related:
            self.fail(where, "a timing group has no related_pin")
        where += f" timing from {related}"
        tables = {}
        for name in DELAY_TABLES:
            found = group.get_groups(name)
            if len(found) > 1:
                self.fail(where, f"{name} is given {len(found)} times")
            if found:
                tables[name] = self.table(found[0], f"{where} {name}")
        return Timing(related, self.text(group, "timing_sense", where), self.text(group, "timing_type", where, "combinational"),
                      self.text(group, "when", where), tables)

    def power(self, group, where):
        related = self.text(group, "related_pin", where + " internal_power")
        where += " internal_power" + (f" from {related}" if related else "")
        tables = {}
        for name in POWER_TABLES:
            found = group.get_groups(name)
            if len(found) > 1:
                self.fail(where, f"{name} is given {len(found)} times")
            if found:
                tables[name] = self.table(found[0], f"{where} {name}")
        return Power(related, self.text(group, "when", where), tables)

    def table(self, group, where):
        template = self.library.template(name_of(group.args[0])) if group.args else None
        indices = []
        for key in ("index_1", "index_2"):
            source = group if key in group else template
            indices.append(self.numbers(source.get_attribute(key), where, key) if source is not None and key in source else ())
        index_1, index_2 = indices
        if index_2 and not index_1:
            self.fail(where, "index_2 is given without index_1")
        if "values" not in group:
            self.fail(where, "no values")
        rows = [self.numbers([item], where, "values") for item in self.single(group, "values", where)]

        if index_2:
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                shape = ", ".join(str(len(row)) for row in rows)
                self.fail(where, f"values of {len(rows)} rows ({shape} entries) do not fit {len(index_1)} index_1 "
                                 f"by {len(index_2)} index_2 entries")
            return Table(index_1, index_2, tuple(rows))
        flat = tuple(value for row in rows for value in row)
        if len(flat) != max(len(index_1), 1):
            self.fail(where, f"{len(flat)} values for {len(index_1)} index_1 entries" if index_1
                      else f"{len(flat)} values in a table without an index")
        return Table(index_1, (), tuple((value,) for value in flat))

    def numbers(self, items, where, key):
        if not isinstance(items, list):
            items = [items]
        found = []
        for item in items:
            if isinstance(item, (int, float)) and not isinstance(item, bool):
                parts = [item]
            else:
                parts = [part for part in re.split(r"[,\s]+", text_of(item)) if part]
            for part in parts:
                try:
                    found.append(number_of(part))
                except ValueError:
                    self.fail(where, f"{key} entry {part!r} is not a number")
        return tuple(found)
