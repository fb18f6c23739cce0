import os
from pathlib import Path

from .errors import ForgeError

KITS = {"ihp-sg13g2"}


def root(kit="ihp-sg13g2"):
    if kit not in KITS:
        raise ForgeError(f"unknown kit {kit!r}; this tool serves {', '.join(sorted(KITS))}")
    if not os.environ.get("PDK_ROOT"):
        raise ForgeError("PDK_ROOT is not set")
    base = Path(os.environ["PDK_ROOT"]) / kit
    if not base.is_dir():
        raise ForgeError(f"kit {kit} is not installed under {base.parent} (set PDK_ROOT)")
    return base


def drc_decks(kit="ihp-sg13g2"):
    return root(kit) / "libs.tech/klayout/tech/drc/rule_decks"


def stdcell_gds(kit="ihp-sg13g2"):
    return root(kit) / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def stdcell_lef(kit="ihp-sg13g2"):
    return root(kit) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def cell_size(name, lef=None):
    """(width, height) in um of a kit cell, from the kit's LEF."""
    path = Path(lef) if lef else stdcell_lef()
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ForgeError(f"{path}: can't read the kit's LEF ({error})") from None
    inside = False
    for line in text.splitlines():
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
                raise ForgeError(f"{path}: {name} has a SIZE line that can't be read: {line.strip()}") from None
    raise ForgeError(f"{path}: no SIZE for a cell {name}")
