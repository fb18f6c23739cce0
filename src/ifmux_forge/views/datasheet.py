"""Markdown datasheet of one cell from its Liberty at both corners, its LEF and the side figures."""

import itertools
import json
import math
from pathlib import Path

from .. import function
from ..errors import ForgeError, SourceError, plain_file
from . import catalogue_entry, liberty, save
from .verilog import POINT, check_logic

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FIGURES = ("pin_capacitance_pf", "leakage_pw")
DASH = "—"


def write(cell, libraries, lef, figures, path=None, catalogue_file="cells/catalogue.toml", drivers=None, neighbour=None):
    """Write the datasheet of a cell (ifx_fsf1_1 or fsf1_1), doc/datasheets/ifx_fsf1_1.md unless given, and return its path.

    libraries maps each corner of CORNERS to its Liberty file or a Library already read, and figures maps it
    to its JSON side file. drivers, where given, maps it to the side-driver bench's JSON file, and neighbour
    to the comparison's (loads, cell figures, kit figures) at that corner.
    """
    entry = catalogue_entry(cell, catalogue_file)
    for given, what in ((libraries, "Liberty file"), (figures, "side figures")):
        missing = [corner for corner in CORNERS if given.get(corner) is None]
        if missing:
            raise ForgeError(f"{entry.name}: the datasheet needs a {what} for every corner, and "
                             f"{' and '.join(missing)} has none")
    cells = {}
    for corner in CORNERS:
        given = libraries[corner]
        library = given if isinstance(given, liberty.Library) else liberty.read(given)
        if not library.name.endswith(corner):
            raise liberty.LibertyError(library.path, None, f"library {library.name} is not for the corner {corner}")
        cells[corner] = (library, library.cell(entry.name))
    side = {corner: side_figures(figures[corner], entry.name, corner) for corner in CORNERS}
    if drivers is not None:
        missing = [corner for corner in CORNERS if drivers.get(corner) is None]
        if missing:
            raise ForgeError(f"{entry.name}: the datasheet needs side-driver figures for every corner, and "
                             f"{' and '.join(missing)} has none")
        drivers = {corner: side_drivers(drivers[corner], entry.name, corner) for corner in CORNERS}
    size = lef_size(lef, entry.name)
    if neighbour is not None:
        missing = [corner for corner in CORNERS if neighbour.get(corner) is None]
        if missing:
            raise ForgeError(f"{entry.name}: the datasheet needs the kit neighbour's figures for every corner, and "
                             f"{' and '.join(missing)} has none")
    text = Sheet(entry, cells, side, size, Path(lef), drivers, neighbour).text()
    return save(path or Path("doc/datasheets") / f"{entry.name}.md", text)


def lef_size(path, name):
    """(width, height) of a macro as the LEF's SIZE line writes them."""
    path = Path(path)
    plain_file(path, "LEF")
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SourceError(path, None, "LEF not found; make cells writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(path, None, f"cannot read the LEF ({error})") from None

    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:2] == ["END", name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                width, height = float(words[1]), float(words[3].rstrip(";"))
            except ValueError:
                raise SourceError(path, number, f"{name} has a SIZE line that can't be read: {line.strip()}") from None
            return words[1], words[3].rstrip(";"), width * height
    raise SourceError(path, None, f"no SIZE for a macro {name}")


def json_of(path, what, writer, cell, corner):
    """A JSON file of one cell and corner; every way it can't be read, or names another, fails naming it."""
    plain_file(path, what)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SourceError(path, None, f"{what} not found; {writer} writes them") from None
    except json.JSONDecodeError as error:
        raise SourceError(path, error.lineno, f"garbled JSON: {error.msg} at column {error.colno}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(path, None, f"cannot read the {what} ({error})") from None

    if not isinstance(data, dict):
        raise SourceError(path, None, f"the {what} must be one JSON object")
    for key, expected in (("cell", cell), ("corner", corner)):
        if data.get(key) != expected:
            raise SourceError(path, None, f"{key} is {data.get(key)!r}, where the datasheet of {cell} at {corner} needs {expected!r}")
    return data


def side_figures(path, cell, corner):
    """The JSON side file of one corner, checked for the cell, the corner and both figures."""
    path = Path(path)
    data = json_of(path, "side figures", "the characterisation, with the Liberty,", cell, corner)
    for key in FIGURES:
        if key not in data:
            raise SourceError(path, None, f"no {key}, so the datasheet would have a blank section")
        if not isinstance(data[key], dict):
            raise SourceError(path, None, f"{key} must be an object, not {type(data[key]).__name__}")
    for key, value in figures_of(data):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SourceError(path, None, f"{key} is {value!r}, not a number")
    data["path"] = path
    return data


def side_drivers(path, cell, corner):
    """The side-driver bench's JSON file of one corner, checked for the cell, the corner and its arcs."""
    path = Path(path)
    data = json_of(path, "side-driver figures", "python -m ifmux_forge.benches.side --all", cell, corner)
    if not isinstance(data.get("arcs"), list):
        raise SourceError(path, None, "the side-driver figures must be one JSON object with a list of arcs")
    for number, arc in enumerate(data["arcs"]):
        values = [arc.get(key) for key in ("ideal_ps", "real_ps", "penalty_pct")] if isinstance(arc, dict) else [None]
        values += list(arc.get("excursion_mv", {}).values()) if isinstance(arc, dict) else []
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise SourceError(path, None, f"arc {number + 1} has a delay, penalty or excursion that is not a number")
    data["path"] = path
    return data


def figures_of(data):
    for state, value in data["leakage_pw"].items():
        yield f"leakage_pw[{state!r}]", value
    for pin, states in data["pin_capacitance_pf"].items():
        if not isinstance(states, dict):
            yield f"pin_capacitance_pf[{pin!r}]", states
            continue
        for state, value in states.items():
            yield f"pin_capacitance_pf[{pin!r}][{state!r}]", value


def state_of(text, pins, path, key):
    """{pin: level} of a state written as "A=0 B=1"."""
    levels = {}
    for word in text.split():
        pin, equals, level = word.partition("=")
        if not equals or level not in ("0", "1"):
            raise SourceError(path, None, f"{key}: {word!r} in {text!r} is not PIN=0 or PIN=1")
        if pin not in pins or pin in levels:
            raise SourceError(path, None, f"{key}: {text!r} names {pin} {'twice' if pin in levels else 'which is no input here'}")
        levels[pin] = int(level)
    if set(levels) != set(pins):
        raise SourceError(path, None, f"{key}: {text!r} does not set {', '.join(pin for pin in pins if pin not in levels)}")
    return tuple(levels[pin] for pin in pins)


def spelled(pins, levels):
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, levels))


def number(value):
    return f"{value:g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


class Sheet:
    def __init__(self, entry, cells, side, size, lef, drivers=None, neighbour=None):
        self.entry, self.cells, self.side, self.size, self.lef = entry, cells, side, size, lef
        self.drivers, self.neighbour = drivers, neighbour
        first = cells[CORNERS[0]][0]
        for corner in CORNERS[1:]:
            other = cells[corner][0]
            for unit in ("time_unit", "capacitance_unit", "energy_unit"):
                if getattr(other, unit) != getattr(first, unit):
                    raise liberty.LibertyError(other.path, None, f"{unit} is {getattr(other, unit)}, where "
                                                                 f"{first.path} has {getattr(first, unit)}")
        self.time, self.load, self.energy = first.time_unit, first.capacitance_unit, first.energy_unit
        for library, cell in cells.values():
            check_logic(entry, cell, library)
        self.cell = cells[CORNERS[0]][1]
        self.inputs = [pin.name for pin in self.cell.inputs]

    def text(self):
        short = self.entry.name.removeprefix("ifx_")
        lines = [f"Generated by `ifmux-forge views {short}` (`make lib`) from the Liberty of both corners, "
                 f"the LEF and the side figures; do not edit by hand.", "", f"# {self.entry.name}", ""]
        sections = [self.design, self.pins, self.area, self.timing, self.energy_section, self.leakage, self.capacitance]
        if self.drivers is not None or not self.entry.diffusion:
            sections.append(self.side_driver_section)
        if self.neighbour is not None:
            sections.append(self.neighbour_section)
        if self.neighbour is None or (self.drivers is None and self.entry.diffusion):
            sections.append(self.pending)
        for section in sections:
            lines += section() + [""]
        return "\n".join(lines).rstrip("\n") + "\n"

    def design(self):
        entry = self.entry
        text = f"{entry.name} drives {entry.output} = {entry.function}"
        if entry.three_state:
            condition = function.parse(entry.three_state)
            if condition.pins == {entry.three_state.strip()}:
                text += (f" while {entry.three_state} is low, and leaves {entry.output} at high impedance while "
                         f"{entry.three_state} is high")
            else:
                text += f", and leaves {entry.output} at high impedance while {entry.three_state} is true"
        text += f". Its neighbour in the kit is {entry.neighbour}."
        if entry.diffusion:
            pins = " and ".join(entry.diffusion)
            text += (f" Input {pins} reaches a source or drain of the cell, so the load it puts on its driver "
                     f"depends on the other inputs.")
        corners = " and ".join(f"{corner} ({self.cells[corner][0].path.name})" for corner in CORNERS)
        return [text, "", f"Figures are given at the corners {corners}."]

    def pins(self):
        rows, split = [], False
        for pin in self.cell.pins.values():
            if pin.direction in ("output", "inout"):
                role = f"{pin.name} = {self.entry.function}"
                if self.entry.three_state:
                    role += f", high impedance while {self.entry.three_state}"
            elif self.entry.three_state and pin.name in function.parse(self.entry.three_state).pins:
                role = "three-state condition"
            else:
                role = DASH
            loads = []
            for corner in CORNERS:
                other = self.cells[corner][1].pins.get(pin.name)
                if other is None:
                    raise liberty.LibertyError(self.cells[corner][0].path, None, f"cell {self.cell.name} has no pin {pin.name}")
                loads.append(DASH if other.capacitance is None else number(other.capacitance))
            maximum = dict.fromkeys(number(self.cells[corner][1].pin(pin.name).max_capacitance) for corner in CORNERS
                                    if self.cells[corner][1].pin(pin.name).max_capacitance is not None)
            rows.append([pin.name, pin.direction, role, *loads, " / ".join(maximum) or DASH])
            split = split or len(maximum) > 1
        header = ["Pin", "Direction", "Function", *(f"Capacitance {corner} ({self.load})" for corner in CORNERS),
                  f"Maximum load ({self.load})"]
        lines = ["## Pins", "", *table(header, rows)]
        if split:
            lines += ["", f"A maximum load that differs between corners is given for {' and '.join(CORNERS)} in turn."]
        return lines

    def area(self):
        width, height, area = self.size
        for corner in CORNERS:
            library, cell = self.cells[corner]
            if cell.area is None or abs(cell.area - area) > 1e-4:
                raise liberty.LibertyError(library.path, cell.line, f"cell {cell.name} has area {cell.area}, where its "
                                                                    f"LEF {self.lef} gives {width} by {height} um")
        return ["## Area", "", f"The cell is {width} um wide and {height} um high ({self.lef.name}), "
                               f"an area of {number(area)} um2."]

    def point(self, found, corner, what):
        """The entry at the specify point, or at index_1[3] for a one-dimensional table."""
        row, column = POINT
        if not found.index_1:
            return found.at()
        if len(found.index_1) <= row or (found.index_2 and len(found.index_2) <= column):
            raise liberty.LibertyError(self.cells[corner][0].path, self.cells[corner][1].line,
                                       f"cell {self.cell.name}: {what} has no entry at the specify point")
        return found.at(row, column if found.index_2 else 0)

    def axes(self, tables):
        row, column = POINT
        transitions = dict.fromkeys(number(found.index_1[row]) for found in tables if len(found.index_1) > row)
        loads = dict.fromkeys(number(found.index_2[column]) for found in tables if len(found.index_2) > column)
        return " / ".join(transitions) or DASH, " / ".join(loads) or DASH

    def timing(self):
        rows = []
        count = len(self.cell.pin(self.entry.output).timings)
        for corner in CORNERS[1:]:
            library, cell = self.cells[corner]
            if len(cell.pin(self.entry.output).timings) != count:
                raise liberty.LibertyError(library.path, cell.line, f"cell {cell.name} has {len(cell.pin(self.entry.output).timings)} "
                                                                    f"timing groups, where {self.cells[CORNERS[0]][0].path} has {count}")
        for timing in self.cell.pin(self.entry.output).timings:
            for corner in CORNERS:
                library, cell = self.cells[corner]
                matches = [other for other in cell.pin(self.entry.output).timings
                           if (other.related_pin, other.timing_type, other.when) ==
                           (timing.related_pin, timing.timing_type, timing.when)]
                if len(matches) != 1:
                    raise liberty.LibertyError(library.path, cell.line, f"cell {cell.name} has {len(matches)} timing groups "
                                                                        f"from {timing.related_pin} of type {timing.timing_type}"
                                                                        + (f" when {timing.when}" if timing.when else ""))
                found = matches[0]
                arc = f"{found.related_pin} to {self.entry.output}"
                values = [DASH if found.tables.get(name) is None
                          else number(self.point(found.tables[name], corner, f"{arc} {name}"))
                          for name in liberty.DELAY_TABLES]
                rows.append([arc, found.timing_type, found.when or DASH, corner,
                             *self.axes(list(found.tables.values())), *values])
        header = ["Arc", "Timing", "When", "Corner", f"Input transition ({self.time})", f"Load ({self.load})",
                  f"Rise delay ({self.time})", f"Fall delay ({self.time})", f"Rise transition ({self.time})",
                  f"Fall transition ({self.time})"]
        row, column = POINT
        lines = ["## Timing", "",
                 f"Every figure is read at the specify point, the fourth input transition and the fourth load of its "
                 f"table (index_1[{row}] and index_2[{column}]). The Verilog model takes its specify delays from the "
                 f"same entries of the typical Liberty.", "", *table(header, rows)]
        if self.entry.three_state:
            lines += ["", "For three_state_enable the rise and fall delays are Z to 1 and Z to 0, and for "
                          "three_state_disable they are 0 to Z and 1 to Z."]
        return lines

    def energy_section(self):
        rows = []
        for pin in self.cell.pins.values():
            for index, power in enumerate(pin.internal_power):
                if pin.name == self.entry.output:
                    arc = f"{power.related_pin} to {pin.name}" if power.related_pin else pin.name
                else:
                    arc = f"{pin.name}, output unchanged"
                for corner in CORNERS:
                    library, cell = self.cells[corner]
                    powers = cell.pin(pin.name).internal_power
                    if len(powers) != len(pin.internal_power):
                        raise liberty.LibertyError(library.path, cell.line, f"cell {cell.name} pin {pin.name} has "
                                                                            f"{len(powers)} internal_power groups, where "
                                                                            f"{self.cells[CORNERS[0]][0].path} has "
                                                                            f"{len(pin.internal_power)}")
                    found = powers[index]
                    values = [DASH if found.tables.get(name) is None
                              else number(self.point(found.tables[name], corner, f"{arc} {name}"))
                              for name in liberty.POWER_TABLES]
                    rows.append([arc, found.when or DASH, corner, *self.axes(list(found.tables.values())), *values])
        if not rows:
            return ["## Internal energy", "", "The Liberty holds no internal_power group for this cell."]
        header = ["Arc", "When", "Corner", f"Input transition ({self.time})", f"Load ({self.load})",
                  f"Rise energy ({self.energy})", f"Fall energy ({self.energy})"]
        return ["## Internal energy", "",
                "Energy drawn for each transition, at the specify point. Rows with the output unchanged are an input "
                "transition alone, read at the fourth input transition.", "", *table(header, rows)]

    def leakage(self):
        pins = self.inputs
        values = {}
        for corner in CORNERS:
            figures = self.side[corner]
            found = {}
            for text, value in figures["leakage_pw"].items():
                levels = state_of(text, pins, figures["path"], "leakage_pw")
                if levels in found:
                    raise SourceError(figures["path"], None, f"leakage_pw gives {spelled(pins, levels)} twice")
                found[levels] = value
            for levels in itertools.product((0, 1), repeat=len(pins)):
                if levels not in found:
                    raise SourceError(figures["path"], None, f"leakage_pw has no state {spelled(pins, levels)}")
            values[corner] = found

        states = list(itertools.product((0, 1), repeat=len(pins)))
        rows = [[spelled(pins, levels), *(number(values[corner][levels]) for corner in CORNERS)] for levels in states]
        least = {}
        for corner in CORNERS:
            lowest = min(values[corner].values())
            vectors = " and ".join(spelled(pins, levels) for levels in states if values[corner][levels] == lowest)
            least.setdefault(vectors, []).append(f"{number(lowest)} pW at {corner}")
        if len(least) == 1:
            vectors, figures = next(iter(least.items()))
            sentence = f"The least leakage is at {vectors} at both corners ({' and '.join(figures)})."
        else:
            sentence = "The least leakage is at " + " and at ".join(
                f"{vectors} ({', '.join(figures)})" for vectors, figures in least.items()) + "."
        liberty_figures = " and ".join(f"{number(self.cells[corner][1].cell_leakage_power)} pW at {corner}"
                                       for corner in CORNERS if self.cells[corner][1].cell_leakage_power is not None)
        lines = ["## Leakage", "", "Leakage of every input state, from the side figures:", "",
                 *table(["Input state", *(f"{corner} (pW)" for corner in CORNERS)], rows), "",
                 sentence]
        if liberty_figures:
            lines[-1] += f" The Liberty's cell_leakage_power is {liberty_figures}."
        return lines

    def capacitance(self):
        pins = self.inputs
        first = self.side[CORNERS[0]]
        for corner in CORNERS:
            side = self.side[corner]
            for pin in self.entry.diffusion:
                if not side["pin_capacitance_pf"].get(pin):
                    raise SourceError(side["path"], None, f"pin_capacitance_pf has no figures for the diffusion input {pin}")
            for pin in side["pin_capacitance_pf"]:
                if pin not in pins:
                    raise SourceError(side["path"], None, f"pin_capacitance_pf names {pin}, which is no input of {self.cell.name}")
                if pin not in first["pin_capacitance_pf"]:
                    raise SourceError(side["path"], None, f"pin_capacitance_pf gives {pin}, and {first['path']} does not")

        rows = []
        for pin, states in first["pin_capacitance_pf"].items():
            others = [other for other in pins if other != pin]
            for text in states:
                levels = state_of(text, others, first["path"], f"pin_capacitance_pf[{pin!r}]")
                figures = []
                for corner in CORNERS:
                    side = self.side[corner]
                    found = {state_of(key, others, side["path"], f"pin_capacitance_pf[{pin!r}]"): value
                             for key, value in side["pin_capacitance_pf"].get(pin, {}).items()}
                    if levels not in found:
                        raise SourceError(side["path"], None, f"pin_capacitance_pf has no {pin} at {spelled(others, levels)}")
                    figures.append(number(found[levels]))
                rows.append([pin, spelled(others, levels), *figures])

        lines = ["## Input capacitance by side state", ""]
        if self.entry.diffusion:
            lines += [f"A diffusion input ({', '.join(self.entry.diffusion)}) loads its driver through a channel, so its "
                      "capacitance depends on the state of the other inputs. The Liberty gives one capacitance a pin, "
                      "and these are the figures behind it.", ""]
        if not rows:
            return lines + [f"No input of {self.cell.name} reaches a source or drain, so the pin table gives every "
                            "input capacitance."]
        return lines + table(["Pin", "Side state", *(f"{corner} (pF)" for corner in CORNERS)], rows)

    def side_driver_section(self):
        lines = ["## Side drivers", ""]
        if not self.entry.diffusion:
            return lines + [f"No input of {self.cell.name} reaches a source or drain, so the Liberty's delays hold "
                            "whatever drives its inputs."]
        rows = []
        for corner in CORNERS:
            data = self.drivers[corner]
            for arc in data["arcs"]:
                state = " ".join(f"{pin}={level}" for pin, level in arc["side"].items())
                moved = ", ".join(f"{pin} {value:.0f}" for pin, value in arc["excursion_mv"].items())
                rows.append([f"{arc['pin']} {arc['edge']} to {self.entry.output} {arc['output']}", state, corner,
                             f"{arc['ideal_ps']:.1f}", f"{arc['real_ps']:.1f}", f"{arc['penalty_pct']:.1f}", moved])
        first = self.drivers[CORNERS[0]]
        pins = " and ".join(self.entry.diffusion)
        them = "them" if len(self.entry.diffusion) > 1 else "it"
        header = ["Arc", "Side state", "Corner", "Ideal source (ps)", "Inverter (ps)", "Penalty (%)", "Excursion (mV)"]
        return lines + [
            f"The tables are timed with {pins} held by an ideal source, but in a design the gate that drives {them} "
            f"also carries part of the current that switches the cell. Here each diffusion input is driven by an "
            f"{first['driver']} that also drives one {first['driver']}, with a {first['slew_ns'] * 1000:g} ps input "
            f"transition and {self.entry.output} loaded by one {first['load']}. The penalty is the delay with the "
            "inverter over the delay with the ideal source, less 1. The excursion is how far the driven net moves "
            "from its rail while the output switches.", "", *table(header, rows)]

    def neighbour_section(self):
        name = self.entry.neighbour
        rows = []
        for corner in CORNERS:
            loads, mine, other = self.neighbour[corner]
            for cell, found in ((self.entry.name, mine), (name, other)):
                rows.append([cell, corner, f"{found.area:.3f}", *(f"{value * 1000:.1f}" for value in found.delay),
                             f"{found.energy * 1000:.2f}", f"{found.leakage:.1f}"])
            rows.append(["ratio", corner, f"{mine.area / other.area:.2f}",
                         *(f"{ours / theirs:.2f}" for ours, theirs in zip(mine.delay, other.delay)),
                         f"{mine.energy / other.energy:.2f}", f"{mine.leakage / other.leakage:.2f}"])
        loads = self.neighbour[CORNERS[0]][0]
        header = ["Cell", "Corner", "Area (um2)", "Delay 1 (ps)", "Delay 2 (ps)", "Energy 2 (fJ)", "Mean leakage (pW)"]
        return ["## Kit neighbour", "",
                f"{name} was put through the same testbenches as this cell, on the netlist that signoff extracts from "
                f"the kit's layout. Delay 1 is at an input transition of 0.0966 ns and delay 2 at 0.3294 ns, at this "
                f"cell's loads of {loads[0] * 1000:g} and {loads[1] * 1000:g} fF at {CORNERS[0]}, each the slower "
                f"output edge. Energy is a rising plus a falling output at the second point. The comparison "
                f"document gives every figure.", "", *table(header, rows)]

    def pending(self):
        rows = [[f"Kit neighbour {self.entry.neighbour}", "in the comparison document, not in this sheet yet"]]
        text = "The kit neighbour's figures, measured with the same testbenches, are in the comparison document."
        if self.drivers is None and self.entry.diffusion:
            rows.insert(0, ["Side-driver penalty", "not measured yet"])
            text = "The side-driver penalty comes with the side bench, and the kit neighbour's figures are in the comparison document."
        return ["## Figures still to come", "", text, "", *table(["Figure", "Value"], rows)]
