import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import ForgeError

KEYS = {"source", "output", "function", "three_state", "diffusion", "inner", "neighbour"}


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
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ForgeError(f"{path}: catalogue not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ForgeError(f"{path}: garbled catalogue: {error}") from None
    entries = {}
    for name, fields in data.items():
        if not isinstance(fields, dict):
            raise ForgeError(f"{path}: {name} is not a table")
        unknown = set(fields) - KEYS
        missing = {"source", "output", "function", "neighbour"} - set(fields)
        if unknown or missing:
            raise ForgeError(f"{path}: [{name}] " + "; ".join(filter(None, [
                unknown and f"unknown keys {', '.join(sorted(unknown))}", missing and f"missing keys {', '.join(sorted(missing))}"])))
        entries[name] = Entry(name, fields["source"], fields["output"], fields["function"], fields.get("three_state", ""),
                              tuple(fields.get("diffusion", ())), tuple(fields.get("inner", ())), fields["neighbour"])
    return entries


def entry_for(source, path="cells/catalogue.toml"):
    """The catalogue entry whose source is this netlist, matched by file name."""
    entries = load(path)
    for entry in entries.values():
        if Path(entry.source).name == Path(source).name:
            return entry
    raise ForgeError(f"{source}: no entry in {path} names it as its source")
