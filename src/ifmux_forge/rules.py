import json
import math
import re
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

from . import kit as kits
from .errors import ForgeError, SourceError, load_toml

RUNSET = "ihp-sg13g2.drc"
VALUES = "sg13g2_tech_default.json"
MAXIMAL = "sg13g2_maximal.drc"
KIT_DECKS = "$PDK_ROOT/{kit}/libs.tech/klayout/tech/drc/rule_decks"

CHECKS = ("width", "space", "separation", "enclosure", "extension", "area", "other")
LIMITS = ("min", "max", "exact", "")
UNITS = ("um", "um2", "count")
DECKS = ("main", "maximal", "both")

# rules the layout stages read
LAYOUT_DISTANCES = (
    "Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c1", "M1.e", "M1.e_w", "V1.a", "V1.b", "V1.c", "V1.c1", "Mn.a", "Mn.b", "M2.c", "M2.c1", "pSD.c",
)
LAYOUT_AREAS = ("Act.d", "Gat.e", "M1.d", "M2.d")
# may be zero, as the kit's M1.c is
LAYOUT_ZEROS = ("M1.c",)
# in um or um2; the kit's largest is M1.e_w at 0.3 um, and a row is 3.78 um high
LAYOUT_MAXIMUM = 10
ENTRY_KEYS = ("value", "unit", "check", "limit", "layers", "deck", "file", "line", "description")

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "ContBar", "NWell", "PWell", "nBuLay", "pSD", "nSD", "ThickGateOx",
    "SalBlock", "EXTBlock", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "Metaln",
    "TopMetal1", "TopMetal2", "Via1", "Via2", "Via3", "Via4", "Vian", "TopVia1", "TopVia2",
    "Passiv", "MIM", "EdgeSeal", "TRANS", "RES", "LBE", "dfpad", "DigiBnd", "SRAM",
    "CuPillarPad", "SBumpPad", "Pad",
)
LAYER = re.compile(
    r"(?<![A-Za-z0-9])("
    + "|".join(sorted(LAYER_NAMES, key=len, reverse=True))
    + r")(:(?:block|filler|nofill|slit|pin))?(?![A-Za-z0-9])"
)

INCLUDE = re.compile(r"^\s*#\s*%include\s+(\S+)")
LOOKUP = re.compile(r"""drc_rules\[(['"])(\w+)\1\]""")
ASSIGNED = re.compile(r"^\s*(\w+)\s*=\s*drc_rules\[")
PLAIN_READ = re.compile(r"""^\s*\w+\s*=\s*drc_rules\[(['"])\w+\1\]\.to_([fi])\s*$""")
OUTPUT = re.compile(r"\.output\(")
INTERPOLATION = re.compile(r"#\{([^}]*)\}")
GRID_LITERAL = re.compile(r"^\s*GRID\s*=\s*(\d+(?:\.\d+)?)\.(nm|um)\b")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
SECTION = re.compile(r"^\s*\d+(?:\.\d+)*\.?\s*")
MICRONS = re.compile(r"(?:um|µm|μm)(?!²)")


def rule_name(key):
    """JSON key to rule name: the first underscore becomes a dot (Gat_b -> Gat.b, M1_e_w -> M1.e_w)."""
    return key.replace("_", ".", 1)


def json_key(name):
    return name.replace(".", "_", 1)


@dataclass(frozen=True)
class Entry:
    name: str
    value: float
    unit: str
    check: str
    limit: str
    layers: tuple
    deck: str
    file: str
    line: int
    description: str
    parameter_of: str = ""
    reported_as: str = ""
    maximal_line: int = 0


@dataclass
class Table:
    entries: dict
    grid: float
    kit: str
    source: str
    from_main: int
    from_maximal: int
    in_both: int
    main_without_value: int
    maximal_without_value: int


class Read(NamedTuple):
    line: int
    key: str
    variable: str
    integer: bool
    plain: bool


class Output(NamedTuple):
    line: int
    name: str
    description: str


# reading the rule description

def check_of(text):
    lower = text.lower()
    if "µm²" in text or "μm²" in text:
        return "area"
    if "enclosure" in lower:
        return "enclosure"
    if "extension" in lower:
        return "extension"
    if re.search(r"\bspace (to|from)\b|\bspace between\b.*\band\b|\bto\b.*\bspace\b", lower):
        return "separation"
    if "space" in lower or "notch" in lower:
        return "space"
    if "width" in lower:
        return "width"
    if "overlap" in lower:
        return "enclosure"
    return "other"


def limit_of(text):
    lower = text.lower()
    if lower.startswith("min. and max."):
        return "exact"
    if lower.startswith("max"):
        return "max"
    if lower.startswith("min"):
        return "min"
    return ""


def layers_of(text):
    # Metal#{met_no} in a looped rule reads as the kit's generic Metaln
    text = INTERPOLATION.sub("n", text)
    found = []
    for match in LAYER.finditer(text):
        if match.group(0) not in found:
            found.append(match.group(0))
    return tuple(found)


def unit_of(template, variable=None):
    if variable:
        after = re.search(r"#\{" + re.escape(variable) + r"\}\s*(\S*)", template)
        if after and MICRONS.match(after.group(1)):
            return "um"
    if "µm²" in template or "μm²" in template:
        return "um2"
    if "number of" in template.lower():
        return "count"
    return "um"


def one_line(text):
    return " ".join(text.split())


# reading Ruby source

def blank_comments(text):
    return "\n".join("" if line.lstrip().startswith("#") else line for line in text.split("\n"))


def line_at(text, position):
    return text.count("\n", 0, position) + 1


def skip_space(text, position):
    while position < len(text) and text[position] in " \t\r\n":
        position += 1
    return position


def read_string(text, position):
    """Ruby string literal starting at position, as (raw content, end) or None."""
    if position >= len(text) or text[position] not in "'\"":
        return None
    quote = text[position]
    start = position = position + 1
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == quote:
            return text[start:position], position + 1
        if quote == '"' and text.startswith("#{", position):
            depth = 0
            while position < len(text):
                depth += {"{": 1, "}": -1}.get(text[position], 0)
                if depth == 0 and text[position] == "}":
                    break
                position += 1
            else:
                return None
        position += 1
    return None


def read_arguments(text, position):
    name = read_string(text, skip_space(text, position))
    if not name:
        return None
    position = skip_space(text, name[1])
    if not text.startswith(",", position):
        return None
    description = read_string(text, skip_space(text, position + 1))
    if not description:
        return None
    if not text.startswith(")", skip_space(text, description[1])):
        return None
    return name[0], description[0]


def outputs_in(text, path):
    found = []
    for match in OUTPUT.finditer(text):
        arguments = read_arguments(text, match.end())
        if arguments is None:
            raise SourceError(path, line_at(text, match.start()), "cannot read this output(NAME, DESCRIPTION) call")
        found.append(Output(line_at(text, match.start()), *arguments))
    return found


def squeeze(text):
    return re.sub(r"[^a-z0-9]", "", text.lower())


def names_key(output, key):
    """True when the output's rule name, loop variables taken as wildcards, spells the key."""
    parts = INTERPOLATION.split(output.name)[::2]
    return re.fullmatch(".*".join(squeeze(part) for part in parts), squeeze(key)) is not None


def strip_heading(description, name):
    text = SECTION.sub("", description)
    if text.lower().startswith(name.lower()):
        text = text[len(name):]
    return re.sub(r"^\s*:?\s*", "", text).strip()


# the decks

def load_values(deck_dir):
    path = deck_dir / VALUES
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ForgeError(f"{path}: cannot read the rule values ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SourceError(path, error.lineno, f"not valid JSON: {error.msg}") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise SourceError(path, None, "has no drc_rules object")
    lines = {}
    for number, line in enumerate(text.split("\n"), 1):
        for key in re.findall(r'"(\w+)"\s*:', line):
            lines.setdefault(key, number)
    return values, lines


def json_number(deck_dir, values, lines, key):
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SourceError(deck_dir / VALUES, lines.get(key), f"{key} is {value!r}, not a number")
    return float(value)


def main_scripts(deck_dir):
    """Scripts that the main runset beside deck_dir pulls in through its %include lines."""
    runset = deck_dir.parent / RUNSET
    if not runset.is_file():
        raise ForgeError(f"{runset}: main runset not found beside {deck_dir}")
    base = deck_dir.resolve()
    scripts, pending = {}, [runset]
    while pending:
        path = pending.pop(0)
        for number, line in enumerate(path.read_text(encoding="utf-8").split("\n"), 1):
            match = INCLUDE.match(line)
            if not match:
                continue
            script = (path.parent / match.group(1)).resolve()
            if not script.is_file() or not script.is_relative_to(base):
                raise SourceError(path, number, f"includes {match.group(1)}, which is not a file under {deck_dir}")
            relative = script.relative_to(base).as_posix()
            if relative not in scripts:
                scripts[relative] = script
                pending.append(script)
    if not scripts:
        raise ForgeError(f"{runset}: includes no rule scripts")
    return scripts


def reads_in(text, path, deck_dir, values, value_lines):
    reads, grids = [], []
    for number, line in enumerate(text.split("\n"), 1):
        for start in [match.start() for match in re.finditer(r"drc_rules\[", line)]:
            lookup = LOOKUP.match(line, start)
            if not lookup:
                raise SourceError(path, number, "cannot read this drc_rules lookup")
            key = lookup.group(2)
            if key not in values:
                raise SourceError(path, number, f"reads drc_rules['{key}'], which {VALUES} does not define")
            json_number(deck_dir, values, value_lines, key)
            assigned, plain = ASSIGNED.match(line), PLAIN_READ.match(line)
            reads.append(Read(
                number, key, assigned.group(1) if assigned else "",
                bool(plain and plain.group(2) == "i"), bool(plain),
            ))
        grid = GRID_LITERAL.match(line)
        if grid:
            grids.append((float(grid.group(1)) * (0.001 if grid.group(2) == "nm" else 1.0), number))
    return reads, grids


def read_main(deck_dir, values, value_lines):
    entries, grids, without_value = {}, [], 0

    for relative, path in main_scripts(deck_dir).items():
        text = blank_comments(path.read_text(encoding="utf-8"))
        reads, script_grids = reads_in(text, deck_dir / relative, deck_dir, values, value_lines)
        grids += [(grid, relative, number) for grid, number in script_grids]
        outputs = outputs_in(text, deck_dir / relative)

        def render(template):
            def value(match):
                for read in reads:
                    if read.plain and read.variable == match.group(1):
                        number = values[read.key]
                        return str(int(number)) if read.integer else repr(float(number))
                return match.group(0)
            return INTERPOLATION.sub(value, template)

        # a key spelled by an output name holds that rule's value, and any other key is a parameter of the next output
        primary, owner = {}, {}
        for read in reads:
            spelled = [output for output in outputs if names_key(output, read.key)]
            if spelled:
                primary[read] = next((output for output in spelled if f"#{{{read.variable}}}" in output.description), spelled[0])
            else:
                owner[read] = next((output for output in outputs if output.line >= read.line), None)

        variables = {read.variable for read in reads if read.variable}
        used = set(primary.values()) | set(owner.values())
        without_value += sum(
            1 for output in outputs
            if output not in used and not variables & set(INTERPOLATION.findall(output.description))
        )

        spelled_by = {output: rule_name(read.key) for read, output in primary.items()}
        for read in reads:
            name = rule_name(read.key)
            if name in entries:
                continue
            output = primary.get(read) or owner.get(read)
            description = one_line(strip_heading(render(output.description), output.name)) if output else ""
            fields = dict(check="other", limit="", parameter_of="", reported_as="")
            if read in primary:
                fields.update(check=check_of(description), limit=limit_of(description))
                if output.name != name:
                    fields["reported_as"] = output.name
            elif output:
                fields["parameter_of"] = spelled_by.get(output, output.name)
            unit = unit_of(output.description, read.variable) if output else "um"
            if read.integer and unit == "um":
                unit = "count"
            entries[name] = Entry(
                name=name, value=json_number(deck_dir, values, value_lines, read.key), unit=unit,
                layers=layers_of(description), deck="main", file=relative, line=read.line,
                description=description, **fields,
            )

    return entries, grids, without_value


def read_maximal(deck_dir):
    path = deck_dir / MAXIMAL
    try:
        text = blank_comments(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise ForgeError(f"{path}: cannot read the maximal deck ({error.strerror})") from None

    entries, without_value = {}, 0
    for number, name, description in outputs_in(text, path):
        if "#{" in name:
            raise SourceError(path, number, f"rule name {name!r} is not a literal")
        head, equals, tail = description.rpartition("=")
        token = tail.strip()
        if not equals or len(token.split()) > 1:
            without_value += 1
            continue
        if not NUMBER.match(token):
            raise SourceError(path, number, f"{name}: value {token!r} is not a number")
        value = float(token)
        if name in entries:
            if entries[name].value != value:
                raise SourceError(path, number, f"{name} states {value}, but line {entries[name].line} states {entries[name].value}")
            continue
        head = head.strip()
        entries[name] = Entry(
            name=name, value=value, unit="um2" if "µm²" in head or "μm²" in head else "um",
            check=check_of(head), limit=limit_of(head), layers=layers_of(head),
            deck="maximal", file=MAXIMAL, line=number, description=one_line(description),
        )
    return entries, without_value


def parse(deck_dir, kit="ihp-sg13g2", source=None):
    deck_dir = Path(deck_dir)
    if not deck_dir.is_dir():
        raise ForgeError(f"{deck_dir}: DRC rule deck folder not found")
    values, value_lines = load_values(deck_dir)
    main, grids, main_without_value = read_main(deck_dir, values, value_lines)
    maximal, maximal_without_value = read_maximal(deck_dir)

    # grid
    if "grid" not in values:
        raise SourceError(deck_dir / VALUES, None, "defines no grid")
    grid = json_number(deck_dir, values, value_lines, "grid")
    if "grid" not in main and not grids:
        raise ForgeError(f"{deck_dir}: no main-deck script checks the grid (drc_rules['grid'] or GRID = ...)")
    for stated, relative, number in grids:
        if abs(stated - grid) > 1e-9:
            raise SourceError(deck_dir / relative, number, f"checks a grid of {stated} um, but {VALUES}:{value_lines.get('grid')} "
                                                           f"gives {grid} um")
    main_rules = len(main)
    if "grid" not in main:
        _, relative, number = grids[0]
        main["grid"] = Entry(
            name="grid", value=grid, unit="um", check="other", limit="exact", layers=(), deck="main",
            file=relative, line=number, description=f"Drawing grid of every shape ({VALUES} key grid)",
        )
    else:
        main_rules -= 1

    # both decks
    entries = dict(main)
    folded = {name.lower(): entry for name, entry in main.items()}
    both = 0
    for name, entry in maximal.items():
        other = folded.get(name.lower())
        if other is None:
            entries[name] = entry
            continue
        if other.value != entry.value:
            raise ForgeError(
                f"{name}: the main deck reads {other.value} ({other.file}:{other.line}, key "
                f"{json_key(other.name)} in {VALUES}) but the maximal deck states {entry.value} "
                f"({entry.file}:{entry.line}), in {deck_dir}"
            )
        both += 1
        if other.name != name:
            # Keep both names when only the letter case differs, because the kit's MIM.* outputs read Mim_* keys.
            entries[name] = entry
        else:
            entries[name] = replace(other, deck="both", maximal_line=entry.line)

    return Table(
        entries=dict(sorted(entries.items())), grid=grid, kit=kit, source=source or deck_dir.name,
        from_main=main_rules, from_maximal=len(maximal), in_both=both,
        main_without_value=main_without_value, maximal_without_value=maximal_without_value,
    )


def from_kit(kit="ihp-sg13g2"):
    return parse(kits.drc_decks(kit), kit=kit, source=KIT_DECKS.format(kit=kit))


# TOML

def toml_string(text):
    return json.dumps(text, ensure_ascii=False).replace("\x7f", "\\u007f")


def write(table, path):
    lines = [
        f"# Generated by ifmux-forge rules --from-kit from the {table.kit} KLayout DRC deck. Do not edit.",
        f"# Deck: {table.source}",
        f"# {table.from_main} rules from the main deck, {table.from_maximal} from the maximal deck and the grid. "
        f"Both decks check {table.in_both} of them, with equal values.",
        f"# Left out for stating no value: {table.main_without_value} main-deck checks that read no "
        f"{VALUES} key and {table.maximal_without_value} maximal-deck checks without a number.",
        "",
        f"grid = {table.grid!r}",
    ]
    for name, entry in table.entries.items():
        lines += [
            "",
            f"[rule.{toml_string(name)}]",
            f"value = {entry.value!r}",
            f"unit = {toml_string(entry.unit)}",
            f"check = {toml_string(entry.check)}",
            f"limit = {toml_string(entry.limit)}",
            f"layers = [{', '.join(toml_string(layer) for layer in entry.layers)}]",
            f"deck = {toml_string(entry.deck)}",
            f"file = {toml_string(entry.file)}",
            f"line = {entry.line}",
        ]
        if entry.maximal_line:
            lines.append(f"maximal_line = {entry.maximal_line}")
        if entry.parameter_of:
            lines.append(f"parameter_of = {toml_string(entry.parameter_of)}")
        if entry.reported_as:
            lines.append(f"reported_as = {toml_string(entry.reported_as)}")
        lines.append(f"description = {toml_string(entry.description)}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def check_value(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ForgeError(f"{path}: rule {name} has value {value!r}, which is not a number")
    if not math.isfinite(value):
        raise ForgeError(f"{path}: rule {name} has value {value!r}, which is not finite")
    if value < 0:
        raise ForgeError(f"{path}: rule {name} has value {value!r}, which is negative")


def entry_from_toml(path, name, fields):
    if not isinstance(fields, dict):
        raise ForgeError(f"{path}: rule {name} must be a table, not {fields!r}")
    missing = [key for key in ENTRY_KEYS if key not in fields]
    if missing:
        raise ForgeError(f"{path}: rule {name} has no {', '.join(missing)} key")

    value = fields["value"]
    check_value(path, name, value)

    try:
        entry = Entry(
            name=name, value=float(value), unit=fields["unit"], check=fields["check"],
            limit=fields["limit"], layers=tuple(fields["layers"]), deck=fields["deck"], file=fields["file"],
            line=int(fields["line"]), description=fields["description"],
            parameter_of=fields.get("parameter_of", ""), reported_as=fields.get("reported_as", ""),
            maximal_line=int(fields.get("maximal_line", 0)),
        )
    except (TypeError, ValueError) as error:
        raise ForgeError(f"{path}: rule {name} is malformed: {error}") from None
    if entry.unit not in UNITS or entry.check not in CHECKS or entry.limit not in LIMITS or entry.deck not in DECKS:
        raise ForgeError(f"{path}: rule {name!r} has an unknown unit, check, limit or deck")
    return entry


def read_table(path):
    """Entries and grid of a written rule table, each entry checked on its own."""
    data = load_toml(path, "rule table", " (run ifmux-forge rules --from-kit)")
    rules = data.get("rule")
    if not isinstance(rules, dict) or not isinstance(rules.get("grid"), dict) or not isinstance(data.get("grid"), float):
        raise ForgeError(f"{path}: not a rule table (needs grid and [rule.*] tables)")
    entries = {name: entry_from_toml(path, name, fields) for name, fields in rules.items()}
    return entries, data["grid"]


def check_layout(path, entries):
    # The kit's own table has zero and off-grid values in rules the layout never reads, so only these are held to it.
    grid = entries["grid"].value
    wanted = [("grid", "um")] + [(name, "um") for name in LAYOUT_DISTANCES + LAYOUT_ZEROS] + [(name, "um2") for name in LAYOUT_AREAS]
    for name, unit in wanted:
        entry = entries.get(name)
        if entry is None:
            raise ForgeError(f"{path}: no rule {name}, which the layout reads")
        if entry.unit != unit:
            raise ForgeError(f"{path}: rule {name} is in {entry.unit}, but the layout reads it in {unit}")
        if entry.value == 0 and name not in LAYOUT_ZEROS:
            raise ForgeError(f"{path}: rule {name} has value {entry.value!r}, but the layout needs it positive")

        if name == "grid" and (Fraction(repr(entry.value)) * 1000).denominator != 1:
            raise ForgeError(f"{path}: rule grid has value {entry.value!r}, which is not a whole number of nanometres")
        if entry.value > LAYOUT_MAXIMUM:
            raise ForgeError(f"{path}: rule {name} has value {entry.value!r}, above the {LAYOUT_MAXIMUM} {unit} "
                             "that a rule of a row cell can be")

        # judged on the decimal text, because 0.18 % 0.005 in floats is 0.00499..., not 0
        if unit == "um" and Fraction(repr(entry.value)) % Fraction(repr(grid)):
            raise ForgeError(f"{path}: rule {name} has value {entry.value!r}, which is off the {grid!r} um grid")


class Rules:
    def __init__(self, entries, grid, path):
        self.entries = entries
        self.grid = grid
        self.path = str(path)

    @classmethod
    def load(cls, path="rules/sg13g2.toml"):
        """The rule table at path, refused unless it holds every rule the layout reads, positive and on grid."""
        path = Path(path)
        entries, grid = read_table(path)
        rules = cls(entries, grid, path)
        rules.check()
        return rules

    @classmethod
    def from_kit(cls, kit="ihp-sg13g2"):
        table = from_kit(kit)
        rules = cls(table.entries, table.grid, table.source)
        rules.check()
        return rules

    def check(self):
        """Refuse the table as load refuses its file, so that a table built or changed in Python meets the same rules."""
        if not isinstance(self.entries, dict) or not isinstance(self.entries.get("grid"), Entry):
            raise ForgeError(f"{self.path}: not a rule table (needs entries with a grid rule)")
        for name, entry in self.entries.items():
            if not isinstance(entry, Entry):
                raise ForgeError(f"{self.path}: rule {name} is {entry!r}, not a rule entry")
            check_value(self.path, name, entry.value)
        if self.entries["grid"].value != self.grid:
            raise ForgeError(f"{self.path}: grid = {self.grid!r} disagrees with rule.grid = {self.entries['grid'].value!r}")
        check_layout(self.path, self.entries)

    def __getitem__(self, name):
        try:
            return self.entries[name].value
        except KeyError:
            raise ForgeError(f"{self.path}: no rule named {name!r}") from None

    def __contains__(self, name):
        return name in self.entries

    def nm(self, name):
        value = self[name]
        if self.entries[name].unit != "um":
            raise ForgeError(f"{self.path}: rule {name} is in {self.entries[name].unit}, not a length")
        return round(value * 1000)
