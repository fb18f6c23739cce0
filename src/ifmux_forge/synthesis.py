"""The synthesis stages: read, fold, order, place, route with pins, finish."""

import multiprocessing
import os
import signal
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import catalogue, kit, netlist, output, template
from .errors import ForgeError, SourceError, printable
from .fold import fold
from .geometry import Rect, half_up, snap
from .order import ARRANGEMENTS, arrangements
from .pins import check_pins
from .place import Geometry, place
from .route import METAL1, METAL2, POLY, RouteError, Router, rules_from, wires
from .rules import Rules

# Search bounds, all counts: split-column layouts placed for each of the order stage's arrangements,
# candidates routed at the least width, candidates carried on from there, sites of widening and passes.
VARIANTS = 3
PLACED = 16
CARRIED = 2
WIDENINGS = 2
PASSES = 8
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
    metal2_wires: list
    gate_spaces: list
    stack_poly_spaces: list
    site: int
    arrangement: object = None
    antenna: dict = field(default_factory=dict)
    attempts: int = 0
    arrangements: int = 0
    short: dict = field(default_factory=dict)
    junctions: list = field(default_factory=list)

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    def write_gds(self, path):
        import gdsfactory as gf

        from .draw import write_gds

        # gdsfactory keeps every cell it has made and refuses a second of the same name, so we drop an
        # earlier drawing of this cell (a written one, or one whose write failed) before drawing it again.
        earlier = gf.kcl.layout_cell(self.name)
        if earlier is not None:
            gf.kcl.delete_cell(earlier.cell_index())
        # KLayout's writer raises RuntimeError for a path it can't open or whose suffix names no format
        self.write_file(lambda target: write_gds(self, target), path, "GDS", (OSError, RuntimeError))

    def write_lef(self, path):
        from .lef import write_lef

        self.write_file(lambda target: write_lef(self, target), path, "LEF")

    def write_cdl(self, path):
        self.write_file(lambda target: netlist.write_cdl(self.subckt, target, self.directions), path, "CDL netlist")

    @staticmethod
    def write_file(writer, path, what, failures=OSError):
        try:
            writer(Path(path))
        except failures as error:
            where = getattr(error, "filename", None) or path
            reason = getattr(error, "strerror", None) or error
            raise SourceError(where, None, f"can't write the {what} ({reason})") from None

    def figures(self):
        return {"cell": self.name, "width_sites": self.width // self.site, "width_um": self.width / 1000, "area_um2": self.area_um2,
                "metal2_segments": len(self.metal2_wires), "stack_gate_spaces_nm": self.gate_spaces,
                "stack_poly_spaces_nm": self.stack_poly_spaces,
                "arrangements_tried": self.arrangements, "placements_routed": self.attempts,
                "contacts_given_up": dict(sorted(self.short.items())),
                "metal2_wires_um": [(net, rect.left / 1000, rect.bottom / 1000, rect.right / 1000, rect.top / 1000)
                                    for net, rect in self.metal2_wires]}


def folded(subckt, rules, row):
    """The geometry of the cell's gate length and its fingers."""
    first, *others = subckt.devices
    for device in others:
        if round(device.l * 1000) != round(first.l * 1000):
            raise SourceError(subckt.path, device.line, f"{device.name}: l={device.l:g}u differs from l={first.l:g}u of "
                                                        f"{first.name}; every device of a row cell has one gate length")
    geometry = Geometry(rules, row, round(first.l * 1000))
    bands = {"nmos": geometry.nmos[1] - geometry.nmos[0], "pmos": geometry.pmos[1] - geometry.pmos[0]}
    return geometry, fold(subckt, bands, geometry.grid)


def directions_of(subckt, entry):
    found = {}
    for port in subckt.ports:
        if port in netlist.SUPPLIES:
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
    for landing in (rect for gate in placement.gates for rect in gate.landings.values()):
        xs.add(landing.centre[0])
        ys.add(landing.centre[1])
    ys.add(snap((geometry.nmos[1] + geometry.pmos[0]) // 2, geometry.grid))
    # Metal1 reaches the rails on the cell's edges; GatPoly and Metal2 keep their margin on all four sides.
    margin = [geometry.edge["GatPoly"], geometry.edge["Metal1"], geometry.edge["Metal2"], geometry.edge["Activ"]]
    area = [Rect(edge, -10_000, width - edge, height + 10_000) for edge in margin]
    for layer in (POLY, METAL2):
        area[layer] = Rect(margin[layer], margin[layer], width - margin[layer], height - margin[layer])
    # The middle of a stack, or of a landing an odd count of grid steps wide, lies between two grid points.
    xs = {snap(x, geometry.grid) for x in xs}
    ys = {snap(y, geometry.grid) for y in ys}
    return sorted(xs), sorted(y for y in ys if 0 <= y <= height), area


def terminals(router, placement, net):
    """Node groups a net must join, and its contact-site nodes."""
    groups, sites = [], set()
    for row in placement.junctions.values():
        for junction in row:
            if junction.net == net and junction.kind == "contacted" and junction.strap:
                groups.append(router.nodes_on(METAL1, junction.strap, net))
            elif junction.net == net and junction.kind == "contacted":
                nodes = router.site_nodes(junction, net)
                groups.append(nodes)
                sites |= nodes
    for gate in placement.gates:
        for stripe in gate.stripes:
            if stripe.net != net:
                continue
            # a split column's halves carry their own contacts, placed with them
            kinds = [kind for kind in gate.landings if gate.nets.get(kind) == net]
            if kinds:
                groups.append(router.nodes_on(METAL1, gate.landings[kinds[0]], net))
            else:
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


def access_keepouts(bar, geometry):
    """The Metal2 landing of a Via1 on each access grid point of a pin bar, square so that either orientation fits."""
    half = half_up(geometry.v1_a, geometry.grid) + geometry.m2_c1
    return [Rect(x - half, y - half, x + half, y + half)
            for x in range(-(-bar.left // geometry.site) * geometry.site, bar.right + 1, geometry.site)
            for y in range(-(-bar.bottom // TRACK_Y) * TRACK_Y, bar.top + 1, TRACK_Y)]


def pin_options(router, placement, geometry, net):
    """Every legal pin bar of a net, with the grid nodes on it and the Metal2 landings that other nets must clear."""
    options = []
    for bar in pin_candidates(placement, geometry):
        if router.hard(METAL1, bar, net):
            nodes = router.nodes_on(METAL1, bar, net)
            if nodes:
                options.append((bar, nodes, access_keepouts(bar, geometry)))
    if not options:
        raise RouteError(net, "no legal pin position on the 0.48 x 0.42 access grid")
    return options


def route_cell(placement, geometry, ports, layers=(POLY, METAL1)):
    rules = rules_from(geometry)
    xs, ys, area = grid_of(placement, geometry)
    router = Router(placement.shapes, rules, xs, ys, area)
    signals = [port for port in ports if port not in netlist.SUPPLIES]
    nets = sorted({junction.net for row in placement.junctions.values() for junction in row if junction.kind == "contacted"}
                  | {stripe.net for gate in placement.gates for stripe in gate.stripes} | set(signals))
    groups, sites = {}, {}
    for net in nets:
        groups[net], sites[net] = terminals(router, placement, net)
        if any(not group for group in groups[net]):
            raise RouteError(net, "a terminal has no legal grid point")
    pins = {net: pin_options(router, placement, geometry, net) for net in signals}
    order = sorted(nets, key=lambda net: (net in netlist.SUPPLIES, -len(groups[net]), net))
    routes, found = router.negotiate(order, groups, sites, pins, set(layers), PASSES)
    if found:
        worst = max(found, key=lambda net: len(found[net]))
        error = RouteError(worst, f"still too close to other nets after {PASSES} passes, on {', '.join(sorted(found))}")
        error.conflicts = len(found)
        raise error
    router.fill([junction for row in placement.junctions.values() for junction in row if junction.kind == "contacted" and not junction.strap])

    # area rules, then every space again
    placement.shapes += router.grow()
    found = router.settle()
    if found:
        error = RouteError(min(found), f"the contact straps and area growth leave a broken space or a neck, on {', '.join(sorted(found))}")
        error.conflicts = len(found)
        raise error
    return router, routes


def rooms(placement, net, room, grid):
    """Where to put room: each gap between gates, nearest the failing net first, the cell end nearest it, the other end, both ends."""
    spots = [stripe.rect.centre[0] for gate in placement.gates for stripe in gate.stripes if stripe.net == net]
    spots += [junction.x for row in placement.junctions.values() for junction in row if junction.net == net]
    middle = sum(spots) / len(spots) if spots else placement.width / 2
    gates = placement.gates
    # a stack's gates stay at the poly space, so its junction is never widened
    stacked = {junction.x for row in placement.junctions.values() for junction in row if junction.kind == "stacked"}
    columns = [column for column in range(1, len(gates)) if not any(gates[column - 1].x < x < gates[column].x for x in stacked)]
    columns.sort(key=lambda column: (abs((gates[column - 1].x + gates[column].x) / 2 - middle), column))
    found = [{column: room} for column in columns]
    found += [{"left": room}, {"right": room}] if middle < placement.width / 2 else [{"right": room}, {"left": room}]
    half = room // 2 // grid * grid
    return found + [{"left": half, "right": room - half}]


def check_inner(subckt, entry, placement):
    """Every inner node the catalogue names must reach a contact, because its label sits on its Metal1."""
    contacted = {junction.net for row in placement.junctions.values() for junction in row if junction.kind == "contacted"}
    for node in entry.inner:
        if node not in contacted:
            raise ForgeError(f"{subckt.path}: the catalogue names {node} an inner node of {subckt.name}, but it is only "
                             "diffusion shared by two stacked gates, with no contact or Metal1 to carry its label")


def pass_nets(subckt, entry):
    """Diffusion nets of pass devices: the diffusion inputs and what each device on one reaches across its channel.

    Their junctions keep one contact at least and give up the rest where a crossing needs the room.
    """
    found = set(entry.diffusion)
    for device in subckt.devices:
        if {device.drain, device.source} & set(entry.diffusion):
            found |= {device.drain, device.source}
    return frozenset(found - set(netlist.SUPPLIES))


def metal1_length(routes):
    return sum(max(rect.width, rect.height) for _, rect in wires(routes, "Metal1"))


def attempt(job):
    """Place one candidate and route it: a worker's whole task, returning what pickles."""
    name, arrangement, fingers, ports, geometry, slack, variant, layers, passing = job
    placement = place(name, arrangement, fingers, ports, geometry, slack=slack, variant=variant, passing=passing)
    try:
        router, routes = route_cell(placement, geometry, ports, layers)
    except RouteError as error:
        return {"routed": False, "net": error.net, "error": str(error), "width": placement.width,
                "conflicts": getattr(error, "conflicts", len(ports) + 1)}
    return {"routed": True, "placement": placement, "routes": routes, "metal1": metal1_length(routes), "metal2": len(wires(routes, "Metal2")),
            "width": placement.width, "passes": router.passes}


def candidates(subckt, entry, fingers, geometry, passing, log=None):
    """(least width, arrangement number, variant, arrangement, placement) of every arrangement and split-column layout, narrowest first."""
    def note(message):
        if log:
            print(f"{subckt.name}: {message}", file=log, flush=True)

    found, refused = [], None
    for number, arrangement in enumerate(arrangements(fingers, ARRANGEMENTS, log=note)):
        for variant in range(VARIANTS):
            placement = place(subckt.name, arrangement, fingers, subckt.ports, geometry, variant=variant, passing=passing)
            if placement is None:
                break
            try:
                check_inner(subckt, entry, placement)
            except ForgeError as error:
                refused = refused or error
                continue
            found.append((placement.width, number, variant, arrangement, placement))
    if not found:
        raise refused
    return sorted(found, key=lambda item: item[:3])


def quiet_worker():
    # Workers ignore SIGINT, so Ctrl-C stops the search in the main process once instead of printing a
    # traceback per worker, and they die at once on the SIGTERM that closes the pool, whatever handler
    # the main process had when it forked them.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


class Workers:
    """Route worker processes, forked at the first batch that needs them and kept until closed.

    A build keeps one set for all its cells and starts it before it draws the first, because the draw
    stage imports gdsfactory, whose JAX threads make a later fork unsafe.
    """

    def __init__(self, count):
        self.count = count
        self.pool = None

    def start(self):
        if self.pool is None and self.count > 1:
            self.pool = multiprocessing.get_context("fork").Pool(self.count, quiet_worker)

    def map(self, jobs):
        if self.count < 2 or len(jobs) < 2:
            return [attempt(job) for job in jobs]
        self.start()
        return self.pool.map(attempt, jobs)

    def close(self):
        if self.pool is not None:
            self.pool.terminate()
            self.pool.join()
            self.pool = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def synthesise(subckt, entry, rules, row, log=None, workers=None, pool=None):
    """The routed cell; its placements are routed on pool, or on workers processes of its own (all cores by default)."""
    if pool is None:
        with Workers(workers or len(os.sched_getaffinity(0))) as pool:
            return synthesise(subckt, entry, rules, row, log, pool=pool)

    from .finish import finish

    geometry, fingers = folded(subckt, rules, row)
    directions = directions_of(subckt, entry)
    passing = pass_nets(subckt, entry)
    found = candidates(subckt, entry, fingers, geometry, passing, log)
    least = found[0][0]
    arrangements_of = {(number, variant): arrangement for _, number, variant, arrangement, _ in found}
    placements = {(number, variant): placement for _, number, variant, _, placement in found}
    tried, failing = [], {}

    def route(batch, layers):
        """Route a batch of (key, slack) in parallel: the finished cell whose pins pass their check, of the outcome
        with the fewest Metal2 segments, then the shortest Metal1, then the first; or None."""
        jobs = [(subckt.name, arrangements_of[key], fingers, subckt.ports, geometry, slack, key[1], layers, passing)
                for key, slack in batch]
        if log:
            print(f"{subckt.name}: routing {len(jobs)} placements{', Metal2 allowed' if METAL2 in layers else ''}",
                  file=log, flush=True)
        outcomes = pool.map(jobs)
        tried.extend(zip([key for key, _ in batch], outcomes))

        def refused(key, slack, outcome):
            failing.setdefault(key, outcome)
            if log:
                print(f"{subckt.name}: {outcome['error']} (arrangement {key[0]}, variant {key[1]}, slack {slack or 'none'}"
                      f"{', Metal2 allowed' if METAL2 in layers else ''})", file=log)

        for (key, slack), outcome in zip(batch, outcomes):
            if not outcome["routed"]:
                refused(key, slack, outcome)
        routed = sorted((outcome["metal2"], outcome["metal1"], index) for index, outcome in enumerate(outcomes) if outcome["routed"])
        for _, _, index in routed:
            outcome, job, (key, slack) = outcomes[index], jobs[index], batch[index]
            cell = finish(subckt, entry, outcome["placement"], geometry, outcome["routes"], directions, job[1])
            try:
                check_pins(cell, rules=rules, row_pitch_nm=TRACK_Y)
            except ForgeError as error:
                outcome = {"routed": False, "net": None, "error": str(error), "width": outcome["width"],
                           "conflicts": len(subckt.ports) + 1}
                tried[len(tried) - len(batch) + index] = (key, outcome)
                refused(key, slack, outcome)
                continue
            return cell
        return None

    def places(key, room):
        return rooms(placements[key], failing[key]["net"] if key in failing else None, room, geometry.grid)

    def batches(ranked):
        """Each batch of the search after the first, given the candidates carried on, best first."""
        # both ends at once is where the spare room already is
        yield [(key, room) for key in ranked if placements[key].spare for room in places(key, placements[key].spare)[:-1]]
        for extra in range(1, WIDENINGS + 1):
            width = least + extra * geometry.site
            native = [(number, variant) for placed, number, variant, _, _ in found if placed == width][:CARRIED]
            yield [(key, places(key, width - placements[key].width)[0]) for key in ranked] + [(key, {}) for key in native]

    def steps(ranked):
        """(layers, batch) of every step after the first, in order.

        A pass-gate cell accepts Metal2 where it saves area, so each width is tried with Metal2 before the
        next width; any other cell tries Metal2 only once GatPoly and Metal1 fail two sites wider.
        """
        metal1, metal2 = (POLY, METAL1), (POLY, METAL1, METAL2)
        moved, *wider = list(batches(ranked))
        as_placed = [(key, {}) for key in ranked]
        if passing:
            return [(metal1, moved), (metal2, as_placed), (metal2, moved)] + [(layers, batch) for batch in wider for layers in (metal1, metal2)]
        return [(metal1, batch) for batch in [moved] + wider] + [(metal2, batch) for batch in [as_placed, moved] + wider]

    # Every candidate at the least width is routed as placed; the fewest conflicting nets then pick the ones carried on.
    narrowest = [(number, variant) for placed, number, variant, _, _ in found if placed == least][:PLACED]
    result = route([(key, {}) for key in narrowest], (POLY, METAL1))
    if not result:
        ranked = sorted(narrowest, key=lambda key: (failing[key]["conflicts"], narrowest.index(key)))[:CARRIED]
        for layers, batch in steps(ranked):
            result = route(batch, layers)
            if result:
                break
    if result is None:
        first = next(outcome["error"] for _, outcome in tried)
        raise ForgeError(f"{subckt.path}: {subckt.name} does not route after {len(tried)} placements; first: {first}")

    cell = result
    cell.attempts = len(tried)
    cell.arrangements = len({key[0] for key, _ in tried})
    return cell


def inputs(path, rules=None, template_file=None, catalogue_file=None):
    """The checked netlist, catalogue entry, rule table and row template of one cell, all read before routing."""
    if not isinstance(path, (str, os.PathLike)):
        raise ForgeError(f"the netlist must be given as a path, not {path!r}")
    if isinstance(rules, Rules):
        rules.check()
    else:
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
    try:
        kit.cell_size(entry.neighbour)
    except kit.UnknownCell as error:
        raise SourceError(catalogue_file, entry.line("neighbour"), f"[{entry.name}] neighbour {entry.neighbour} is no cell "
                                                                   f"of the kit's LEF {error.path}") from None

    # the stages before the search, so that a build finds every refusal before it routes
    folded(subckt, rules, row)
    return subckt, entry, rules, row


def synth(path, rules=None, template_file=None, catalogue_file=None):
    """The routed cell of one netlist; ifmux_forge.synth describes the arguments and their defaults."""
    arguments = inputs(path, rules, template_file, catalogue_file)
    try:
        return synthesise(*arguments, log=sys.stderr)
    except ForgeError as error:
        line = refusal(path, error)
        if line == str(error):
            raise
        raise ForgeError(line) from None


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


def refusal(path, error):
    """One line for a cell that failed, starting with the file at fault, or else with its netlist's path."""
    if isinstance(error, OSError):
        text = f"{error.filename}: {error.strerror}"
    else:
        text = str(error)
    if isinstance(error, SourceError) or text.startswith(printable(f"{Path(path)}:")):
        return printable(text)
    return printable(f"{path}: {text}")


def build(paths, rules_path, template_path, out, catalogue_file="cells/catalogue.toml"):
    # inputs every cell shares and the output folders, checked once before routing
    rules = Rules.load(rules_path)
    template.load(input_file(template_path, "templates/sg13g2_row.toml", "row template"))
    catalogue.load(input_file(catalogue_file, "cells/catalogue.toml", "catalogue"))
    kit.lef_text(kit.stdcell_lef())
    out = Path(out)
    output.check(out)

    # every netlist before any routing, and each cell once, because its name is its files' name
    failures, checked, named = {}, [], {}
    for index, path in enumerate(paths):
        try:
            arguments = inputs(path, rules, template_path, catalogue_file)
        except ForgeError as error:
            failures[index] = refusal(path, error)
            continue
        except OSError as error:
            if error.filename is None:
                raise
            failures[index] = refusal(path, error)
            continue
        name = arguments[0].name
        if name in named:
            failures[index] = refusal(path, ForgeError(f"{name} is given twice in one run; the first is {named[name]}"))
            continue
        named[name] = path
        checked.append((index, path, arguments))

    # one cell at a time, each searching its placements on the workers and written as soon as it routes
    cells, made = [], []
    try:
        with Workers(len(os.sched_getaffinity(0))) as pool:
            for index, path, arguments in checked:
                output.stop_if_received()
                try:
                    cell = synthesise(*arguments, log=sys.stderr, pool=pool)
                except ForgeError as error:
                    failures[index] = refusal(path, error)
                    continue
                pool.start()
                failed = write(cell, path, out, made)
                if failed:
                    failures[index] = failed
                    continue
                cells.append(cell)
                report(cell)
    finally:
        output.remove_empty(made)

    # one line per failed cell
    if failures:
        raise ForgeError("\n".join(failures[index] for index in sorted(failures)))
    return cells


def write(cell, path, out, made):
    """Write a cell's three files, making the output folders first and adding them to made; the failure's line, or None."""
    try:
        output.prepare(out, made)
        output.write_cell(cell, out)
    except ForgeError as error:
        return f"{path}: {cell.name} not written ({error}); its GDS, LEF and CDL are removed"
    except OSError as error:
        if error.filename is None:
            raise
        return f"{path}: {cell.name} not written ({error.filename}: {error.strerror}); its GDS, LEF and CDL are removed"
    return None


def report(cell):
    figures = cell.figures()
    width, height = kit.cell_size(cell.entry.neighbour)
    given_up = ", ".join(f"{net} {count}" for net, count in figures["contacts_given_up"].items()) or "none"
    print(f"{cell.name}: {figures['width_sites']} sites, {figures['area_um2']:.4f} um2 "
          f"({figures['area_um2'] / (width * height):.2f} of {cell.entry.neighbour}), "
          f"{figures['metal2_segments']} Metal2 segments, {figures['arrangements_tried']} arrangements in "
          f"{figures['placements_routed']} placements, contacts given up: {given_up}, "
          f"stack gate spaces {figures['stack_gate_spaces_nm']} nm, least GatPoly space across them "
          f"{figures['stack_poly_spaces_nm']} nm", flush=True)
    for net, left, bottom, right, top in figures["metal2_wires_um"]:
        print(f"  Metal2 {net}: {left:g} {bottom:g} {right:g} {top:g} um", flush=True)
