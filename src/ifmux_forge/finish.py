"""Merge each net's shapes, close notches, add pin shapes and labels."""

import klayout.db as db

from .errors import ForgeError
from .place import Shape
from .route import merged_region, wires

SPACE_RULES = {"GatPoly": "gat_b", "Metal1": "m1_b", "Metal2": "m2_b"}


def finish(subckt, entry, placement, geometry, routes, directions, arrangement):
    from .synthesis import Cell

    pins = {net: route.pin for net, route in routes.items() if route.pin is not None}
    by_layer_net = {}
    for shape in list(placement.shapes) + [shape for route in routes.values() for shape in route.shapes]:
        by_layer_net.setdefault((shape.layer, shape.net), []).append(shape)

    final = []
    for (layer, net), shapes in sorted(by_layer_net.items(), key=lambda item: (item[0][0], item[0][1] or "")):
        if layer in ("Cont", "Via1", "NWell", "pSD", "prBoundary"):
            final.append(Shape(layer, merged_region([shape.rect for shape in shapes], 0), net, "cut" if layer in ("Cont", "Via1") else "frame"))
            continue
        space = getattr(geometry, SPACE_RULES[layer]) if layer in SPACE_RULES and net else 0
        # Closing a gap of an odd number of grid steps can leave a vertex halfway, off the grid.
        region = merged_region([shape.rect for shape in shapes], space).snapped(geometry.grid, geometry.grid)
        final.append(Shape(layer, region, net, "merged"))

    metal2_wires = wires(routes, "Metal2")
    labels = []
    for port in subckt.ports:
        if port == "VDD":
            labels.append((port, placement.width // 2, geometry.height))
        elif port == "VSS":
            labels.append((port, placement.width // 2, 0))
        else:
            labels.append((port, *pins[port].centre))
    for net in entry.inner:
        shapes = routes[net].shapes if net in routes else []
        spot = next((shape.rect.centre for shape in shapes if shape.layer == "Metal1" and shape.role in ("strap", "pad")), None)
        if spot is None:
            raise ForgeError(f"{subckt.path}: inner node {net} of {subckt.name} has no Metal1 to label")
        labels.append((net, *spot))

    cell = Cell(subckt.name, subckt, entry, placement.width, placement.height, final, labels, dict(pins), directions, metal2_wires,
                sorted({stripes for stripes, _ in placement.spaces.values()}), sorted({poly for _, poly in placement.spaces.values()}),
                geometry.site, arrangement)
    cell.antenna = antenna_areas(subckt, placement, geometry)
    cell.short = contacts_short(placement, routes)
    cell.junctions = [(junction.row, junction.net, junction.x, junction.band) for row in placement.junctions.values()
                      for junction in row if junction.kind == "contacted"]
    return cell


def contacts_short(placement, routes):
    """{net: contacts fewer than the junctions' bands hold}, over every contacted junction of the net."""
    cuts = [shape.rect for shape in list(placement.shapes) + [one for route in routes.values() for one in route.shapes]
            if shape.layer == "Cont" and shape.role == "contact"]
    found = {}
    for row in placement.junctions.values():
        for junction in row:
            if junction.kind != "contacted":
                continue
            low, high = junction.band
            drawn = {cut for cut in cuts if cut.centre[0] == junction.x and low <= cut.centre[1] <= high}
            missing = len(junction.sites) - len(drawn)
            if missing > 0:
                found[junction.net] = found.get(junction.net, 0) + missing
    return found


def antenna_areas(subckt, placement, geometry):
    """{port: (gate area, diffusion area)} in um2, from the devices and the drawn diffusion of each contact."""
    found = {}
    for port in subckt.ports:
        gate = sum(device.w * device.l * device.m for device in subckt.devices if device.gate == port)
        diffusion = 0
        for kind, row in placement.junctions.items():
            activ = merged_region([shape.rect for shape in placement.shapes if shape.layer == "Activ" and shape.role in ("device", "diffusion")], 0)
            for junction in row:
                if junction.net != port or junction.kind != "contacted":
                    continue
                edges = sorted(gate.x for gate in placement.gates)
                left = max([x + geometry.length // 2 for x in edges if x < junction.x], default=0)
                right = min([x - geometry.length // 2 for x in edges if x > junction.x], default=placement.width)
                band = geometry.nmos if kind == "nmos" else geometry.pmos
                window = db.Region(db.Box(left, band[0], right, band[1]))
                diffusion += (activ & window).area() / 1e6
        found[port] = (round(gate, 6), round(diffusion, 6))
    return found

