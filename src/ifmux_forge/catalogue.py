from dataclasses import dataclass
from pathlib import Path

from .errors import ForgeError, SourceError, load_toml
from .netlist import SUPPLIES, nets_named, unread

KEYS = {"source", "output", "function", "three_state", "diffusion", "inner", "neighbour"}
TEXTS = ("source", "output", "function", "three_state", "neighbour")
LISTS = ("diffusion", "inner")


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


def load(path="cells/catalogue.toml"):
    path = Path(path)
    data = load_toml(path, "catalogue")
    entries = {}
    for name, fields in data.items():
        if not isinstance(fields, dict):
            raise ForgeError(f"{path}: {name} is not a table")
        unknown = set(fields) - KEYS
        missing = {"source", "output", "function", "neighbour"} - set(fields)
        if unknown or missing:
            raise ForgeError(f"{path}: [{name}] " + "; ".join(filter(None, [
                unknown and f"unknown keys {', '.join(sorted(unknown))}", missing and f"missing keys {', '.join(sorted(missing))}"])))
        for key in TEXTS:
            if key in fields and not isinstance(fields[key], str):
                raise ForgeError(f"{path}: [{name}] {key} must be a string, not {fields[key]!r}")
        for key in LISTS:
            value = fields.get(key, [])
            if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
                raise ForgeError(f"{path}: [{name}] {key} must be a list of strings, not {value!r}")
        entries[name] = Entry(name, fields["source"], fields["output"], fields["function"], fields.get("three_state", ""),
                              tuple(fields.get("diffusion", ())), tuple(fields.get("inner", ())), fields["neighbour"])
    return entries


def check(entry, subckt, path):
    """What the netlist alone tells about an entry; path is the catalogue file, for the message."""
    where = f"{path}: [{entry.name}]"
    nets = {node for device in subckt.devices for node in device.nodes}
    diffusion = {node for device in subckt.devices for node in (device.drain, device.source)}
    if entry.output not in subckt.ports:
        raise ForgeError(f"{where} output {entry.output} is not a port of {subckt.name}")
    if entry.output in SUPPLIES or entry.output in entry.diffusion:
        kind = "a supply" if entry.output in SUPPLIES else "a diffusion input"
        raise ForgeError(f"{where} output {entry.output} is {kind}")
    if entry.output not in diffusion:
        gates = ", ".join(device.name for device in subckt.devices if device.gate == entry.output)
        raise SourceError(subckt.path, subckt.line, f"output {entry.output} reaches only gates ({gates}) and no source "
                                                    "or drain; nothing drives it")
    for pin in entry.diffusion:
        if pin not in subckt.ports:
            raise ForgeError(f"{where} diffusion pin {pin} is not a port of {subckt.name}")
        if pin not in diffusion:
            raise ForgeError(f"{where} diffusion pin {pin} reaches no source or drain of {subckt.name}")

    # A stacked node passes here; only the placement shows whether it has a contacted junction.
    for node in entry.inner:
        if node in subckt.ports:
            raise ForgeError(f"{where} inner node {node} is a port of {subckt.name}")
        if node not in nets:
            raise ForgeError(f"{where} inner node {node} is not a net of {subckt.name}")
        if node not in diffusion:
            raise ForgeError(f"{where} inner node {node} reaches no source or drain of {subckt.name}")

    # The reader let a net through that reaches an input port, but an input is driven from outside.
    inputs = set(subckt.ports) - set(SUPPLIES) - {entry.output}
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
