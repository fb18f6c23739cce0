"""Router access to signal pins: Via1 landings on the site and row-pitch grid."""

import math

import klayout.db as db

from .errors import ForgeError
from .geometry import Rect, too_close
from .lef import metal


def access_points(region, site_width_nm=480, row_pitch_nm=420, via_nm=190, narrow_nm=10, long_nm=50):
    """Grid points (k * site, j * pitch) where the region holds a Via1 landing of either orientation, sorted."""
    if not isinstance(region, db.Region):
        raise ForgeError(f"access points need a klayout.db.Region in nm, got {type(region).__name__}")
    if site_width_nm <= 0 or row_pitch_nm <= 0:
        raise ForgeError(f"access grid must be positive, got {site_width_nm} x {row_pitch_nm} nm")
    if region.is_empty():
        return []
    box = region.bbox()
    half = via_nm // 2
    landings = ((half + narrow_nm, half + long_nm), (half + long_nm, half + narrow_nm))
    found = []
    for k in range(math.ceil(box.left / site_width_nm), box.right // site_width_nm + 1):
        for j in range(math.ceil(box.bottom / row_pitch_nm), box.top // row_pitch_nm + 1):
            x, y = k * site_width_nm, j * row_pitch_nm
            if any((db.Region(db.Box(x - dx, y - dy, x + dx, y + dy)) - region).is_empty() for dx, dy in landings):
                found.append((x, y))
    return found


# The kit's Mn.b, V1.b, M2.c and M2.c1, for a caller that gives no rule table
CLEARANCES = {"metal2_space_nm": 210, "via_space_nm": 220, "metal2_narrow_nm": 5, "metal2_long_nm": 50}


def sizes_of(cell, rules=None, row_pitch_nm=None):
    """Grid and landing sizes: the rule table's V1.a, V1.c and V1.c1, the cell's site width and the row pitch where given."""
    sizes = {"site_width_nm": getattr(cell, "site_width", getattr(cell, "site", 480)),
             "row_pitch_nm": row_pitch_nm or getattr(cell, "row_pitch", 420)}
    rules = rules or getattr(cell, "rules", None)
    if rules is not None:
        sizes.update(via_nm=rules.nm("V1.a"), narrow_nm=rules.nm("V1.c"), long_nm=rules.nm("V1.c1"))
    return sizes


def clearances_of(rules=None):
    if rules is None:
        return dict(CLEARANCES)
    return {"metal2_space_nm": rules.nm("Mn.b"), "via_space_nm": rules.nm("V1.b"), "metal2_narrow_nm": rules.nm("M2.c"),
            "metal2_long_nm": rules.nm("M2.c1")}


def metal1_of(cell, net):
    return metal(cell, "Metal1", net)


def rects_of(region):
    """A merged region as rectangles; every shape the synthesiser draws is Manhattan."""
    return [Rect(box.left, box.bottom, box.right, box.top)
            for box in (polygon.bbox() for polygon in region.decompose_trapezoids_to_region(1).each())]


def clear_points(cell, port, points, via_nm=190, metal2_space_nm=210, via_space_nm=220, metal2_narrow_nm=5, metal2_long_nm=50):
    """The access points of a pin where a Via1 keeps its space to other nets' Via1 and its Metal2 landing, in
    either orientation, keeps the Metal2 space to other nets' Metal2."""
    others = [shape.net for shape in cell.shapes if shape.net not in (None, port)]
    metal2 = [rect for net in dict.fromkeys(others) for rect in rects_of(metal(cell, "Metal2", net))]
    vias = [rect for net in dict.fromkeys(others) for rect in rects_of(metal(cell, "Via1", net))]
    half = via_nm // 2
    found = []
    for x, y in points:
        cut = Rect(x - half, y - half, x - half + via_nm, y - half + via_nm)
        landings = (cut.grown(metal2_narrow_nm, metal2_long_nm), cut.grown(metal2_long_nm, metal2_narrow_nm))
        if any(too_close(cut, via, via_space_nm) for via in vias):
            continue
        if any(not any(too_close(landing, rect, metal2_space_nm) for rect in metal2) for landing in landings):
            found.append((x, y))
    return found


def check_pins(cell, least=2, rules=None, row_pitch_nm=None):
    """Raise ForgeError naming the first signal pin with fewer than least access points clear of other nets.

    Sizes the caller does not give fall back to the defaults of access_points and to the kit's spaces.
    """
    sizes = sizes_of(cell, rules, row_pitch_nm)
    clearances = clearances_of(rules)
    for port, direction in cell.directions.items():
        if direction == "B":
            continue
        points = access_points(metal1_of(cell, port), **sizes)
        clear = clear_points(cell, port, points, sizes.get("via_nm", 190), **clearances)
        if len(clear) < least:
            blocked = f" ({len(points) - len(clear)} more too near other nets' Metal2 or Via1)" if len(clear) < len(points) else ""
            raise ForgeError(f"{cell.name}: pin {port} has {len(clear)} Via1 access points on the "
                             f"{sizes['site_width_nm']} x {sizes['row_pitch_nm']} nm grid{blocked}, needs {least}")
