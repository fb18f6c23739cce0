"""The synthesis stages: read, fold, order, place, route with pins, finish."""

import multiprocessing
import os
import signal
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, netlist, output, template
from .errors import ForgeError
from .fold import fold
from .geometry import Rect, half_up, snap
from .order import arrange
from .pins import check_pins
from .place import Geometry, place
from .route import METAL1, METAL2, POLY, RouteError, Router, rules_from
from .rules import Rules

SUPPLY_PORTS = ("VDD", "VSS")
PASSES = 12
EXTRA_SITES = 3
# Pins are reached on the block's tracks: the kit's tech LEF gives Metal1 a 0.42 um pitch,
# and Metal2 runs on the 0.48 um site pitch.
TRACK_Y = 420


@dataclass
class Cell:
    name: str
    subckt: object
    entry: object
    width: int
    height: int
    shapes: list
    labels: list
    pins: dict
    directions: dict
    metal2: int
    gate_spaces: list
    site: int
    arrangement: object = None
    antenna: dict = field(default_factory=dict)

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def write_gds(self, path):
        from .draw import write_gds

        write_gds(self, Path(path))

    def write_lef(self, path):
        from .lef import write_lef

        write_lef(self, Path(path))

    def write_cdl(self, path):
        netlist.write_cdl(self.subckt, Path(path), self.directions)

    def figures(self):
        return {"cell": self.name, "width_sites": self.width // self.site, "width_um": self.width / 1000, "area_um2": self.area_um2,
                "metal2_segments": self.metal2, "stack_gate_spaces_nm": sorted(set(self.gate_spaces))}


def directions_of(subckt, entry):
    found = {}
    for port in subckt.ports:
        if port in SUPPLY_PORTS:
            found[port] = "B"
        elif port == entry.output:
            found[port] = "O"
        else:
            found[port] = "I"
    if entry.output not in subckt.ports:
        raise ForgeError(f"{subckt.path}: the catalogue's output {entry.output} is no port of {subckt.name}")
    return found


def grid_of(placement, geometry):
    """Routing grid: every gate and contact column, midpoints, the pin grid, and a regular mesh."""
    width, height = placement.width, placement.height
    step = geometry.mesh_step
    special = sorted({gate.x for gate in placement.gates} | {junction.x for row in placement.junctions.values() for junction in row})
    xs = set(special) | {snap((a + b) // 2, geometry.grid) for a, b in zip(special, special[1:])}
    xs |= {index * geometry.site for index in range(1, width // geometry.site)}
    xs |= set(range(step, width, step))
    # Mesh rows nearer a rail than 0.3 um could serve only the rail's own net, which reaches it on y = 0 or y = height.
    ys = set(range(300, height - 300, step)) | {index * TRACK_Y for index in range(1, height // TRACK_Y + 1)} | {0, height}
    reach = geometry.gat_d + geometry.half["GatPoly"]
    contact = geometry.cnt_e + half_up(geometry.cnt_a, geometry.grid)
    for low, high in [geometry.nmos, geometry.pmos] + [band for gate in placement.gates for band in gate.bands.values()]:
        ys |= {low - reach, high + reach, low - contact, high + contact}
    for junction in (one for row in placement.junctions.values() for one in row):
        ys |= set(junction.sites)
    ys.add(snap((geometry.nmos[1] + geometry.pmos[0]) // 2, geometry.grid))
    margin = [geometry.edge["GatPoly"], geometry.edge["Metal1"], geometry.edge["Metal2"], geometry.edge["Activ"]]
    area = [Rect(edge, -10_000, width - edge, height + 10_000) for edge in margin]
    return sorted(xs), sorted(y for y in ys if 0 <= y <= height), area


def terminals(router, placement, net):
    """Node groups a net must join, and its contact-site nodes."""
    groups, sites = [], set()
    for row in placement.junctions.values():
        for junction in row:
            if junction.net == net and junction.kind == "contacted":
                nodes = router.site_nodes(junction, net)
                groups.append(nodes)
                sites |= nodes
    for gate in placement.gates:
        for stripe in gate.stripes:
            if stripe.net == net:
                groups.append(router.nodes_on(POLY, stripe.rect, net))
    for shape in placement.shapes:
        if shape.role == "rail" and shape.net == net:
            groups.append(router.nodes_on(METAL1, shape.rect, net))
    return groups, sites


def pin_candidates(placement, geometry):
    site, width, height, step = geometry.site, placement.width, placement.height, TRACK_Y
    candidates = []
    half_narrow = half_up(geometry.v1_a, geometry.grid) + geometry.v1_c
    half_long = half_up(geometry.v1_a, geometry.grid) + geometry.v1_c1
    for k in range(1, width // site):
        x = k * site
        for j in range(1, height // step):
            candidates.append(Rect(x - half_narrow, j * step - half_long, x + half_narrow, (j + 1) * step + half_long))
    for j in range(1, height // step + 1):
        y = j * step
        for k in range(1, width // site - 1):
            candidates.append(Rect(k * site - half_long, y - half_narrow, (k + 1) * site + half_long, y + half_narrow))
    return candidates


def pin_options(router, placement, geometry, net):
    """Every legal pin bar of a net, with the grid nodes on it."""
    options = []
    for bar in pin_candidates(placement, geometry):
        if router.hard(METAL1, bar, net):
            nodes = router.nodes_on(METAL1, bar, net)
            if nodes:
                options.append((bar, nodes))
    if not options:
        raise RouteError(net, "no legal pin position on the 0.48 x 0.42 access grid")
    return options


def route_cell(placement, geometry, ports, layers=(POLY, METAL1)):
    rules = rules_from(geometry)
    xs, ys, area = grid_of(placement, geometry)
    router = Router(placement.shapes, rules, xs, ys, area)
    signals = [port for port in ports if port not in SUPPLY_PORTS]
    nets = sorted({junction.net for row in placement.junctions.values() for junction in row if junction.kind == "contacted"}
                  | {stripe.net for gate in placement.gates for stripe in gate.stripes} | set(signals))
    for net in SUPPLY_PORTS:
        if any(stripe.net == net for gate in placement.gates for stripe in gate.stripes):
            raise ForgeError(f"{placement.name}: a gate on {net} is not supported")
    groups, sites = {}, {}
    for net in nets:
        groups[net], sites[net] = terminals(router, placement, net)
        if any(not group for group in groups[net]):
            raise RouteError(net, "a terminal has no legal grid point")
    pins = {net: pin_options(router, placement, geometry, net) for net in signals}
    order = sorted(nets, key=lambda net: (net in SUPPLY_PORTS, -len(groups[net]), net))
    routes, found = router.negotiate(order, groups, sites, pins, set(layers), PASSES)
    if found:
        worst = max(found, key=lambda net: len(found[net]))
        raise RouteError(worst, f"still too close to other nets after {PASSES} passes, on {', '.join(sorted(found))}")
    router.fill([junction for row in placement.junctions.values() for junction in row if junction.kind == "contacted"])

    # area rules, then every space again
    placement.shapes += router.grow()
    found = router.settle()
    if found:
        raise RouteError(min(found), f"the contact straps and area growth leave a broken space or a neck, on {', '.join(sorted(found))}")
    return router, routes


def widenings(placement, net, geometry):
    """Room to try: one junction at a time, nearest the failing net first, then at the cell's ends."""
    spots = [stripe.rect.centre[0] for gate in placement.gates for stripe in gate.stripes if stripe.net == net]
    spots += [junction.x for row in placement.junctions.values() for junction in row if junction.net == net]
    middle = sum(spots) / len(spots) if spots else placement.width / 2
    gates = placement.gates
    # a stack's gates stay at the poly space, so its junction is never widened
    stacked = {junction.x for row in placement.junctions.values() for junction in row if junction.kind == "stacked"}
    columns = [column for column in range(1, len(gates)) if not any(gates[column - 1].x < x < gates[column].x for x in stacked)]
    columns.sort(key=lambda column: (abs((gates[column - 1].x + gates[column].x) / 2 - middle), column))
    ends = sorted(["left", "right"], key=lambda side: abs((0 if side == "left" else placement.width) - middle))
    found = []
    for amount in (geometry.site, 2 * geometry.site):
        found += [{column: amount} for column in columns] + [{side: amount} for side in ends]
    found += [{"left": amount, "right": amount} for amount in range(geometry.site, (EXTRA_SITES + 1) * geometry.site, geometry.site)]
    return found


def check_inner(subckt, entry, placement):
    """Every inner node the catalogue names must reach a contact, because its label sits on its Metal1."""
    contacted = {junction.net for row in placement.junctions.values() for junction in row if junction.kind == "contacted"}
    for node in entry.inner:
        if node not in contacted:
            raise ForgeError(f"{subckt.path}: the catalogue names {node} an inner node of {subckt.name}, but it is only "
                             "diffusion shared by two stacked gates, with no contact or Metal1 to carry its label")


def synthesise(subckt, entry, rules, row, log=None):
    lengths = {round(device.l * 1000) for device in subckt.devices}
    if len(lengths) != 1:
        raise ForgeError(f"{subckt.path}: every device of a row cell must have one gate length, found {sorted(lengths)}")
    geometry = Geometry(rules, row, lengths.pop())
    bands = {"nmos": geometry.nmos[1] - geometry.nmos[0], "pmos": geometry.pmos[1] - geometry.pmos[0]}
    fingers = fold(subckt, bands, geometry.grid)
    arrangement = arrange(fingers)
    directions = directions_of(subckt, entry)

    # Metal2 only once no placement routes on GatPoly and Metal1
    tried, result, first = [], None, None
    for layers in ((POLY, METAL1), (POLY, METAL1, METAL2)):
        attempts = [{}]
        while attempts and result is None:
            slack = attempts.pop(0)
            placement = place(subckt.name, arrangement, fingers, subckt.ports, geometry, slack=slack)
            if not tried:
                check_inner(subckt, entry, placement)
            try:
                router, routes = route_cell(placement, geometry, subckt.ports, layers)
                result = placement, router, routes
            except RouteError as error:
                tried.append((slack, str(error)))
                if log:
                    print(f"{subckt.name}: {error} (slack {slack or 'none'})", file=log)
                if slack == {}:
                    first = first or error
                    attempts += widenings(placement, error.net, geometry)
        if result:
            break
    if result is None:
        raise ForgeError(f"{subckt.path}: {subckt.name} does not route after {len(tried)} placements; first: {first}")
    placement, router, routes = result
    from .finish import finish

    cell = finish(subckt, entry, placement, geometry, routes, directions, arrangement)
    check_pins(cell, rules=rules, row_pitch_nm=TRACK_Y)
    return cell


def synth(path, rules=None, template_file=None, catalogue_file=None):
    """The routed cell of one netlist; ifmux_forge.synth describes the arguments and their defaults."""
    if not isinstance(path, (str, os.PathLike)):
        raise ForgeError(f"the netlist must be given as a path, not {path!r}")
    if not isinstance(rules, Rules):
        if rules is not None and not isinstance(rules, (str, os.PathLike)):
            raise ForgeError(f"rules must be a Rules object, the path of a rule table or None, not {rules!r}")
        rules = Rules.load(input_file(rules, "rules/sg13g2.toml", "rule table"))
    row = template.load(input_file(template_file, "templates/sg13g2_row.toml", "row template"))
    catalogue_file = input_file(catalogue_file, "cells/catalogue.toml", "catalogue")

    subckt = netlist.read(path, rules)
    entry = catalogue.entry_for(path, catalogue_file)
    if entry.name != subckt.name:
        raise ForgeError(f"{path}: the subcircuit is {subckt.name}, and the catalogue names it {entry.name}")
    catalogue.check(entry, subckt, catalogue_file)
    return synthesise(subckt, entry, rules, row, log=sys.stderr)


def project_file(relative):
    """A default input of the project that holds this package's source (installed editable from src/)."""
    root = Path(__file__).resolve().parents[2]
    manifest = root / "pyproject.toml"
    try:
        with manifest.open("rb") as stream:
            project = tomllib.load(stream).get("project")
    except (OSError, tomllib.TOMLDecodeError):
        project = None
    if not isinstance(project, dict) or project.get("name") != "ifmux-forge":
        raise ForgeError(f"{relative}: no default, because {manifest} is missing or is not ifmux-forge's; "
                         "pass the file's path")
    return root / relative


def input_file(value, default, what):
    if value is None:
        return project_file(default)
    if not isinstance(value, (str, os.PathLike)):
        raise ForgeError(f"the {what} must be given as a path, not {value!r}")
    path = Path(value)
    if not path.exists():
        where = "" if path.is_absolute() else f" in {Path.cwd()}"
        raise ForgeError(f"{path}: no such {what}{where}")
    return path


def synth_or_error(job):
    """synth for one job of build: the cell, or the error's text, which pickles where a SourceError does not."""
    path = job[0]
    try:
        return synth(*job)
    except ForgeError as error:
        text = str(error)
    except OSError as error:
        if error.filename is None:
            raise
        text = f"{error.filename}: {error.strerror}"
    return text if text.startswith(f"{Path(path)}:") else f"{path}: {text}"


def build(paths, rules_path, template_path, out, catalogue_file="cells/catalogue.toml"):
    # inputs every cell shares and the output folders, checked once before routing
    rules = Rules.load(rules_path)
    template.load(input_file(template_path, "templates/sg13g2_row.toml", "row template"))
    catalogue.load(input_file(catalogue_file, "cells/catalogue.toml", "catalogue"))
    out = Path(out)
    output.prepare(out)
    jobs = [(path, rules, template_path, catalogue_file) for path in paths]
    workers = min(len(jobs), len(os.sched_getaffinity(0)))

    # cells are routed in worker processes and drawn here, so gdsfactory is imported once
    if workers > 1:
        # Workers ignore SIGINT, so Ctrl-C stops the build here once instead of printing a traceback per worker.
        with multiprocessing.get_context("fork").Pool(workers, signal.signal, (signal.SIGINT, signal.SIG_IGN)) as pool:
            results = pool.map(synth_or_error, jobs)
    else:
        results = [synth_or_error(job) for job in jobs]

    cells, failures = [], []
    for path, result in zip(paths, results):
        if isinstance(result, str):
            failures.append(result)
            continue
        try:
            output.write_cell(result, out)
        except ForgeError as error:
            failures.append(f"{path}: {result.name} not written ({error}); its GDS, LEF and CDL are removed")
            continue
        except OSError as error:
            if error.filename is None:
                raise
            failures.append(f"{path}: {result.name} not written ({error.filename}: {error.strerror}); "
                            "its GDS, LEF and CDL are removed")
            continue
        cells.append(result)
        figures = result.figures()
        print(f"{result.name}: {figures['width_sites']} sites, {figures['area_um2']:.4f} um2, "
              f"{figures['metal2_segments']} Metal2 segments, stack gate spaces {figures['stack_gate_spaces_nm']} nm")

    # one line per failed cell
    if failures:
        raise ForgeError("\n".join(failures))
    return cells
