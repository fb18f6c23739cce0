"""make lib and ifmux-forge views: characterise built cells, then write their Liberty, Verilog and datasheets."""

import shutil
import subprocess
import sys
from pathlib import Path

from .characterise import run
from .errors import ForgeError
from .views import catalogue_entry, datasheet, verilog

CONFIG = "signoff/ifx.toml"
LIMITS = "signoff/ifx.limits.toml"
# the specify delays come from this corner's Liberty
VERILOG_CORNER = "typ"


def library_cells(config=CONFIG):
    return run.library_cells(config)


def paths(out, name, corner=None):
    out = Path(out)
    found = {"gds": out / "gds" / f"{name}.gds", "lef": out / "lef" / f"{name}.lef",
             "extracted": out / "extracted" / f"{name}.spice", "verilog": out / "verilog" / f"{name}.v",
             "datasheet": out / "doc" / f"{name}.md", "picture": out / "doc" / f"{name}.png"}
    if corner is not None:
        found["figures"] = out / "char" / corner.name / f"{name}.json"
        found["liberty"] = out / "lib" / f"{corner.library}.lib"
        found["drivers"] = out / "side" / corner.name / f"{name}.json"
    return found


def write_views(names, out="build", limits=LIMITS, log=sys.stderr):
    """Verilog from the typical Liberty and a datasheet wherever both corners are characterised."""
    corners = run.corners(limits)
    typical = [corner for corner in corners if corner.name.startswith(VERILOG_CORNER)]
    written = []
    for name in names:
        at = {corner.name: paths(out, name, corner) for corner in corners}
        source = at[typical[0].name]["liberty"]
        if not source.is_file():
            raise ForgeError(f"{source}: no Liberty of the {VERILOG_CORNER} corner, which the Verilog's specify delays come from")
        written.append(verilog.write(name, source, paths(out, name)["verilog"]))
        if all(files["liberty"].is_file() and files["figures"].is_file() for files in at.values()):
            # the datasheet says the side-driver figures are still to come until the side bench has run
            drivers = {corner: files["drivers"] for corner, files in at.items()}
            if not all(path.is_file() for path in drivers.values()):
                drivers = None
            written.append(datasheet.write(name, {corner: files["liberty"] for corner, files in at.items()},
                                           paths(out, name)["lef"], {corner: files["figures"] for corner, files in at.items()},
                                           paths(out, name)["datasheet"], drivers=drivers,
                                           neighbour=neighbour_figures(name, out, corners)))
        elif log:
            print(f"{name}: no datasheet, because only some corners are characterised", file=log)
        written.append(picture(paths(out, name)["gds"], paths(out, name)["picture"]))
    return written


def picture(gds, png):
    """The layout as a PNG in the kit's layer colours, drawn by KLayout in batch mode."""
    from . import kit

    klayout = shutil.which("klayout")
    if klayout is None:
        raise ForgeError("klayout is not on PATH; the views draw each layout's picture with it")
    if not Path(gds).is_file():
        raise ForgeError(f"{gds}: no layout to draw")
    layers = kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    script = Path(__file__).resolve().parents[2] / "scripts" / "layout_picture.py"
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    Path(png).unlink(missing_ok=True)
    done = subprocess.run([klayout, "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={png}",
                           "-rd", f"lyp={layers}"], capture_output=True, text=True)
    if done.returncode or not Path(png).is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-2:]
        raise ForgeError(f"{png}: klayout drew no picture of {gds} ({' '.join(tail) or f'exit status {done.returncode}'})")
    return Path(png)


def neighbour_figures(name, out, corners):
    """{corner: (loads, cell figures, kit figures)} where make compare has left the kit neighbour's records, else None."""
    from . import compare

    neighbour = catalogue_entry(name).neighbour
    records = [Path(out) / "compare" / corner.name / f"{neighbour}.json" for corner in corners]
    if not all(path.is_file() for path in records):
        return None
    areas = compare.areas_of([name], [neighbour], Path(out) / "lef")
    return {corner.name: compare.pair_figures(name, neighbour, corner.name, Path(out) / "char", Path(out) / "compare", areas)
            for corner in corners}


def make_lib(chosen=None, cells=None, out="build", config=CONFIG, limits=LIMITS, workers=None, log=sys.stderr):
    names = cells or library_cells(config)
    written = run.main(names, chosen, out=out, extracted=Path(out) / "extracted", limits=limits, workers=workers, log=log)
    return written + write_views(names, out, limits, log)


def make_views(cell, out="build", config=CONFIG, limits=LIMITS, workers=None, log=sys.stderr):
    """Every view of one cell, extracting and characterising it where its netlist or Liberty is missing or older."""
    name = catalogue_entry(cell).name
    files = paths(out, name)
    for kind in ("gds", "lef"):
        if not files[kind].is_file():
            raise ForgeError(f"{files[kind]}: no layout of {name}; run ifmux-forge synth on its netlist first")
    if not files["extracted"].is_file() or files["extracted"].stat().st_mtime < files["gds"].stat().st_mtime:
        extract(name, config, log)

    stale = []
    for corner in run.corners(limits):
        figures = paths(out, name, corner)["figures"]
        if not figures.is_file() or figures.stat().st_mtime < files["extracted"].stat().st_mtime:
            stale.append(corner.name.split("_")[0])
    if stale:
        run.main([name], stale, out=out, extracted=Path(out) / "extracted", limits=limits, workers=workers, log=log)
    written = [files["lef"]] + [paths(out, name, corner)["liberty"] for corner in run.corners(limits)]
    return written + write_views([name], out, limits, log)


def extract(name, config, log):
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ForgeError("signoff is not on PATH; ifmux-forge views extracts the cell with signoff extract")
    done = subprocess.run([signoff, "extract", config, name], capture_output=True, text=True)
    if done.returncode:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ForgeError(f"signoff extract {config} {name} failed: {' '.join(tail)}")
    if log:
        print(f"{name}: extracted", file=log)
