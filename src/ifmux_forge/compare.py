"""Our cells beside their kit neighbours, both characterised by our own testbenches: python -m ifmux_forge.compare."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from . import catalogue, function, kit
from .errors import ForgeError

COMMAND = "python -m ifmux_forge.compare"
CONFIG = "signoff/ifx.toml"
LIMITS = "signoff/ifx.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Each ifx input and the kit pin in its place in the function. The first pin is the compared arc.
PIN_MAPS = {
    "ifx_einvn_1": {"A": "A", "TE_B": "TE_B"},
    "ifx_fsf1_1": {"A": "A", "B": "B_N"},
    "ifx_fsf2_1": {"A": "B", "B": "A_N"},
    "ifx_gdimux2_1": {"A0": "A0", "A1": "A1", "S": "S"},
    "ifx_ebufn_2": {"A": "A", "TE_B": "TE_B"},
}

# (input transition in ns, load index on the ifx cell's own axis)
POINTS = ((0.0966, 1), (0.3294, 3))
ENERGY_POINT = 1

# one delay of a kit cell checked against the kit's own Liberty, at an index point of that Liberty
CHECK_CELL, CHECK_PIN, CHECK_CORNER = "sg13g2_nor2b_1", "A", "typ_1p20V_25C"
CHECK_SLEW, CHECK_LOAD = 3, 3
CHECK_TOLERANCE = 0.15


@dataclass
class Figures:
    area: float
    delay: list
    transition: list
    energy: float
    capacitance: dict
    leakage: float
    least: tuple


# Reading records

def record(folder, corner, name, hint):
    path = Path(folder) / corner / f"{name}.json"
    if not path.is_file():
        raise ForgeError(f"{path}: no record of {name} at {corner}; {hint}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ForgeError(f"{path}: garbled record ({error.msg} at line {error.lineno})") from None


def arc_table(data, pin, output):
    for table in data.get("tables", []):
        if table["pin"] == pin and table["kind"] == "combinational" and table["output"] == output:
            return table
    raise ForgeError(f"{data['cell']} at {data['corner']}: no {output} table from {pin}")


def slew_index(table, slew, cell):
    for index, value in enumerate(table["slews"]):
        if abs(value - slew) < 1e-9:
            return index
    raise ForgeError(f"{cell}: no input transition of {slew} ns on its axis {table['slews']}")


def interpolate(axis, values, x, what="value"):
    """values over axis read at x, straight between the two axis points around it."""
    if len(axis) != len(values):
        raise ForgeError(f"{what}: {len(values)} values on an axis of {len(axis)}")
    for index in range(len(axis) - 1):
        low, high = axis[index], axis[index + 1]
        if low - 1e-12 <= x <= high + 1e-12:
            left, right = values[index], values[index + 1]
            if left is None or right is None:
                raise ForgeError(f"{what}: no value at {low} or {high}")
            share = (x - low) / (high - low)
            return left + (right - left) * share
    raise ForgeError(f"{what}: {x} lies outside the axis {axis[0]} to {axis[-1]}")


def read_at(data, pin, output, grid, slew, load):
    table = arc_table(data, pin, output)
    row = table[grid][slew_index(table, slew, data["cell"])] if table.get(grid) else None
    if row is None:
        raise ForgeError(f"{data['cell']} at {data['corner']}: no {grid} in the {output} table from {pin}")
    return interpolate(table["loads"], row, load, f"{data['cell']} {grid} from {pin} ({output}) at {slew} ns")


def least_leakage(leakage, cell=""):
    """The input vector of least leakage and its value; a tie goes to the vector first in order."""
    if not leakage:
        raise ForgeError(f"{cell}: no leakage figures")
    return min(sorted(leakage.items()), key=lambda item: item[1])


def ratio(ours, theirs, what="figure"):
    if ours is None or theirs is None:
        raise ForgeError(f"{what}: a figure is missing, so there is no ratio")
    if theirs == 0:
        raise ForgeError(f"{what}: the kit figure is zero, so there is no ratio")
    return ours / theirs


def loads_of(data, pin):
    """Loads of the compared points on a cell's own axis."""
    loads = arc_table(data, pin, "rise")["loads"]
    return [loads[index] for _, index in POINTS]


def figures(data, area, pins, pin, loads):
    def worst(grid, slew, load):
        return max(read_at(data, pin, output, grid, slew, load) for output in ("rise", "fall"))

    slew, load = POINTS[ENERGY_POINT][0], loads[ENERGY_POINT]
    energy = sum(read_at(data, pin, output, "energy", slew, load) for output in ("rise", "fall"))
    capacitance = {}
    for name in pins:
        states = data.get("pin_capacitance_pf", {}).get(name)
        if not states:
            raise ForgeError(f"{data['cell']} at {data['corner']}: no capacitance of pin {name}")
        capacitance[name] = max(states.values())
    leakage = data.get("leakage_pw") or {}
    least = least_leakage(leakage, data["cell"])
    return Figures(area, [worst("delay", slew, load) for (slew, _), load in zip(POINTS, loads)],
                   [worst("transition", slew, load) for (slew, _), load in zip(POINTS, loads)],
                   energy, capacitance, sum(leakage.values()) / len(leakage), least)


def pin_map(cell, neighbour):
    if cell not in PIN_MAPS:
        raise ForgeError(f"{cell}: no pin map to its kit neighbour {neighbour}")
    return PIN_MAPS[cell]


def pair_figures(cell, neighbour, corner, ours, theirs, areas):
    pins = pin_map(cell, neighbour)
    pin = next(iter(pins))
    mine = record(ours, corner, cell, "run make lib first")
    other = record(theirs, corner, neighbour, f"run {COMMAND} first")
    loads = loads_of(mine, pin)
    return (loads, figures(mine, area_of(areas, cell), list(pins), pin, loads),
            figures(other, area_of(areas, neighbour), list(pins.values()), pins[pin], loads))


def area_of(areas, name):
    if name not in areas:
        raise ForgeError(f"{name}: no area")
    return areas[name]


# Writing the document

def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def share(value):
    return f"{value:.2f}"


def rows(cell, neighbour, mine, other):
    def line(name, found, pins):
        return [name, number(found.area),
                *[number(value * 1000) for value in found.delay],
                *[number(value * 1000) for value in found.transition],
                number(found.energy * 1000),
                ", ".join(f"{pin} {number(found.capacitance[pin] * 1000)}" for pin in pins),
                number(found.leakage), f"{found.least[0]}: {number(found.least[1])}"]

    pins = pin_map(cell, neighbour)
    what = f"{cell} against {neighbour}"
    ratios = ["ratio ifx/kit", share(ratio(mine.area, other.area, what + " area"))]
    for name in ("delay", "transition"):
        ratios += [share(ratio(a, b, f"{what} {name}")) for a, b in zip(getattr(mine, name), getattr(other, name))]
    ratios.append(share(ratio(mine.energy, other.energy, what + " energy")))
    ratios.append(", ".join(f"{pin} {share(ratio(mine.capacitance[pin], other.capacitance[kit_pin], what + ' ' + pin))}"
                            for pin, kit_pin in pins.items()))
    ratios.append(share(ratio(mine.leakage, other.leakage, what + " leakage")))
    ratios.append(share(ratio(mine.least[1], other.least[1], what + " least leakage")))
    return [line(cell, mine, list(pins)), line(neighbour, other, list(pins.values())), ratios]


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *body]:
        for index, text in enumerate(row):
            if not str(text).strip():
                raise ForgeError(f"a blank cell in the row {row}")
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return lines


HEADER = ["Cell", "Area (um2)", "Delay 1 (ps)", "Delay 2 (ps)", "Transition 1 (ps)", "Transition 2 (ps)",
          "Energy 2 (fJ)", "Pin capacitance (fF)", "Mean leakage (pW)", "Least leakage (pW)"]
WIDTHS = [14, 7, 7, 7, 9, 9, 7, 14, 8, 14]

OPENING = """\
Every ifx cell is placed here beside the kit cell that ``cells/catalogue.toml`` names as its
neighbour. We run our own characterisation testbenches (``ifmux_forge.characterise``) on the kit
cells too, on the netlists that ``signoff extract`` writes for them, at both corners of
``signoff/ifx.limits.toml``. Both cells of a pair are therefore measured in the same way, with
the same side-state search, thresholds and load axis rule. The kit cells' output pin, function and
three-state condition are taken from the kit's typical Liberty, and their records are kept in
``build/compare``. The ifx figures are the records that ``make lib`` leaves in ``build/char``."""

FIGURES = """\
Delay and output transition are read at two points of each table. Point 1 is an input transition of
0.0966 ns at load index 1 (the least load above the 1 fF floor), and point 2 is 0.3294 ns at load
index 3. The load indices are those of the ifx cell's own axis. The kit neighbour's axis can differ
(the axis of a cell of drive 2 reaches twice as far, and the slow corner can shorten either), so its
table is interpolated straight along the load at the same absolute load as the ifx cell's. Each
delay and transition is the slower of the two output edges, and each is already the largest over the
side states in which the arc moves the output. Energy is the internal energy of a rising plus a
falling output at point 2. Pin capacitance is the largest over edges and side states, as in the
Liberty's ``capacitance``. Leakage is given as the mean over every input state (the Liberty's
``cell_leakage_power``) and as the input vector of least leakage with its value.

The third row of each pair divides the ifx figure by the kit figure. Pin capacitance is divided pin
by pin along the map above, and the least leakage is divided by value, whatever the vectors."""


def pairs_table(pairs):
    body = []
    for cell, neighbour in pairs:
        pins = pin_map(cell, neighbour)
        first = next(iter(pins))
        body.append([cell, neighbour, ", ".join(f"{pin} to {kit_pin}" for pin, kit_pin in pins.items()),
                     f"from {first} (kit {pins[first]})"])
    return list_table(["Cell", "Kit neighbour", "Pins, ifx to kit", "Arc compared"], body, [16, 16, 30, 24])


def run_line(run):
    return (f"The kit cells were characterised by ``{run['command']}`` on commit {run['commit']}, and the ifx "
            "figures are the records of ``make lib`` on the same checkout, which ``make compare`` runs first.")


def check_rows(data, liberty_cell, pin=CHECK_PIN, slew_index_=CHECK_SLEW, load_index=CHECK_LOAD):
    """Our delay of a kit cell beside the kit Liberty's, for each output edge at one index point of that Liberty."""
    timings = [timing for output in liberty_cell.outputs for timing in output.timings
               if timing.related_pin == pin and timing.timing_type == "combinational"]
    if not timings:
        raise ForgeError(f"{liberty_cell.name}: no combinational timing from {pin} in the kit Liberty")
    found = []
    for output in ("rise", "fall"):
        tables = [timing.tables[f"cell_{output}"] for timing in timings if f"cell_{output}" in timing.tables]
        if not tables:
            raise ForgeError(f"{liberty_cell.name}: no cell_{output} from {pin} in the kit Liberty")
        slew, load = tables[0].index_1[slew_index_], tables[0].index_2[load_index]
        theirs = max(table.at(slew_index_, load_index) for table in tables)
        ours = read_at(data, pin, output, "delay", slew, load)
        found.append({"output": output, "slew": slew, "load": load, "ours": ours, "theirs": theirs})
    return found


def check_section(check, run):
    first = check[0]
    paragraph = (
        "The kit's own Liberty comes from a separate characterisation of the same cells, so one of our kit "
        f"figures is held against it. The delay of {CHECK_CELL} from {CHECK_PIN} at {CHECK_CORNER} is read at "
        f"an input transition of {first['slew']:g} ns and a load of {first['load'] * 1000:g} fF, which is an "
        f"index point of the kit's table. Our figure comes from the run named above (``{run['command']}`` on "
        f"commit {run['commit']}). The two must agree within {CHECK_TOLERANCE * 100:.0f} %, which leaves room "
        "for differences in extraction and method. A factor of 2, or a rising edge read as a falling one, "
        "lies well outside. ``tests/test_compare.py`` reads the numbers below.")
    text = ["Check against the kit Liberty", "-----------------------------", "",
            textwrap.fill(paragraph, 100, break_on_hyphens=False), ""]
    body = [[item["output"], number(item["ours"] * 1000), number(item["theirs"] * 1000),
             f"{ratio(item['ours'], item['theirs'], 'check'):.3f}"] for item in check]
    return text + list_table(["Output edge", "Our run (ps)", "Kit Liberty (ps)", "Ratio"], body, [16, 16, 16, 10])


def document(pairs, corners, ours, theirs, areas, run, check):
    """doc/compare.rst as text; every figure must be there, so a missing record fails instead of leaving a blank."""
    lines = [f".. Generated by {COMMAND} from the records in build/char and build/compare. Do not edit.", "",
             "Comparison with the kit cells", "=============================", "", OPENING, "",
             "Pairs", "-----", "", *pairs_table(pairs), "", "Figures", "-------", "", FIGURES, ""]
    for corner in corners:
        body, loads_text = [], []
        for cell, neighbour in pairs:
            loads, mine, other = pair_figures(cell, neighbour, corner, ours, theirs, areas)
            body += rows(cell, neighbour, mine, other)
            loads_text.append(f"{cell} {number(loads[0] * 1000)} and {number(loads[1] * 1000)} fF")
        paragraph = run_line(run) + " The loads at points 1 and 2 are " + ", ".join(loads_text) + "."
        lines += [corner, "-" * len(corner), "", textwrap.fill(paragraph, 100, break_on_hyphens=False), "",
                  *list_table(HEADER, body, WIDTHS), ""]
    lines += check_section(check, run)
    return "\n".join(lines) + "\n"


# Running the kit cells

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise ForgeError(f"git rev-parse --short HEAD failed: {done.stderr.strip()}")
    return done.stdout.strip()


def extract(config, names, log):
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ForgeError("signoff is not on PATH; the kit cells are extracted with signoff extract")
    done = subprocess.run([signoff, "extract", config, *names], capture_output=True, text=True)
    if done.returncode:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise ForgeError(f"signoff extract {config} {' '.join(names)} failed: {' '.join(tail)}")
    print(done.stdout.strip(), file=log, flush=True)


def kit_entries(library, names, extracted):
    found = {}
    for name in names:
        cell = library.cell(name)
        if len(cell.outputs) != 1:
            raise ForgeError(f"{name}: {len(cell.outputs)} outputs in the kit Liberty, where one is compared")
        output = cell.outputs[0]
        found[name] = catalogue.Entry(name, str(Path(extracted) / f"{name}.spice"), output.name, output.function,
                                      output.three_state, (), (), "")
    return found


def same_logic(entry, other):
    """Refuse a pin map under which the kit cell computes something else."""
    pins = pin_map(entry.name, other.name)
    logic = [(entry.function, other.function), (entry.three_state, other.three_state)]
    for ours, theirs in logic:
        if bool(ours) != bool(theirs):
            raise ForgeError(f"{entry.name} and {other.name}: only one is three-state")
        if not ours:
            continue
        mine, their = function.parse(ours), function.parse(theirs)
        if not mine.pins <= set(pins) or not their.pins <= set(pins.values()):
            raise ForgeError(f"{entry.name}: its pin map misses a pin of {ours!r} or of {other.name}'s {theirs!r}")
        for levels in range(2 ** len(pins)):
            state = {pin: bool(levels >> index & 1) for index, pin in enumerate(pins)}
            if mine.evaluate(state) != their.evaluate({pins[pin]: level for pin, level in state.items()}):
                raise ForgeError(f"{entry.name} ({ours}) and {other.name} ({theirs}) differ at "
                                 f"{' '.join(f'{pin}={int(level)}' for pin, level in state.items())}")


def areas_of(cells, neighbours, lef):
    found = {cell: kit.cell_size(cell, Path(lef) / f"{cell}.lef") for cell in cells}
    found.update({name: kit.cell_size(name) for name in neighbours})
    return {name: width * height for name, (width, height) in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="characterise the kit neighbours and write doc/compare.rst")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--catalogue", default="cells/catalogue.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--doc", default="doc/compare.rst")
    parser.add_argument("--document-only", action="store_true",
                        help="write the document from the kit records already in OUT/compare")
    args = parser.parse_args(argv)
    log = sys.stderr
    try:
        from .characterise import run
        from .views import liberty

        out = Path(args.out)
        entries = catalogue.load(args.catalogue)
        cells = run.library_cells(args.config)
        unknown = [cell for cell in cells if cell not in entries]
        if unknown:
            raise ForgeError(f"{args.catalogue}: no entry for {', '.join(unknown)}")
        pairs = [(cell, entries[cell].neighbour) for cell in cells]
        neighbours = [neighbour for _, neighbour in pairs]
        corners = run.corners(args.limits)
        library = liberty.read(kit.root() / KIT_LIBERTY)
        kit_cells = kit_entries(library, neighbours, out / "extracted")
        for cell, neighbour in pairs:
            same_logic(entries[cell], kit_cells[neighbour])
        stamp = out / "compare" / "run.json"

        # kit cells through our testbenches
        if not args.document_only:
            extract(args.config, neighbours, log)
            started = {"command": COMMAND, "commit": commit()}
            runner = run.Runner(out / "compare" / "runs", str(kit.root()), len(os.sched_getaffinity(0)))
            try:
                for corner in corners:
                    records = run.characterise(neighbours, corner, kit_cells, out / "extracted", runner, log)
                    for name, data in records.items():
                        run.write_json(data, out / "compare" / corner.name / f"{name}.json")
            finally:
                runner.close()
            run.write_json(started, stamp)
        if not stamp.is_file():
            raise ForgeError(f"{stamp}: no record of a comparison run; run {COMMAND} without --document-only")
        stamped = json.loads(stamp.read_text())

        # the document
        check = check_rows(record(out / "compare", CHECK_CORNER, CHECK_CELL, f"run {COMMAND} first"),
                           library.cell(CHECK_CELL))
        text = document(pairs, [corner.name for corner in corners], out / "char", out / "compare",
                        areas_of(cells, neighbours, out / "lef"), stamped, check)
        Path(args.doc).write_text(text)
        print(f"wrote {args.doc}")
    except ForgeError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
