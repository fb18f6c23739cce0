import re
from dataclasses import dataclass, field
from pathlib import Path

from . import function
from .errors import ForgeError, SourceError, load_toml
from .netlist import SUPPLIES, nets_named, unread

KEYS = {"source", "output", "function", "three_state", "diffusion", "inner", "neighbour"}
TEXTS = ("source", "output", "function", "three_state", "neighbour")
LISTS = ("diffusion", "inner")
HEADER = re.compile(r"\s*\[\[?\s*([^\[\]]*?)\s*\]\]?\s*(?:#.*)?$")
KEY = re.compile(r"\s*([A-Za-z0-9_-]+)\s*=")


@dataclass(frozen=True)
class Entry:
    name: str
    source: str
    output: str
    function: str
    three_state: str
    diffusion: tuple
    inner: tuple
    neighbour: str
    lines: dict = field(default_factory=dict, compare=False, hash=False, repr=False)

    def line(self, key=""):
        """The catalogue line of a key of this entry, or of its table's header."""
        return self.lines.get(key) or self.lines.get("")


def places(text):
    """The line of every table header and key, as {(table, key): line} with the key "" for the header."""
    found, table = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        header = HEADER.match(line)
        if header:
            table = header.group(1).strip("\"'")
            found.setdefault((table, ""), number)
            continue
        key = KEY.match(line)
        if key:
            found.setdefault((table, key.group(1)), number)
    return found


def load(path="cells/catalogue.toml"):
    path = Path(path)
    data = load_toml(path, "catalogue")
    lines = places(path.read_text(encoding="utf-8"))
    entries = {}
    for name, fields in data.items():
        at = {key: line for (table, key), line in lines.items() if table == name}

        def fail(key, message):
            raise SourceError(path, at.get(key) or at.get(""), f"[{name}] {message}")

        if not isinstance(fields, dict):
            raise SourceError(path, lines.get((None, name)), f"{name} is not a table")
        unknown = set(fields) - KEYS
        missing = {"source", "output", "function", "neighbour"} - set(fields)
        if unknown or missing:
            fail(min(unknown) if unknown else "", "; ".join(filter(None, [
                unknown and f"unknown keys {', '.join(sorted(unknown))}", missing and f"missing keys {', '.join(sorted(missing))}"])))
        for key in TEXTS:
            if key in fields and not isinstance(fields[key], str):
                fail(key, f"{key} must be a string, not {fields[key]!r}")
        for key in LISTS:
            value = fields.get(key, [])
            if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
                fail(key, f"{key} must be a list of strings, not {value!r}")
        for key in ("function", "three_state"):
            if key == "three_state" and not fields.get(key):
                continue
            try:
                function.parse(fields[key])
            except function.FunctionError as error:
                fail(key, f"{key} {fields[key]!r} is no Liberty function: {error}")
        entries[name] = Entry(name, fields["source"], fields["output"], fields["function"], fields.get("three_state", ""),
                              tuple(fields.get("diffusion", ())), tuple(fields.get("inner", ())), fields["neighbour"], at)
    return entries


def check(entry, subckt, path):
    """What the netlist alone tells about an entry; path is the catalogue file, for the message."""
    def fail(key, message):
        raise SourceError(path, entry.line(key), f"[{entry.name}] {message}")

    nets = {node for device in subckt.devices for node in device.nodes}
    diffusion = {node for device in subckt.devices for node in (device.drain, device.source)}
    if entry.output not in subckt.ports:
        fail("output", f"output {entry.output} is not a port of {subckt.name}")
    if entry.output in SUPPLIES or entry.output in entry.diffusion:
        kind = "a supply" if entry.output in SUPPLIES else "a diffusion input"
        fail("output", f"output {entry.output} is {kind}")
    if entry.output not in diffusion:
        gates = ", ".join(device.name for device in subckt.devices if device.gate == entry.output)
        raise SourceError(subckt.path, subckt.line, f"output {entry.output} reaches only gates ({gates}) and no source "
                                                    "or drain; nothing drives it")
    for pin in entry.diffusion:
        if pin not in subckt.ports:
            fail("diffusion", f"diffusion pin {pin} is not a port of {subckt.name}")
        if pin not in diffusion:
            fail("diffusion", f"diffusion pin {pin} reaches no source or drain of {subckt.name}")

    # function and three-state condition read input ports alone
    inputs = set(subckt.ports) - set(SUPPLIES) - {entry.output}
    for key in ("function", "three_state"):
        text = getattr(entry, key)
        if key == "three_state" and not text:
            continue
        try:
            pins = function.parse(text).pins
        except function.FunctionError as error:
            fail(key, f"{key} {text!r} is no Liberty function: {error}")
        for pin in sorted(pins - inputs):
            if pin == entry.output:
                fail(key, f"{key} {text!r} names the output {pin}")
            if pin in SUPPLIES:
                fail(key, f"{key} {text!r} names the supply {pin}, not an input")
            fail(key, f"{key} {text!r} names {pin}, which is no port of {subckt.name}")

    # A stacked node passes here; only the placement shows whether it has a contacted junction.
    for node in entry.inner:
        if node in subckt.ports:
            fail("inner", f"inner node {node} is a port of {subckt.name}")
        if node not in nets:
            fail("inner", f"inner node {node} is not a net of {subckt.name}")
        if node not in diffusion:
            fail("inner", f"inner node {node} reaches no source or drain of {subckt.name}")

    # The reader let a net through that reaches an input port, but an input is driven from outside.
    unseen = unread(subckt.devices, set(SUPPLIES) | inputs, {entry.output})
    if unseen:
        group, device = unseen[0]
        raise SourceError(subckt.path, device.line, f"{nets_named(group)} no gate and not the output {entry.output}; "
                                                    "across its channels it meets only inputs and supplies, so nothing "
                                                    "reads it")


def entry_for(source, path="cells/catalogue.toml"):
    """The catalogue entry whose source is this netlist, matched by file name, or by the whole path where two share a name."""
    named = [entry for entry in load(path).values() if Path(entry.source).name == Path(source).name]
    if len(named) > 1:
        given = Path(source).resolve().parts
        named = [entry for entry in named if given[-len(Path(entry.source).parts):] == Path(entry.source).parts]
        if len(named) != 1:
            raise ForgeError(f"{source}: more than one entry in {path} has a source named {Path(source).name}; "
                             "give the netlist by the path its entry states")
    if not named:
        raise ForgeError(f"{source}: no entry in {path} names it as its source")
    return named[0]
