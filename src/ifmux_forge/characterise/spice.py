"""ngspice runs: the kit's models for a corner, one thread a run, measures read back by name."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import ForgeError

MEASURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
FAILED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*failed", re.IGNORECASE)
# ngspice prints a measure that could not be taken this way, and goes on
NOT_TAKEN = re.compile(r"measure\s+'?([a-z][a-z0-9_]*)'?\s*failed|Error:\s*measure\s+([a-z][a-z0-9_]*)", re.IGNORECASE)
ERROR = re.compile(r"^\s*(Error|Fatal)\b.*$|doAnalyses:.*$|Transient solution failed.*$|timestep too small.*$",
                   re.IGNORECASE | re.MULTILINE)
# Large decks are bounded by count, so a run that goes on this long has hung.
HUNG = 3600


class SpiceError(ForgeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        return f"ifx_{self.name}"


def kit_models(kit_root):
    return Path(kit_root) / "libs.tech" / "ngspice"


def header(corner, kit_root):
    models = kit_models(kit_root) / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SpiceError(f"{models}: the kit's MOS corner library is missing")
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}",
            ".option method=gear reltol=1e-5 trtol=1 gmin=1e-15"]


def spiceinit(kit_root):
    osdi = kit_models(kit_root) / "osdi" / "psp103.osdi"
    if not osdi.is_file():
        raise SpiceError(f"{osdi}: the kit's PSP model library is missing")
    return f"set num_threads=1\nosdi '{osdi}'\n"


def ngspice():
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH; the characterisation runs every deck in it")
    return found


def run(deck, folder, kit_root, name="deck"):
    """Run one deck in folder and return {measure: value}; any error or measure not taken fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    path = folder / f"{name}.cir"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        done = subprocess.run([ngspice(), "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=HUNG)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {HUNG} s and was stopped") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    return parse(text, path, done.returncode)


def parse(text, path="deck", returncode=0):
    found, failed = {}, []
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.append(match.group(1).lower())
            continue
        match = MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    failed += [one or two for one, two in NOT_TAKEN.findall(text)]
    error = ERROR.search(text)
    if returncode or error:
        reason = error.group(0).strip() if error else f"exit status {returncode}"
        raise SpiceError(f"{path}: ngspice failed: {reason}")
    if failed:
        raise SpiceError(f"{path}: measure {', '.join(sorted(set(failed)))} not taken")
    return found


def measured(values, names, path="deck"):
    """The values of names, all of which the run must have printed."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"{path}: measure {', '.join(missing[:5])} not printed")
    return [values[name.lower()] for name in names]
