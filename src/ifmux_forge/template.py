"""Row template: the rail, tie, well and implant geometry every row cell shares, measured from kit cells."""

import math
import re
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from . import kit as kits
from .errors import ForgeError, SourceError, load_toml

CELLS = ("sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_mux2_1", "sg13g2_einvn_2")
SITE = "CoreSite"
GRID = 5
# the largest length a template may state, in um; the kit's row is 3.78 um high
MAXIMUM = 100

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 4),
}

# Row fields mirror the TOML tables in um, ranges as (lo, hi), e.g. row.rail.vss_y.
@dataclass(frozen=True)
class Rail:
    width: float
    vss_y: tuple
    vdd_y: tuple
    x_overhang: float


@dataclass(frozen=True)
class Tie:
    substrate_y: tuple
    nwell_y: tuple
    x_overhang: float
    contact_size: float
    contact_pitch: float
    contact_offset: float
    substrate_contact_y: float
    nwell_contact_y: float


@dataclass(frozen=True)
class NWell:
    y: tuple
    x_overhang: float


@dataclass(frozen=True)
class Psd:
    pmos_y: tuple
    pmos_x_overhang: float
    tie_y: tuple
    tie_x_overhang: float


@dataclass(frozen=True)
class CellBand:
    cell: str
    nmos: tuple
    pmos: tuple


@dataclass(frozen=True)
class Band:
    nmos: tuple
    pmos: tuple
    cells: tuple


@dataclass(frozen=True)
class Row:
    kit: str
    gds: str
    lef: str
    cells: tuple
    site: str
    site_width: float
    height: float
    rail: Rail
    tie: Tie
    nwell: NWell
    psd: Psd
    band: Band


# Measurement

def measure(kit="ihp-sg13g2"):
    gds, lef = kits.stdcell_gds(kit), kits.stdcell_lef(kit)
    site = read_site(lef)
    if not gds.is_file():
        raise ForgeError(f"{gds}: kit standard-cell GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ForgeError(f"{gds}: cannot read GDS: {error}") from None

    # a fault in one of the kit's cells is a fault of the kit's GDS
    try:
        return from_layout(layout, site, kit)
    except SourceError:
        raise
    except ForgeError as error:
        raise SourceError(gds, None, str(error)) from None


def read_site(lef):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise ForgeError(f"{lef}: cannot read kit LEF: {error.strerror}") from None

    block = re.search(rf"^\s*SITE\s+{SITE}\s*$(.*?)^\s*END\s+{SITE}\b", text, re.M | re.S)
    size = block and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1))
    if not size:
        raise ForgeError(f"{lef}: no SITE {SITE} with a SIZE statement")
    width, height = (round(float(value) * 1000) for value in size.groups())
    return SITE, width, height


def from_layout(layout, site, kit="ihp-sg13g2"):
    """Measure the row from an already loaded kit layout; site is (name, width nm, height nm)."""
    root = kits.root(kit).parent
    gds = "$PDK_ROOT/" + kits.stdcell_gds(kit).relative_to(root).as_posix()
    lef = "$PDK_ROOT/" + kits.stdcell_lef(kit).relative_to(root).as_posix()
    site_name, site_width, site_height = site

    features, bands = {}, {}
    for name in CELLS:
        cell = Cell(layout, name)
        features[name] = cell.features()
        bands[name] = cell.bands()

        if features[name]["boundary height"] != site_height:
            raise ForgeError(f"{name}: boundary height {um(features[name]['boundary height'])} "
                             f"differs from {site_name} height {um(site_height)}")
    widths = [features[name].pop("boundary width") for name in CELLS]
    if math.gcd(*widths) % site_width:
        raise ForgeError(f"boundary widths {', '.join(show(width) for width in widths)} "
                         f"are not multiples of the {site_name} width {um(site_width)}")

    common = agree(features)

    return Row(
        kit=kit,
        gds=gds,
        lef=lef,
        cells=CELLS,
        site=site_name,
        site_width=um(site_width),
        height=um(site_height),
        rail=Rail(
            width=same(common, "VSS rail width", "VDD rail width"),
            vss_y=span(common["VSS rail y"]),
            vdd_y=span(common["VDD rail y"]),
            x_overhang=same(common, "VSS rail x overhang", "VDD rail x overhang"),
        ),
        tie=Tie(
            substrate_y=span(common["substrate tie y"]),
            nwell_y=span(common["NWell tie y"]),
            x_overhang=same(common, "substrate tie x overhang", "NWell tie x overhang"),
            contact_size=same(common, "substrate tie contact size", "NWell tie contact size"),
            contact_pitch=same(common, "substrate tie contact pitch", "NWell tie contact pitch"),
            contact_offset=same(common, "substrate tie contact offset", "NWell tie contact offset"),
            substrate_contact_y=um(common["substrate tie contact y"]),
            nwell_contact_y=um(common["NWell tie contact y"]),
        ),
        nwell=NWell(y=span(common["NWell y"]), x_overhang=same(common, "NWell x overhang")),
        psd=Psd(
            pmos_y=span(common["pSD over PMOS y"]),
            pmos_x_overhang=same(common, "pSD over PMOS x overhang"),
            tie_y=span(common["pSD over tie y"]),
            tie_x_overhang=same(common, "pSD over tie x overhang"),
        ),
        band=band(bands),
    )


def agree(features):
    common = {}
    for feature in features[CELLS[0]]:
        values = {name: features[name][feature] for name in CELLS}
        for name, value in values.items():
            check_grid(name, feature, value)

        # We freeze the least x overhang of any cell on either side. A cell that
        # reaches further out still abuts, because the extra width only overlaps
        # the neighbour's own shape on the same y range and merges with it.
        if feature.endswith("x overhang"):
            common[feature] = min(min(value) for value in values.values())
            continue

        tally = Counter(values.values())
        value = max(values.values(), key=lambda candidate: tally[candidate])
        for name, other in values.items():
            if other != value:
                holders = ", ".join(cell for cell, candidate in values.items() if candidate == value)
                raise ForgeError(f"{name} disagrees on {feature}: {show(other)} against {show(value)} in {holders}")
        common[feature] = value
    return common


def same(common, *features):
    """One number for features that must agree."""
    values = {common[feature] for feature in features}
    if len(values) != 1:
        raise ForgeError(f"{' and '.join(features)} differ: {', '.join(show(common[feature]) for feature in features)}")
    return um(values.pop())


def band(bands):
    """Device bands over all cells: lowest bottom to highest top, per device type."""
    nmos = (min(cell[0][0] for cell in bands.values()), max(cell[0][1] for cell in bands.values()))
    pmos = (min(cell[1][0] for cell in bands.values()), max(cell[1][1] for cell in bands.values()))
    for name, (cell_nmos, cell_pmos) in bands.items():
        check_grid(name, "NMOS band", cell_nmos)
        check_grid(name, "PMOS band", cell_pmos)
    cells = tuple(CellBand(name, span(cell_nmos), span(cell_pmos)) for name, (cell_nmos, cell_pmos) in bands.items())
    return Band(nmos=span(nmos), pmos=span(pmos), cells=cells)


def check_grid(name, feature, value):
    for number in value if isinstance(value, tuple) else (value,):
        if number % GRID:
            raise ForgeError(f"{name}: {feature} {show(value)} is off the {um(GRID)} um grid")


def um(nm):
    return nm / 1000


def span(value):
    return tuple(um(number) for number in value)


def show(value):
    if isinstance(value, tuple):
        return "(" + ", ".join(f"{um(number):g}" for number in value) + ")"
    return f"{um(value):g}"


class Cell:
    """One kit cell's layers as merged regions, with coordinates reported in nm."""

    def __init__(self, layout, name):
        self.name = name
        self.scale = layout.dbu * 1000
        cell = layout.cell(name)
        if cell is None:
            raise ForgeError(f"kit GDS has no cell {name}")

        self.regions, self.texts = {}, []
        for layer, (number, datatype) in LAYERS.items():
            found = layout.find_layer(number, datatype)
            if found is None:
                self.regions[layer] = db.Region()
                continue
            self.regions[layer] = db.Region(cell.begin_shapes_rec(found)).merged()
            if layer == "Metal1.text":
                labels = db.Texts(cell.begin_shapes_rec(found))
                self.texts = [(label.string, label.position()) for label in labels.each()]

        self.boundary = self.box("prBoundary", self.regions["prBoundary"])
        if self.boundary.left != 0 or self.boundary.bottom != 0:
            raise ForgeError(f"{name}: prBoundary does not start at the origin")
        self.width, self.height = self.boundary.right, self.boundary.top

    def nm(self, value):
        return round(value * self.scale)

    def fail(self, message):
        raise ForgeError(f"{self.name}: {message}")

    def box(self, what, region):
        polygons = list(region.each())
        if len(polygons) != 1 or not polygons[0].is_box():
            self.fail(f"{what} is not a single rectangle ({len(polygons)} polygons)")
        return polygons[0].bbox()

    def y(self, box):
        return self.nm(box.bottom), self.nm(box.top)

    def overhang(self, box):
        return self.nm(-box.left), self.nm(box.right - self.width)

    def strip(self, bottom, top):
        return db.Region(db.Box(0, bottom, self.width, top))

    def rails(self):
        """Full-width Metal1 runs through y = 0 and y = height."""
        metal = self.regions["Metal1"]
        levels = sorted({point.y for polygon in metal.each() for point in polygon.each_point_hull()})
        runs = []
        for bottom, top in zip(levels, levels[1:]):
            if (self.strip(bottom, top) - metal).is_empty():
                if runs and runs[-1][1] == bottom:
                    runs[-1][1] = top
                else:
                    runs.append([bottom, top])

        found = {}
        for rail, edge in (("VSS", 0), ("VDD", self.height)):
            run = next((run for run in runs if run[0] <= edge <= run[1]), None)
            if run is None:
                self.fail(f"no Metal1 rail spans the width at y = {um(self.nm(edge)):g}")
            extent = (metal & db.Region(db.Box(-self.width, run[0], 2 * self.width, run[1]))).bbox()
            found[rail] = extent

            pins = [polygon.bbox() for polygon in self.regions["Metal1.pin"].each() if polygon.is_box()]
            if extent not in pins:
                self.fail(f"no Metal1 pin covers the {rail} rail exactly")
            labels = [position for text, position in self.texts if text == rail]
            if not any(extent.contains(position) for position in labels):
                self.fail(f"no {rail} label on the {'bottom' if rail == 'VSS' else 'top'} rail")
        return found

    def tie(self, what, rail):
        activ = self.regions["Activ"].interacting(self.strip(rail.bottom, rail.top))
        box = self.box(f"{what} tie Activ", activ)

        contacts = self.regions["Cont"].interacting(activ)
        boxes = [polygon.bbox() for polygon in contacts.each() if polygon.is_box()]
        if not boxes or len(boxes) != contacts.count():
            self.fail(f"{what} tie contacts are missing or not rectangles")
        sizes = {(contact.width(), contact.height()) for contact in boxes}
        if len(sizes) != 1 or len({size for pair in sizes for size in pair}) != 1:
            self.fail(f"{what} tie contacts are not equal squares")
        centres_y = {contact.bottom + contact.top for contact in boxes}
        if len(centres_y) != 1:
            self.fail(f"{what} tie contacts are not on one line")

        doubled = sorted(contact.left + contact.right for contact in boxes)
        steps = {second - first for first, second in zip(doubled, doubled[1:])}
        if len(steps) != 1:
            self.fail(f"{what} tie contacts are not on one pitch")
        if doubled[0] + doubled[-1] != 2 * self.width:
            self.fail(f"{what} tie contacts are not centred on the cell width")

        return {
            f"{what} tie y": self.y(box),
            f"{what} tie x overhang": self.overhang(box),
            f"{what} tie contact size": self.nm(sizes.pop()[0]),
            f"{what} tie contact y": self.half(centres_y.pop()),
            f"{what} tie contact pitch": self.half(steps.pop()),
            f"{what} tie contact offset": self.half(doubled[0]),
        }, activ

    def half(self, doubled):
        value = doubled * self.scale
        if round(value) % 2:
            self.fail(f"contact centre {value / 2000:g} um is off the nm grid")
        return round(value) // 2

    def features(self):
        nwell, psd = self.regions["NWell"], self.regions["pSD"]
        rails = self.rails()
        features = {"boundary width": self.nm(self.width), "boundary height": self.nm(self.height)}
        for rail, extent in rails.items():
            features[f"{rail} rail y"] = self.y(extent)
            features[f"{rail} rail width"] = self.nm(extent.height())
            features[f"{rail} rail x overhang"] = self.overhang(extent)

        substrate, self.substrate = self.tie("substrate", rails["VSS"])
        if not (self.substrate - psd).is_empty() or not (self.substrate & nwell).is_empty():
            self.fail("substrate tie Activ is not under pSD outside the NWell")
        well, self.well = self.tie("NWell", rails["VDD"])
        if not (self.well - nwell).is_empty() or not (self.well & psd).is_empty():
            self.fail("NWell tie Activ is not inside the NWell clear of pSD")
        features.update(substrate)
        features.update(well)

        box = self.box("NWell", nwell)
        features["NWell y"] = self.y(box)
        features["NWell x overhang"] = self.overhang(box)

        for what, region in (("PMOS", psd.not_interacting(self.substrate)), ("tie", psd.interacting(self.substrate))):
            box = self.box(f"pSD over {what}", region)
            features[f"pSD over {what} y"] = self.y(box)
            features[f"pSD over {what} x overhang"] = self.overhang(box)
        return features

    def bands(self):
        """(NMOS, PMOS) device Activ y ranges; call after features()."""
        nwell = self.regions["NWell"]
        devices = self.regions["Activ"].not_interacting(self.substrate).not_interacting(self.well)
        loose = devices.not_interacting(self.regions["GatPoly"])
        if not loose.is_empty():
            self.fail(f"Activ at {loose.bbox()} is neither a tie nor crossed by GatPoly")

        found = []
        for kind, region in (("NMOS", devices - nwell), ("PMOS", devices & nwell)):
            if region.is_empty():
                self.fail(f"no {kind} device Activ")
            found.append(self.y(region.bbox()))
        return tuple(found)


# TOML file

def write(row, path):
    path = Path(path)
    lines = [
        "# Generated by `ifmux-forge template --from-kit`; do not edit by hand.",
        f"# Measured from {', '.join(row.cells)} in {row.gds}.",
        f"# The site comes from {row.lef}. Every boundary width is a multiple of its width.",
        "# Lengths are in um. y is from the cell origin, x overhangs are beyond the boundary 0..W.",
        "",
        f"kit = {text(row.kit)}",
        f"gds = {text(row.gds)}",
        f"lef = {text(row.lef)}",
        f"cells = [{', '.join(text(cell) for cell in row.cells)}]",
        f"site = {text(row.site)}",
        f"site_width = {number(row.site_width)}",
        f"height = {number(row.height)}",
    ]
    for table, fields in (("rail", row.rail), ("tie", row.tie), ("nwell", row.nwell), ("psd", row.psd)):
        lines += ["", f"[{table}]"]
        lines += [f"{key} = {value_text(value)}" for key, value in vars(fields).items()]

    lines += ["", "[band]", f"nmos = {value_text(row.band.nmos)}", f"pmos = {value_text(row.band.pmos)}"]
    lines += ["", "[band.cells]"]
    lines += [f"{cell.cell} = {{ nmos = {value_text(cell.nmos)}, pmos = {value_text(cell.pmos)} }}"
              for cell in row.band.cells]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def text(value):
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def number(value):
    return repr(float(value))


def value_text(value):
    if isinstance(value, tuple):
        return "[" + ", ".join(number(item) for item in value) + "]"
    return number(value)


def load(path):
    path = Path(path)
    data = load_toml(path, "row template", "; run `ifmux-forge template --from-kit`")

    reader = Reader(path)
    top = reader.table(data, "", {"kit", "gds", "lef", "cells", "site", "site_width", "height",
                                  "rail", "tie", "nwell", "psd", "band"})
    rail = reader.fields(top, "rail", Rail)
    tie = reader.fields(top, "tie", Tie)
    nwell = reader.fields(top, "nwell", NWell)
    psd = reader.fields(top, "psd", Psd)

    bands = reader.table(top["band"], "band", {"nmos", "pmos", "cells"})
    cells = []
    for name, value in reader.table(bands["cells"], "band.cells", set(bands["cells"])).items():
        value = reader.table(value, f"band.cells.{name}", {"nmos", "pmos"})
        cells.append(CellBand(name, reader.span(value["nmos"], f"band.cells.{name}.nmos"),
                              reader.span(value["pmos"], f"band.cells.{name}.pmos")))
    band = Band(
        nmos=reader.span(bands["nmos"], "band.nmos"),
        pmos=reader.span(bands["pmos"], "band.pmos"),
        cells=tuple(cells),
    )

    names = top["cells"]
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        reader.fail("cells must be a list of cell names")

    return Row(
        kit=reader.string(top["kit"], "kit"),
        gds=reader.string(top["gds"], "gds"),
        lef=reader.string(top["lef"], "lef"),
        cells=tuple(names),
        site=reader.string(top["site"], "site"),
        site_width=reader.number(top["site_width"], "site_width"),
        height=reader.number(top["height"], "height"),
        rail=rail,
        tie=tie,
        nwell=nwell,
        psd=psd,
        band=band,
    )


SPANS = {"vss_y", "vdd_y", "substrate_y", "nwell_y", "y", "pmos_y", "tie_y"}
POSITIVE = {"height", "site_width", "rail.width", "tie.contact_size", "tie.contact_pitch"}
NOT_NEGATIVE = {"rail.x_overhang", "tie.x_overhang", "nwell.x_overhang", "psd.pmos_x_overhang", "psd.tie_x_overhang",
                "tie.contact_offset"}


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, message):
        raise ForgeError(f"{self.path}: {message}")

    def table(self, value, name, keys):
        where = f"[{name}]" if name else "top level"
        if not isinstance(value, dict):
            self.fail(f"{where} must be a table")
        missing = sorted(keys - set(value))
        extra = sorted(set(value) - keys)
        if missing:
            self.fail(f"{where} has no {', '.join(missing)}")
        if extra:
            self.fail(f"{where} has unexpected {', '.join(extra)}")
        return value

    def fields(self, top, name, kind):
        table = self.table(top[name], name, set(kind.__dataclass_fields__))
        values = {}
        for key, value in table.items():
            where = f"{name}.{key}"
            values[key] = self.span(value, where) if key in SPANS else self.number(value, where)
        return kind(**values)

    def number(self, value, where):
        """A length in um, checked for sign and grid; every number in the template is one."""
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{where} must be a number, not {value!r}")
        if not math.isfinite(value):
            self.fail(f"{where} = {value!r} is not a finite number")
        if where in POSITIVE and value <= 0:
            self.fail(f"{where} = {value!r} must be positive")
        if where in NOT_NEGATIVE and value < 0:
            self.fail(f"{where} = {value!r} must not be negative")
        if value > MAXIMUM:
            self.fail(f"{where} = {value!r} is above {MAXIMUM} um, far beyond any row")
        if Fraction(repr(value)) * 1000 % GRID:
            self.fail(f"{where} = {value!r} is off the {um(GRID)} um grid")
        return float(value)

    def pair(self, value, where):
        if not isinstance(value, list) or len(value) != 2:
            self.fail(f"{where} must be a pair of numbers, not {value!r}")
        return tuple(self.number(item, where) for item in value)

    def span(self, value, where):
        low, high = self.pair(value, where)
        if low >= high:
            self.fail(f"{where} is empty: {low} .. {high}")
        return low, high

    def string(self, value, where):
        if not isinstance(value, str):
            self.fail(f"{where} must be a string, not {value!r}")
        return value
