"""Cell views made from the characterised Liberty: the Liberty reader, Verilog models and datasheets."""

import os
from pathlib import Path

from .. import catalogue
from ..errors import ForgeError, SourceError
from ..output import partial


def save(path, text):
    """Write a text view whole, through a hidden partial file, so an interrupted run leaves the old view or none."""
    path = Path(path)
    part = partial(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        part.write_text(text, encoding="utf-8")
        os.replace(part, path)
    except OSError as error:
        try:
            part.unlink(missing_ok=True)
        except OSError:
            pass
        raise ForgeError(f"{path}: cannot write the view ({error.strerror or error})") from None
    return path


def catalogue_entry(cell, path="cells/catalogue.toml"):
    """The catalogue entry of a cell given by its name, ifx_fsf1_1, or without the library prefix, fsf1_1."""
    entries = catalogue.load(path)
    for name in (cell, f"ifx_{cell}"):
        if name in entries:
            return entries[name]
    raise SourceError(path, None, f"no cell {cell} or ifx_{cell} in the catalogue")
