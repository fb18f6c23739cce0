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
