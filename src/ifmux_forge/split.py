"""Gate poly of a column, and the two gate contacts of a split column in the channel between the bands."""

import math
from dataclasses import dataclass

from .geometry import Rect, half_up, low_half

# A split column's contacts: (P pad side, N pad side), -1 left, 0 on the gate, +1 right.
LAYOUTS = ((0, 0), (0, -1), (0, 1), (-1, 0), (1, 0), (-1, 1), (1, -1))
SPACES = {"GatPoly": "gat_b", "Metal1": "m1_b", "Cont": "cnt_b"}


@dataclass(frozen=True)
class Piece:
    layer: str
    rect: Rect
    net: str
    role: str
    kind: str = ""

    def moved(self, dx):
        return Piece(self.layer, self.rect.moved(dx, 0), self.net, self.role, self.kind)


def stripe(geometry, low, high):
    left = -low_half(geometry.length, geometry.grid)
    return Rect(left, low, left + geometry.length, high)


def plain(geometry, top, bottom):
    """The poly of a column whose gates are one net, or that has a device in one row only."""
    if top and bottom:
        low = geometry.band("nmos", bottom.finger.width)[0] - geometry.gat_c
        high = geometry.band("pmos", top.finger.width)[1] + geometry.gat_c
        return [Piece("GatPoly", stripe(geometry, low, high), top.finger.gate, "gate", "both")]
    pieces = []
    for kind, placed in (("pmos", top), ("nmos", bottom)):
        if placed:
            low, high = geometry.band(kind, placed.finger.width)
            pieces.append(Piece("GatPoly", stripe(geometry, low - geometry.gat_c, high + geometry.gat_c), placed.finger.gate, "gate", kind))
    return pieces


def contact(geometry, net, x, low, kind):
    """Pad, cut and Metal1 landing of a gate contact whose pad is centred on x with its bottom at low."""
    grid, size = geometry.grid, geometry.cnt_a + 2 * geometry.cnt_d
    left = x - low_half(size, grid)
    pad = Rect(left, low, left + size, low + size)
    cut = pad.grown(-geometry.cnt_d)
    side = max(geometry.m1_c, half_up(geometry.m1_a - geometry.cnt_a, grid))
    landing = cut.grown(geometry.m1_c1, side)
    return [Piece("GatPoly", pad, net, "gate contact", kind), Piece("Cont", cut, net, "gate contact", kind),
            Piece("Metal1", landing, net, "landing", kind)]


def split(geometry, top, bottom, channel, sides, joined=None):
    """One layout of a split column's contacts with the pads at their least offsets, or None where none is legal.

    channel is the (low, high) y of the free room between the tallest neighbouring bands. The half named by
    joined gets no contact, because it is joined beyond its band to a neighbour's gate of the same net.
    """
    grid, size, strap = geometry.grid, geometry.cnt_a + 2 * geometry.cnt_d, geometry.gat_a
    nets = {"pmos": top.finger.gate, "nmos": bottom.finger.gate}
    low = {"nmos": channel[0] + geometry.gat_d, "pmos": channel[1] - geometry.gat_d - size}
    straps = {"nmos": (channel[0] + geometry.gat_d, channel[0] + geometry.gat_d + strap),
              "pmos": (channel[1] - geometry.gat_d - strap, channel[1] - geometry.gat_d)}
    n_band, p_band = geometry.band("nmos", bottom.finger.width), geometry.band("pmos", top.finger.width)
    stripes = {"nmos": stripe(geometry, n_band[0] - geometry.gat_c, max(n_band[1] + geometry.gat_c, straps["nmos"][1])),
               "pmos": stripe(geometry, min(p_band[0] - geometry.gat_c, straps["pmos"][0]), p_band[1] + geometry.gat_c)}
    gate = stripes["nmos"]

    if joined:
        stripes[joined] = plain(geometry, *((top, None) if joined == "pmos" else (None, bottom)))[0].rect

    def build(offsets):
        pieces = []
        for kind, offset in offsets.items():
            if kind == joined:
                pieces.append(Piece("GatPoly", stripes[kind], nets[kind], "joined", kind))
                continue
            pieces.append(Piece("GatPoly", stripes[kind], nets[kind], "gate", kind))
            pad = contact(geometry, nets[kind], offset, low[kind], kind)
            if offset:
                span = pad[0].rect.union(gate)
                pieces.append(Piece("GatPoly", Rect(span.left, straps[kind][0], span.right, straps[kind][1]), nets[kind], "strap", kind))
            pieces += pad
        return pieces

    p_side, n_side = (0, sides[1]) if joined == "pmos" else (sides[0], 0) if joined == "nmos" else sides
    if not (p_side or n_side):
        pieces = build({"pmos": 0, "nmos": 0})
        return pieces if legal(geometry, pieces) else None
    limit = 2 * size + geometry.gat_b + geometry.length
    for offset in range(grid, limit + grid, grid):
        pieces = build({"pmos": p_side * offset, "nmos": n_side * offset})
        if legal(geometry, pieces):
            return pieces
    return None


def legal(geometry, pieces):
    """Whether the pieces of different nets keep their spaces to each other."""
    for index, one in enumerate(pieces):
        for other in pieces[index + 1:]:
            if one.layer == other.layer and one.net != other.net and one.layer in SPACES:
                if one.rect.gap(other.rect) < getattr(geometry, SPACES[one.layer]) or one.rect.overlaps(other.rect):
                    return False
    return True


def layouts(geometry, top, bottom, channel, joined=None):
    """Every legal layout of a split column, narrowest first: [(sides, pieces)]."""
    centred = split(geometry, top, bottom, channel, (0, 0), joined)
    if centred:
        return [((0, 0), centred)]
    found = []
    for sides in LAYOUTS[1:]:
        if joined and sides[0 if joined == "pmos" else 1]:
            continue
        pieces = split(geometry, top, bottom, channel, sides, joined)
        if pieces:
            extent = max(piece.rect.right for piece in pieces) - min(piece.rect.left for piece in pieces)
            found.append((extent, LAYOUTS.index(sides), sides, pieces))
    return [(sides, pieces) for _, _, sides, pieces in sorted(found, key=lambda item: item[:2])]


def clearance(geometry, left, right):
    """Least distance between two columns' centres at which every piece of one keeps its space to the other's."""
    needed = 0
    for one in left:
        for other in right:
            if one.layer != other.layer or one.layer not in SPACES:
                continue
            space = getattr(geometry, SPACES[one.layer])
            dy = max(other.rect.bottom - one.rect.top, one.rect.bottom - other.rect.top)
            if dy >= space:
                continue
            reach = space if dy <= 0 else math.sqrt(space * space - dy * dy)
            needed = max(needed, one.rect.right - other.rect.left + reach)
    return -(-math.ceil(needed) // geometry.grid) * geometry.grid


def bridge(geometry, kind, left, right, bands):
    """GatPoly joining two stripes of one net beyond their band edges, clear of the bands and the row's tie, or None."""
    row = geometry.row
    if kind == "pmos":
        low = max(band[1] for band in bands) + geometry.gat_d
        high = low + geometry.gat_a
        if high > round(row.tie.nwell_y[0] * 1000) - geometry.gat_d:
            return None
    else:
        high = min(band[0] for band in bands) - geometry.gat_d
        low = high - geometry.gat_a
        if low < round(row.tie.substrate_y[1] * 1000) + geometry.gat_d:
            return None
    return Rect(min(left.left, right.left), low, max(left.right, right.right), high)
