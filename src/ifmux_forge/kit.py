import os
from pathlib import Path

from .errors import SourceError

KITS = {"ihp-sg13g2"}


class UnknownCell(SourceError):
    """The kit's LEF has no macro of that name."""


def root(kit="ihp-sg13g2"):
    """The kit's folder under PDK_ROOT; a refusal names PDK_ROOT, or the folder it read."""
    value = os.environ.get("PDK_ROOT")
    if value is None:
        raise SourceError("PDK_ROOT", None, f"not set; it must name the folder that holds the {kit} kit")
    if not value:
        raise SourceError("PDK_ROOT", None, f"empty; it must name the folder that holds the {kit} kit")
    folder = Path(value)
    if not folder.is_dir():
        raise SourceError(folder, None, "PDK_ROOT names this, which is not a folder")
    if kit not in KITS:
        raise SourceError(folder / kit, None, f"{kit} is not a kit this tool serves; it serves {', '.join(sorted(KITS))}")
    base = folder / kit
    if not base.is_dir():
        raise SourceError(base, None, f"no such folder, so the {kit} kit is not installed under PDK_ROOT")
    return base


def drc_decks(kit="ihp-sg13g2"):
    return root(kit) / "libs.tech/klayout/tech/drc/rule_decks"


def stdcell_gds(kit="ihp-sg13g2"):
    return root(kit) / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def stdcell_lef(kit="ihp-sg13g2"):
    return root(kit) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def lef_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except OSError as error:
        raise SourceError(path, None, f"can't read the kit's LEF ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise SourceError(path, None, f"the kit's LEF is not UTF-8 text (byte {error.start}: {error.reason})") from None


def cell_size(name, lef=None):
    """(width, height) in um of a kit cell, from the kit's LEF."""
    path = Path(lef) if lef else stdcell_lef()
    inside = False
    for number, line in enumerate(lef_text(path).splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [name]:
            break
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]), float(words[3].rstrip(";"))
            except ValueError:
                raise SourceError(path, number, f"{name} has a SIZE line that can't be read: {line.strip()}") from None
    raise UnknownCell(path, None, f"no SIZE for a cell {name}")
