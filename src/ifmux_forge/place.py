"""Gate and contact positions from the arrangement, the rule table and the row template."""

import itertools
from dataclasses import dataclass, field

from .errors import ForgeError
from .geometry import Rect, centred, half_up, low_half, snap, snap_up
from .rules import LAYOUT_AREAS, LAYOUT_DISTANCES, LAYOUT_ZEROS
from .split import bridge, clearance, layouts, plain

COMBINATIONS = 64

SUPPLIES = {"pmos": "VDD", "nmos": "VSS"}


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str = None
    role: str = ""

    # A merged shape holds a klayout Region, which does not pickle; workers send it as polygon text.
    def __getstate__(self):
        rect = self.rect if isinstance(self.rect, Rect) else ("region", [polygon.to_s() for polygon in self.rect.each()])
        return self.layer, rect, self.net, self.role

    def __setstate__(self, state):
        layer, rect, net, role = state
        if isinstance(rect, tuple) and rect and rect[0] == "region":
            import klayout.db as db

            region = db.Region()
            for text in rect[1]:
                region.insert(db.Polygon.from_s(text))
            rect = region
        self.layer, self.rect, self.net, self.role = layer, rect, net, role


@dataclass
class Gate:
    column: int
    x: int
    nets: dict
    stripes: list
    bands: dict = field(default_factory=dict)
    landings: dict = field(default_factory=dict)


@dataclass
class Junction:
    kind: str
    net: str
    x: int
    sites: list
    row: str = ""
    band: tuple = None
    strap: Rect = None


@dataclass
class Placement:
    name: str
    width: int
    height: int
    shapes: list
    gates: list
    junctions: dict
    spaces: dict = field(default_factory=dict)
    spare: int = 0

    def of(self, layer, role=None):
        return [shape for shape in self.shapes if shape.layer == layer and (role is None or shape.role == role)]


def um(value):
    return round(value * 1000)


def attribute(rule):
    """Gat.b -> gat_b; the kit's generic Mn rules serve Metal2 here (Mn.a -> m2_a)."""
    return rule.replace(".", "_").lower().replace("mn_", "m2_")


class Geometry:
    """Rule values in nm, and the row's fixed y ranges.

    Every value derived from a rule is on the grid: half widths, margins and clearances are
    rounded outward, and exact sizes (cuts, gate lengths) keep their size with the odd step above.
    """

    def __init__(self, rules, row, length):
        grid = self.grid = rules.nm("grid")
        self.length = length
        for name in LAYOUT_DISTANCES + LAYOUT_ZEROS:
            setattr(self, attribute(name), rules.nm(name))
        for name in LAYOUT_AREAS:
            setattr(self, attribute(name), round(rules[name] * 1e6))
        self.height = um(row.height)
        self.site = um(row.site_width)
        self.nmos = (um(row.band.nmos[0]), um(row.band.nmos[1]))
        self.pmos = (um(row.band.pmos[0]), um(row.band.pmos[1]))
        self.row = row

        # half widths and the wire pitch
        self.half = {"GatPoly": half_up(self.gat_a, grid), "Metal1": half_up(self.m1_a, grid), "Metal2": half_up(self.m2_a, grid)}
        self.wire_pitch = snap_up(2 * self.half["Metal1"] + self.m1_b, grid)
        self.mesh_step = -(-self.wire_pitch // (4 * grid)) * grid

        # gate and contact columns
        self.gate_to_contact = half_up(length, grid) + self.cnt_f + half_up(self.cnt_a, grid)
        self.contact_reach = half_up(self.cnt_a, grid) + self.cnt_c
        self.pitch_contacted = 2 * self.gate_to_contact
        self.pitch_break = 2 * (self.gate_to_contact + self.contact_reach) + self.act_b
        self.pitch_stacked = self.length + self.gat_b
        self.pitch_stepped = self.length + 2 * self.act_c
        # PMOS diffusion also keeps pSD.c inside the implant, which overhangs the cell by less than that
        self.edge = {"Activ": max(half_up(self.act_b, grid), self.psd_c - um(row.psd.pmos_x_overhang)),
                     "GatPoly": half_up(self.gat_b, grid), "Metal1": half_up(self.m1_b, grid), "Cont": half_up(self.cnt_b, grid),
                     "Metal2": half_up(self.m2_b, grid), "Via1": half_up(self.v1_b, grid)}

    def band(self, kind, width):
        low, high = self.nmos if kind == "nmos" else self.pmos
        return (low, low + width) if kind == "nmos" else (high - width, high)

    def gate(self, x):
        """Left and right edge of a gate centred on x."""
        left = x - low_half(self.length, self.grid)
        return left, left + self.length


def usage(fingers, ports):
    """How many device terminals each net has, ports counted once more."""
    count = {}
    for one in fingers:
        for net in (one.drain, one.gate, one.source):
            count[net] = count.get(net, 0) + 1
    for port in ports:
        count[port] = count.get(port, 0) + 1
    return count


def contact_rows(geometry, low, high):
    """Contact centres in y over an Activ span, as many as fit and centred."""
    grid = geometry.grid
    span = high - low - 2 * geometry.cnt_c
    pitch = geometry.cnt_a + geometry.cnt_b
    count = max(1, (span + geometry.cnt_b) // pitch)
    total = count * geometry.cnt_a + (count - 1) * geometry.cnt_b
    start = low + geometry.cnt_c + (span - total) // (2 * grid) * grid + low_half(geometry.cnt_a, grid)
    return [start + index * pitch for index in range(count)]


def place(name, arrangement, fingers, ports, geometry, slack=None, variant=0, passing=frozenset()):
    """The placement of one arrangement; variant picks among the layouts of its split columns, narrowest first (None past the last)."""
    slack = slack or {}
    uses = usage(fingers, ports)
    column_of, width_of = {}, {}
    for index, pair in enumerate(arrangement.columns):
        for placed in pair:
            if placed:
                column_of[placed.finger.name] = index
                width_of[placed.finger.name] = placed.finger.width

    # junctions between the gates of each row
    links = {}
    for kind, items in arrangement.rows.items():
        links[kind] = walk(items)

    def needed(left, right, between):
        if between["kind"] == "break":
            return geometry.pitch_break
        if between["kind"] == "shared" and uses.get(between["net"], 0) == 2:
            if width_of[left] != width_of[right]:
                return geometry.pitch_stepped
            return geometry.pitch_stacked
        return geometry.pitch_contacted

    count = len(arrangement.columns)
    options = column_options(arrangement, geometry)
    choices = [tuple(0 for _ in options)]
    if 1 < product(len(one) for one in options) <= COMBINATIONS:
        choices = list(itertools.product(*(range(len(one)) for one in options)))

    def positions(choice):
        pieces = [options[column][index][1] for column, index in enumerate(choice)]
        joins = {column: options[column][index][0] for column, index in enumerate(choice) if options[column][index][0]}
        xs = [0] * count
        for column in range(1, count):
            x = xs[column - 1] + geometry.pitch_stacked + slack.get(column, 0)
            for kind, row in links.items():
                for left, right, between in row["pairs"]:
                    if column_of[right] == column:
                        x = max(x, xs[column_of[left]] + needed(left, right, between) + slack.get(column, 0))
            for other in range(max(0, column - 3), column):
                x = max(x, xs[other] + clearance(geometry, pieces[other], pieces[column]) + slack.get(column, 0))
            xs[column] = x
        if any(not bridges(geometry, arrangement, xs, pieces, {column: join}) for column, join in joins.items()):
            return None
        # the end junctions' diffusion and the pieces that stand out past the outer gates
        end = geometry.gate_to_contact + geometry.contact_reach + geometry.edge["Activ"]
        low = min([xs[0] - end] + [x + piece.rect.left - geometry.edge.get(piece.layer, 0) for x, one in zip(xs, pieces) for piece in one])
        high = max([xs[-1] + end] + [x + piece.rect.right + geometry.edge.get(piece.layer, 0) for x, one in zip(xs, pieces) for piece in one])
        return high - low, xs, pieces, joins

    found = sorted(((one[0], index, one) for index, one in enumerate(map(positions, choices)) if one), key=lambda item: item[:2])
    if not found:
        raise ForgeError("no layout of the split columns leaves room for the GatPoly that joins a half beyond its band")
    if variant >= len(found):
        return None
    span, xs, pieces, joins = found[variant][2]

    shapes, junctions, gates = [], {"pmos": [], "nmos": []}, []

    # contact sites and the diffusion around them
    for kind, row in links.items():
        enclosure = geometry.contact_reach
        for entry in row["junctions"]:
            left, right, net = entry["left"], entry["right"], entry["net"]
            if entry["kind"] == "shared" and uses.get(net, 0) == 2:
                junctions[kind].append(Junction("stacked", net, (xs[column_of[left]] + xs[column_of[right]]) // 2, [], kind))
                continue
            if entry["kind"] == "shared":
                x = snap((xs[column_of[left]] + xs[column_of[right]]) // 2, geometry.grid)
                x = min(max(x, xs[column_of[left]] + geometry.gate_to_contact), xs[column_of[right]] - geometry.gate_to_contact)
            elif left is not None:
                x = xs[column_of[left]] + geometry.gate_to_contact
            else:
                x = xs[column_of[right]] - geometry.gate_to_contact
            low, high = geometry.band(kind, min(width_of[one] for one in (left, right) if one is not None))
            shapes.append(Shape("Activ", Rect(x - enclosure, low, x + enclosure, high), None, "diffusion"))
            junction = Junction("contacted", net, x, contact_rows(geometry, low, high), kind, (low, high))
            if net not in passing:
                shapes += contact_column(geometry, junction)
                junction.strap = shapes[-1].rect
            junctions[kind].append(junction)

        # Each finger's own diffusion reaches Act.c past its gate and on to the near side of its contact,
        # so that a wider neighbour's diffusion never runs beside a narrower gate's end cap.
        reach = half_up(geometry.length, geometry.grid) + geometry.act_c
        contacted = {}
        for entry, junction in zip(row["junctions"], junctions[kind]):
            if junction.kind == "contacted":
                if entry["left"]:
                    contacted[(entry["left"], "right")] = junction.x - enclosure
                if entry["right"]:
                    contacted[(entry["right"], "left")] = junction.x + enclosure
        for placed in row["devices"]:
            finger = placed.finger
            x = xs[column_of[finger.name]]
            left_reach = max(reach, x - contacted.get((finger.name, "left"), x))
            right_reach = max(reach, contacted.get((finger.name, "right"), x) - x)
            for entry in row["junctions"]:
                if entry["kind"] != "shared" or uses.get(entry["net"], 0) != 2:
                    continue
                if entry["left"] == finger.name and width_of[entry["right"]] == finger.width:
                    right_reach = max(right_reach, xs[column_of[entry["right"]]] - x)
                if entry["right"] == finger.name and width_of[entry["left"]] == finger.width:
                    left_reach = max(left_reach, x - xs[column_of[entry["left"]]])
            low, high = geometry.band(kind, finger.width)
            shapes.append(Shape("Activ", Rect(x - left_reach, low, x + right_reach, high), None, "device"))

    # gate poly, and the contacts of split columns
    shapes += bridges(geometry, arrangement, xs, pieces, joins)
    for column, (top, bottom) in enumerate(arrangement.columns):
        x = xs[column]
        placed = [piece.moved(x) for piece in pieces[column]]
        made = [Shape(piece.layer, piece.rect, piece.net, piece.role) for piece in placed]
        shapes += made
        stripes = [shape for shape, piece in zip(made, placed) if piece.role == "gate"]
        landings = {piece.kind: piece.rect for piece in placed if piece.role == "landing"}
        nets = {kind: placed.finger.gate for kind, placed in (("pmos", top), ("nmos", bottom)) if placed}
        bands = {kind: geometry.band(kind, placed.finger.width) for kind, placed in (("pmos", top), ("nmos", bottom)) if placed}
        gates.append(Gate(column, x, nets, stripes, bands, landings))

    # GatPoly spaces across each stack, pads included
    spaces = {}
    for kind, row in links.items():
        for entry in row["junctions"]:
            if entry["kind"] != "shared" or uses.get(entry["net"], 0) != 2:
                continue
            left, right = column_of[entry["left"]], column_of[entry["right"]]
            polys = [[piece.moved(xs[column]).rect for piece in pieces[column] if piece.layer == "GatPoly"] for column in (left, right)]
            least = min(one.gap(other) for one in polys[0] for other in polys[1])
            spaces[(kind, entry["net"])] = (xs[right] - xs[left] - geometry.length, round(least))

    placement = frame(name, shapes, gates, junctions, geometry, slack.get("left", 0), slack.get("right", 0))
    placement.spaces = spaces
    return placement


def bridges(geometry, arrangement, xs, pieces, joins):
    """The GatPoly beyond the bands that joins each joined half to its neighbour, with the stripes lengthened to meet it."""
    made = []
    for column, (kind, step) in sorted(joins.items()):
        ends = []
        for one in (column, column + step):
            stripe = next(piece for piece in pieces[one] if piece.layer == "GatPoly" and piece.role in ("gate", "joined")
                          and (piece.kind in (kind, "both")))
            # a half joined to a half that is itself joined would reach no contact
            if one != column and stripe.role == "joined":
                return []
            ends.append(stripe.rect.moved(xs[one], 0))
        bands = [geometry.band(kind, pair[0 if kind == "pmos" else 1].finger.width)
                 for pair in (arrangement.columns[column], arrangement.columns[column + step])]
        rect = bridge(geometry, kind, ends[0], ends[1], bands)
        if rect is None:
            return []
        net = next(piece.net for piece in pieces[column] if piece.role == "joined")
        made.append(Shape("GatPoly", rect, net, "bridge"))
        for end in ends:
            if kind == "pmos" and end.top < rect.bottom:
                made.append(Shape("GatPoly", Rect(end.left, end.top, end.right, rect.bottom), net, "bridge"))
            if kind == "nmos" and end.bottom > rect.top:
                made.append(Shape("GatPoly", Rect(end.left, rect.top, end.right, end.bottom), net, "bridge"))
    return made


def product(counts):
    total = 1
    for count in counts:
        total *= count
    return total


def column_options(arrangement, geometry):
    """The poly of each column: one layout, or for a split column every legal layout of its two contacts."""
    columns = arrangement.columns
    options = []
    for index, (top, bottom) in enumerate(columns):
        if not (top and bottom) or top.finger.gate == bottom.finger.gate:
            options.append([(None, plain(geometry, top, bottom))])
            continue
        near = columns[max(0, index - 1):index + 2]
        low = max(geometry.band("nmos", one.finger.width)[1] for _, one in near if one)
        high = min(geometry.band("pmos", one.finger.width)[0] for one, _ in near if one)
        found = [(None, pieces) for _, pieces in layouts(geometry, top, bottom, (low, high))]
        for kind, placed in (("pmos", top), ("nmos", bottom)):
            for step in (-1, 1):
                if not 0 <= index + step < len(columns):
                    continue
                other = columns[index + step][0 if kind == "pmos" else 1]
                if other and other.finger.gate == placed.finger.gate:
                    found += [((kind, step), pieces) for _, pieces in layouts(geometry, top, bottom, (low, high), kind)]
        if not found:
            raise ForgeError(f"the split column of {top.finger.name} and {bottom.finger.name} has no room for its two gate contacts "
                             f"in the {(high - low) / 1000:g} um channel")
        options.append(found)
    return options


def contact_column(geometry, junction):
    """Every contact of a junction, under one Metal1 strap (last)."""
    cuts = [centred(junction.x, y, geometry.cnt_a, geometry.grid) for y in junction.sites]
    side = max(geometry.m1_c, half_up(geometry.m1_a - geometry.cnt_a, geometry.grid))
    strap = cuts[0].union(cuts[-1]).grown(side, geometry.m1_c1)
    return [Shape("Cont", cut, junction.net, "contact") for cut in cuts] + [Shape("Metal1", strap, junction.net, "strap")]


def walk(items):
    """Pairs of consecutive gates in a row, with what lies between them, and every contact position."""
    pairs, junctions, devices = [], [], []
    previous, pending, broken = None, [], False
    for item in items:
        if item[0] == "gate":
            placed = item[1]
            devices.append(placed)
            if previous is None:
                junctions.append({"kind": "end", "left": None, "right": placed.finger.name, "net": pending[0]})
            elif broken:
                junctions.append({"kind": "end", "left": previous.finger.name, "right": None, "net": pending[0]})
                junctions.append({"kind": "end", "left": None, "right": placed.finger.name, "net": pending[-1]})
                pairs.append((previous.finger.name, placed.finger.name, {"kind": "break"}))
            else:
                junctions.append({"kind": "shared", "left": previous.finger.name, "right": placed.finger.name, "net": pending[0]})
                pairs.append((previous.finger.name, placed.finger.name, {"kind": "shared", "net": pending[0]}))
            previous, pending, broken = placed, [], False
        elif item[0] == "diff":
            pending.append(item[1])
        else:
            broken = True
    if previous is not None:
        junctions.append({"kind": "end", "left": previous.finger.name, "right": None, "net": pending[0]})
    return {"pairs": pairs, "junctions": junctions, "devices": devices}


def frame(name, shapes, gates, junctions, geometry, left=0, right=0):
    """Move the content into a whole number of sites, with any room asked for at its ends, and add the row's shapes."""
    margin = {layer: geometry.edge[layer] for layer in geometry.edge}
    low = min(shape.rect.left - margin.get(shape.layer, 0) for shape in shapes) - left
    high = max(shape.rect.right + margin.get(shape.layer, 0) for shape in shapes) + right
    width = snap_up(high - low, geometry.site)
    shift = snap((width - (high - low)) // 2, geometry.grid) - low
    moved = [Shape(shape.layer, shape.rect.moved(shift, 0), shape.net, shape.role) for shape in shapes]
    for gate in gates:
        gate.x += shift
        gate.stripes = [Shape(one.layer, one.rect.moved(shift, 0), one.net, one.role) for one in gate.stripes]
        gate.landings = {kind: rect.moved(shift, 0) for kind, rect in gate.landings.items()}
    for row in junctions.values():
        for junction in row:
            junction.x += shift
            if junction.strap:
                junction.strap = junction.strap.moved(shift, 0)
    spare = (width - (high - low)) // geometry.grid * geometry.grid
    return Placement(name, width, geometry.height, moved + row_shapes(width, geometry), gates, junctions, spare=spare)


def row_shapes(width, geometry):
    row = geometry.row
    shapes = []
    rail = um(row.rail.x_overhang)
    shapes.append(Shape("Metal1", Rect(-rail, um(row.rail.vss_y[0]), width + rail, um(row.rail.vss_y[1])), "VSS", "rail"))
    shapes.append(Shape("Metal1", Rect(-rail, um(row.rail.vdd_y[0]), width + rail, um(row.rail.vdd_y[1])), "VDD", "rail"))
    tie = um(row.tie.x_overhang)
    shapes.append(Shape("Activ", Rect(-tie, um(row.tie.substrate_y[0]), width + tie, um(row.tie.substrate_y[1])), "VSS", "tie"))
    shapes.append(Shape("Activ", Rect(-tie, um(row.tie.nwell_y[0]), width + tie, um(row.tie.nwell_y[1])), "VDD", "tie"))
    size, pitch, offset = um(row.tie.contact_size), um(row.tie.contact_pitch), um(row.tie.contact_offset)
    x = offset
    while x - low_half(size, geometry.grid) + size <= width:
        for y, net in ((um(row.tie.substrate_contact_y), "VSS"), (um(row.tie.nwell_contact_y), "VDD")):
            shapes.append(Shape("Cont", centred(x, y, size, geometry.grid), net, "tie"))
        x += pitch
    well = um(row.nwell.x_overhang)
    shapes.append(Shape("NWell", Rect(-well, um(row.nwell.y[0]), width + well, um(row.nwell.y[1])), "VDD", "well"))
    implant = um(row.psd.pmos_x_overhang)
    shapes.append(Shape("pSD", Rect(-implant, um(row.psd.pmos_y[0]), width + implant, um(row.psd.pmos_y[1])), None, "implant"))
    implant = um(row.psd.tie_x_overhang)
    shapes.append(Shape("pSD", Rect(-implant, um(row.psd.tie_y[0]), width + implant, um(row.psd.tie_y[1])), None, "implant"))
    shapes.append(Shape("prBoundary", Rect(0, 0, width, geometry.height), None, "boundary"))
    return shapes
