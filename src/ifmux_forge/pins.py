"""Router access to signal pins: Via1 landings on the site and row-pitch grid."""

import math

import klayout.db as db

from .errors import ForgeError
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


def sizes_of(cell, rules=None, row_pitch_nm=None):
    """Grid and landing sizes: the rule table's V1.a, V1.c and V1.c1, the cell's site width and the row pitch where given."""
    sizes = {"site_width_nm": getattr(cell, "site_width", getattr(cell, "site", 480)),
             "row_pitch_nm": row_pitch_nm or getattr(cell, "row_pitch", 420)}
    rules = rules or getattr(cell, "rules", None)
    if rules is not None:
        sizes.update(via_nm=rules.nm("V1.a"), narrow_nm=rules.nm("V1.c"), long_nm=rules.nm("V1.c1"))
    return sizes


def metal1_of(cell, net):
    return metal(cell, "Metal1", net)


def check_pins(cell, least=2, rules=None, row_pitch_nm=None):
    """Raise ForgeError naming the first signal pin with fewer than least access points.

    Sizes the caller does not give fall back to the defaults of access_points.
    """
    sizes = sizes_of(cell, rules, row_pitch_nm)
    for port, direction in cell.directions.items():
        if direction == "B":
            continue
        points = access_points(metal1_of(cell, port), **sizes)
        if len(points) < least:
            raise ForgeError(f"{cell.name}: pin {port} has {len(points)} Via1 access points on the "
                             f"{sizes['site_width_nm']} x {sizes['row_pitch_nm']} nm grid, needs {least}")
