"""Negotiated maze routing on GatPoly, Metal1 and Metal2 over a grid taken from the placement.

Every net is routed against the placed shapes as hard obstacles and against the other nets'
routes at a cost that rises each pass, until no two nets break a spacing rule (PathFinder).
A diffusion junction offers a column of contact sites; a route lands on one of them, and the
other sites are filled afterwards wherever their Metal1 fits. A net's own pieces may meet at a
corner in a neck or a notch that the merge can't close; each is covered by a patch, or counts as
a conflict. Last, every island under its area rule is stretched along one of its shapes.
"""

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from .errors import ForgeError
from .geometry import Rect, centred, half_up, too_close
from .place import Shape

LAYERS = ("GatPoly", "Metal1", "Metal2")
POLY, METAL1, METAL2, ACTIV = range(4)
LAYER_OF = {"GatPoly": POLY, "Metal1": METAL1, "Metal2": METAL2}
BIN = 600
WIRE_COST = (3, 1, 6)
# A turn on Metal2 costs as much as a wire width of it, so that a Metal2 wire turns once where it can
# instead of climbing in steps of the routing mesh.
BEND_COST = (0, 0, 1200)
CONTACT_COST = 600
VIA_COST = 6000
SEARCHES = 20
MENDS = 4
GROWTH_STEPS = 40


class RouteError(ForgeError):
    def __init__(self, net, message):
        self.net = net
        super().__init__(f"net {net}: {message}" if net else message)


@dataclass
class Rules:
    """Widths, spaces, enclosures and areas in nm and nm2, by layer, all on the grid."""
    grid: int
    width: tuple
    half: tuple
    space: tuple
    least_area: tuple
    wide_space: int
    wide_width: int
    poly_to_diffusion: int
    contact: int
    contact_space: int
    contact_to_diffusion: int
    poly_enclosure: int
    contact_metal1: tuple
    via: int
    via_space: int
    via_metal1: tuple
    via_metal2: tuple
    diffusion_space: int
    diffusion_area: int


def rules_from(geometry):
    grid = geometry.grid
    return Rules(
        grid=grid,
        width=(geometry.gat_a, geometry.m1_a, geometry.m2_a),
        half=(geometry.half["GatPoly"], geometry.half["Metal1"], geometry.half["Metal2"]),
        space=(geometry.gat_b, geometry.m1_b, geometry.m2_b),
        least_area=(geometry.gat_e, geometry.m1_d, geometry.m2_d),
        wide_space=geometry.m1_e, wide_width=geometry.m1_e_w,
        poly_to_diffusion=geometry.gat_d,
        contact=geometry.cnt_a, contact_space=geometry.cnt_b, contact_to_diffusion=geometry.cnt_e,
        poly_enclosure=geometry.cnt_d,
        contact_metal1=(max(geometry.m1_c, half_up(geometry.m1_a - geometry.cnt_a, grid)), geometry.m1_c1),
        via=geometry.v1_a, via_space=geometry.v1_b,
        via_metal1=(max(geometry.v1_c, half_up(geometry.m1_a - geometry.v1_a, grid)), geometry.v1_c1),
        via_metal2=(max(geometry.m2_c, half_up(geometry.m2_a - geometry.v1_a, grid)), geometry.m2_c1),
        diffusion_space=geometry.act_b, diffusion_area=geometry.act_d)


class Index:
    """Rectangles in square bins, for spacing queries."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, rect, net):
        item = (rect, net)
        for kx in range(rect.left // BIN - 1, rect.right // BIN + 2):
            for ky in range(rect.bottom // BIN - 1, rect.top // BIN + 2):
                self.bins[kx, ky].append(item)

    def near(self, rect, reach=0):
        """Every rectangle that may lie within reach of rect, and maybe others; reach must be under BIN."""
        if rect.right // BIN == rect.left // BIN and rect.top // BIN == rect.bottom // BIN:
            return self.bins.get((rect.left // BIN, rect.bottom // BIN), ())

        # Each rectangle is listed one bin beyond its own, so a short one's centre bin holds all it can reach.
        if (rect.right - rect.left) // 2 + reach < BIN and (rect.top - rect.bottom) // 2 + reach < BIN:
            return self.bins.get(((rect.left + rect.right) // 2 // BIN, (rect.bottom + rect.top) // 2 // BIN), ())
        seen, found = set(), []
        for kx in range(rect.left // BIN, rect.right // BIN + 1):
            for ky in range(rect.bottom // BIN, rect.top // BIN + 1):
                for item in self.bins.get((kx, ky), ()):
                    if id(item) not in seen:
                        seen.add(id(item))
                        found.append(item)
        return found

    def remove(self, rect, net):
        for kx in range(rect.left // BIN - 1, rect.right // BIN + 2):
            for ky in range(rect.bottom // BIN - 1, rect.top // BIN + 2):
                items = self.bins.get((kx, ky))
                if items and (rect, net) in items:
                    items.remove((rect, net))

    def remove_net(self, net):
        for key in self.bins:
            self.bins[key] = [item for item in self.bins[key] if item[1] != net]


def union_area(rects, space):
    return merged_region(rects, space).area()


def merged_region(rects, space):
    """The rectangles merged as the layout will be, with same-net gaps under the space closed."""
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.left, rect.bottom, rect.right, rect.top))
    region.merge()
    if space:
        half = space // 2
        region = (region.sized(half, half, 2).sized(-half, -half, 2) | region).merged()
    return region


def small_islands(rects, least, space):
    """Groups of the rectangles that merge into one polygon smaller than least, in a fixed order."""
    found = []
    for polygon in merged_region(rects, space).each():
        if polygon.area() >= least:
            continue
        outline = db.Region(polygon)
        island = [rect for rect in rects if not (db.Region(db.Box(rect.left, rect.bottom, rect.right, rect.top)) & outline).is_empty()]
        found.append(sorted(island))
    return sorted(found)


def stretches(rect, length, grid):
    """rect lengthened along its longer side by length: at both ends evenly, then at each end alone."""
    half = -(-length // (2 * grid)) * grid
    if rect.width >= rect.height:
        return [Rect(rect.left - half, rect.bottom, rect.right + half, rect.top),
                Rect(rect.left, rect.bottom, rect.right + length, rect.top), Rect(rect.left - length, rect.bottom, rect.right, rect.top)]
    return [Rect(rect.left, rect.bottom - half, rect.right, rect.top + half),
            Rect(rect.left, rect.bottom, rect.right, rect.top + length), Rect(rect.left, rect.bottom - length, rect.right, rect.top)]


def extended(stretch, rect, grid):
    """A stretch one grid step longer at each end that already reaches past rect."""
    return Rect(stretch.left - grid * (stretch.left < rect.left), stretch.bottom - grid * (stretch.bottom < rect.bottom),
                stretch.right + grid * (stretch.right > rect.right), stretch.top + grid * (stretch.top > rect.top))


@dataclass
class Route:
    net: str
    shapes: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    pin: Rect = None
    landed: set = field(default_factory=set)


def wires(routes, layer):
    """(net, rect) of every wire a set of routes draws on one layer, in a fixed order."""
    return sorted((shape.net, shape.rect) for route in routes.values() for shape in route.shapes
                  if shape.layer == layer and shape.role == "wire")


def runs(path):
    """Steps of a path, with straight runs on one layer joined into one step."""
    found, start = [], 0
    for index in range(1, len(path)):
        a, b = path[index - 1], path[index]
        if a[0] != b[0]:
            if start < index - 1:
                found.append((path[start], a))
            found.append((a, b))
            start = index
            continue
        if index - start >= 2:
            first, middle = path[start], a
            straight = (first[1] == middle[1] == b[1]) or (first[2] == middle[2] == b[2])
            if not straight:
                found.append((path[start], a))
                start = index - 1
    if start < len(path) - 1:
        found.append((path[start], path[-1]))
    return found


class Router:
    def __init__(self, shapes, rules, xs, ys, bounds):
        self.rules = rules
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.column = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: j for j, y in enumerate(self.ys)}
        self.bounds = bounds
        self.placed = list(shapes)
        self.fixed = [Index(), Index(), Index()]
        self.fixed_cuts = {"Cont": Index(), "Via1": Index()}
        self.diffusion = Index()
        self.routed = [Index(), Index(), Index()]
        self.routed_cuts = {"Cont": Index(), "Via1": Index()}
        # Metal2 landings of a block's Via1 on each chosen pin, which other nets' Metal2 must clear
        self.access = Index()
        self.keepouts = {}
        self.cache, self.moves = {}, {}
        self.counts = {}
        self.reach = max(rules.space + (rules.wide_space, rules.contact_space, rules.via_space, rules.poly_to_diffusion,
                                        rules.contact_to_diffusion, rules.diffusion_space))
        self.banned = set()
        for shape in shapes:
            self.fix(shape)
        self.routes = {}
        self.history = defaultdict(float)
        self.pressure = 1.0
        self.passes = 0

    def fix(self, shape):
        if shape.layer in LAYER_OF:
            self.fixed[LAYER_OF[shape.layer]].add(shape.rect, shape.net)
        elif shape.layer in self.fixed_cuts:
            self.fixed_cuts[shape.layer].add(shape.rect, shape.net)
        elif shape.layer == "Activ":
            self.diffusion.add(shape.rect, shape.net)
        self.cache.clear()
        self.moves.clear()

    def enter(self, shape):
        if shape.layer in LAYER_OF:
            self.routed[LAYER_OF[shape.layer]].add(shape.rect, shape.net)
            self.changed(shape.net)
        elif shape.layer in self.routed_cuts:
            self.routed_cuts[shape.layer].add(shape.rect, shape.net)

    def changed(self, net):
        """Forget the conflict counts that a change to this net's routed shapes can alter: every other net's."""
        self.counts = {owner: counts for owner, counts in self.counts.items() if owner == net}

    # spacing

    def space(self, layer, rect, other):
        """The space between two shapes of different nets: M1.e where either is wider than M1.e_w both ways."""
        wide = self.rules.wide_width
        if layer == METAL1 and any(one.width > wide and one.height > wide for one in (rect, other)):
            return max(self.rules.space[layer], self.rules.wide_space)
        return self.rules.space[layer]

    def hard(self, layer, rect, net):
        """Whether a shape of this net keeps its spaces to everything placed and stays in the cell."""
        key = (layer, rect, net)
        found = self.cache.get(key)
        if found is None:
            found = self.bounds[layer].contains(rect) and not any(
                owner != net and too_close(rect, other, self.space(layer, rect, other))
                for other, owner in self.fixed[layer].near(rect, self.reach))
            if found and layer == POLY:
                found = all(not rect.overlaps(other) and rect.gap(other) >= self.rules.poly_to_diffusion
                            for other, _ in self.diffusion.near(rect, self.reach))
            self.cache[key] = found
        return found

    def soft(self, layer, rect, net):
        """How many shapes of other routed nets this shape comes too close to."""
        counts = self.counts.setdefault(net, {})
        key = (layer, rect)
        found = counts.get(key)
        if found is None:
            found = counts[key] = self.count_close(layer, rect, net)
        return found

    def count_close(self, layer, rect, net):
        # space() and too_close() written out in one loop, because this is the router's innermost step
        rules = self.rules
        space = wide_space = rules.space[layer]
        wide = rules.wide_width
        if layer == METAL1:
            wide_space = max(space, rules.wide_space)
            if rect.right - rect.left > wide and rect.top - rect.bottom > wide:
                space = wide_space
        left, bottom, right, top = rect.left, rect.bottom, rect.right, rect.top
        found = 0
        nearby = self.routed[layer].near(rect, self.reach)
        if layer == METAL2:
            nearby = list(nearby) + list(self.access.near(rect, self.reach))
        for other, owner in nearby:
            if owner == net:
                continue
            limit = space
            if wide_space > space and other.right - other.left > wide and other.top - other.bottom > wide:
                limit = wide_space
            dx = other.left - right
            if left - other.right > dx:
                dx = left - other.right
            if dx >= limit:
                continue
            dy = other.bottom - top
            if bottom - other.top > dy:
                dy = bottom - other.top
            if dy >= limit:
                continue
            if dx <= 0 or dy <= 0 or dx * dx + dy * dy < limit * limit:
                found += 1
        return found

    def access_clash(self, keepout, net):
        """How many Metal2 shapes of other routed nets come nearer a pin's access landing than the Metal2 space."""
        space = self.rules.space[METAL2]
        return sum(1 for other, owner in self.routed[METAL2].near(keepout, self.reach)
                   if owner != net and too_close(keepout, other, space))

    def cut_clash(self, kind, cut, net):
        """(same net too close, other nets too close) among routed cuts of one kind."""
        space = self.rules.contact_space if kind == "Cont" else self.rules.via_space
        owners = [owner for other, owner in self.routed_cuts[kind].near(cut.grown(space), self.reach)
                  if other != cut and too_close(cut, other, space)]
        return net in owners, sum(1 for owner in owners if owner != net)

    def wire(self, layer, a, b):
        half = self.rules.half[layer]
        return Rect(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)

    # structures

    def cut(self, x, y, kind):
        return centred(x, y, self.rules.via if kind == "Via1" else self.rules.contact, self.rules.grid)

    def landings(self, cut):
        """Metal1 over a contact cut, with its end caps along either axis."""
        side, end = self.rules.contact_metal1
        return cut.grown(side, end), cut.grown(end, side)

    def contact_at(self, x, y, net):
        """A poly contact at (x, y) legal against the placement: (cut, pad, landings) or None."""
        key = ("contact", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = self.cut(x, y, "Cont")
            pad = cut.grown(rules.poly_enclosure)
            found = None
            # Gat.d plus Cnt.d already keeps the cut 140 nm from Activ with the kit's values, which is
            # Cnt.e itself, so a lowered Cnt.e changes nothing; the test stays for a table where Cnt.e is larger.
            if (all(cut.gap(other) >= rules.contact_space
                    for other, _ in self.fixed_cuts["Cont"].near(cut.grown(rules.contact_space), self.reach))
                    and all(cut.gap(other) >= rules.contact_to_diffusion and not cut.overlaps(other)
                            for other, _ in self.diffusion.near(cut.grown(rules.contact_to_diffusion), self.reach))
                    and self.hard(POLY, pad, net)):
                landings = [landing for landing in self.landings(cut) if self.hard(METAL1, landing, net)]
                found = (cut, pad, landings) if landings else None
            self.cache[key] = found
        return self.cache[key]

    def via_at(self, x, y, net):
        key = ("via", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = self.cut(x, y, "Via1")
            side, end = rules.via_metal1
            lowers = [rect for rect in (cut.grown(side, end), cut.grown(end, side)) if self.hard(METAL1, rect, net)]
            side, end = rules.via_metal2
            uppers = [rect for rect in (cut.grown(side, end), cut.grown(end, side)) if self.hard(METAL2, rect, net)]
            fine = all(cut.gap(other) >= rules.via_space
                       for other, _ in self.fixed_cuts["Via1"].near(cut.grown(rules.via_space), self.reach))
            self.cache[key] = (cut, lowers, uppers) if fine and lowers and uppers else None
        return self.cache[key]

    def site_at(self, x, y, net):
        """A diffusion contact at a junction's site: (cut, landings) or None."""
        key = ("site", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = self.cut(x, y, "Cont")
            landings = [landing for landing in self.landings(cut) if self.hard(METAL1, landing, net)]
            self.cache[key] = (cut, landings) if landings else None
        return self.cache[key]

    def structure(self, kind, x, y, net):
        """The chosen shapes of a contact, via or site, and how many conflicts they make now."""
        if kind == "site":
            cut, landings = self.site_at(x, y, net)
            landing = min(landings, key=lambda rect: self.soft(METAL1, rect, net))
            same, others = self.cut_clash("Cont", cut, net)
            return [Shape("Cont", cut, net, "contact"), Shape("Metal1", landing, net, "pad")], same, others + self.soft(METAL1, landing, net)
        if kind == "contact":
            cut, pad, landings = self.contact_at(x, y, net)
            landing = min(landings, key=lambda rect: self.soft(METAL1, rect, net))
            same, others = self.cut_clash("Cont", cut, net)
            return ([Shape("Cont", cut, net, "contact"), Shape("GatPoly", pad, net, "pad"), Shape("Metal1", landing, net, "pad")],
                    same, others + self.soft(POLY, pad, net) + self.soft(METAL1, landing, net))
        cut, lowers, uppers = self.via_at(x, y, net)
        lower = min(lowers, key=lambda rect: self.soft(METAL1, rect, net))
        upper = min(uppers, key=lambda rect: self.soft(METAL2, rect, net))
        same, others = self.cut_clash("Via1", cut, net)
        return ([Shape("Via1", cut, net, "via"), Shape("Metal1", lower, net, "pad"), Shape("Metal2", upper, net, "pad")],
                same, others + self.soft(METAL1, lower, net) + self.soft(METAL2, upper, net))

    # search

    def penalty(self, key, conflicts):
        return int((conflicts * self.pressure + self.history[key]) * 1000)

    def legal_moves(self, node, net, layers):
        """Moves that the placement allows, cached: (next node, base cost, layer or structure kind, shape)."""
        key = (node, net, layers)
        found = self.moves.get(key)
        if found is not None:
            return found
        found = []
        layer, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                a, b = (self.xs[i], self.ys[j]), (self.xs[ni], self.ys[nj])
                rect = self.wire(layer, a, b)
                if self.hard(layer, rect, net):
                    found.append(((layer, ni, nj), (abs(a[0] - b[0]) + abs(a[1] - b[1])) * WIRE_COST[layer], layer, rect))
        x, y = self.xs[i], self.ys[j]
        if ((layer == POLY and METAL1 in layers) or (layer == METAL1 and POLY in layers)) and self.contact_at(x, y, net):
            found.append(((METAL1 if layer == POLY else POLY, i, j), CONTACT_COST, "contact", None))
        if layer in (METAL1, METAL2) and METAL2 in layers and self.via_at(x, y, net):
            found.append(((METAL2 if layer == METAL1 else METAL1, i, j), VIA_COST, "via", None))
        self.moves[key] = found
        return found

    def search(self, net, sources, targets, layers, extra=None):
        """Cheapest path from any source node to any target node; extra adds a cost on reaching a target."""
        extra = extra or {}
        layers = frozenset(layers)
        spots = [(self.xs[i], self.ys[j]) for _, i, j in targets]
        low_x, high_x = min(x for x, _ in spots), max(x for x, _ in spots)
        low_y, high_y = min(y for _, y in spots), max(y for _, y in spots)

        def guess(node):
            x, y = self.xs[node[1]], self.ys[node[2]]
            return max(0, low_x - x, x - high_x) + max(0, low_y - y, y - high_y)

        queue = [(guess(node), 0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        best = {node: 0 for node in sources}
        back, done = {}, set()
        while queue:
            _, cost, node = heapq.heappop(queue)
            if node in done:
                continue
            done.add(node)
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            x, y = self.xs[node[1]], self.ys[node[2]]
            before = back.get(node)
            heading = (node[1] - before[1], node[2] - before[2]) if before and before[0] == node[0] else None
            for after, base, kind, rect in self.legal_moves(node, net, layers):
                if after in done:
                    continue
                if isinstance(kind, int):
                    conflicts = self.soft(kind, rect, net)
                    if heading and heading != (after[1] - node[1], after[2] - node[2]):
                        base += BEND_COST[kind]
                else:
                    if (x, y) in self.banned:
                        continue
                    _, same, conflicts = self.structure(kind, x, y, net)
                    if same:
                        continue
                total = cost + base + self.penalty(after, conflicts) + extra.get(after, 0)
                if total < best.get(after, 1 << 62):
                    best[after] = total
                    back[after] = node
                    heapq.heappush(queue, (total + guess(after), total, after))
        return None

    def clean_search(self, net, sources, targets, layers, extra=None):
        """A path whose cuts keep their spaces to each other; a cut that would not is banned and the search repeated."""
        self.banned = set()
        try:
            for _ in range(SEARCHES):
                path = self.search(net, sources, targets, layers, extra)
                if path is None:
                    return None
                clash = self.clashing_cut(path)
                if clash is None:
                    return path
                self.banned.add(clash)
            return None
        finally:
            self.banned = set()

    def clashing_cut(self, path):
        cuts = []
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = self.xs[a[1]], self.ys[a[2]]
                kind = "Via1" if METAL2 in (a[0], b[0]) else "Cont"
                space = self.rules.via_space if kind == "Via1" else self.rules.contact_space
                cut = self.cut(x, y, kind)
                if any(other_kind == kind and cut.gap(other) < space for other_kind, other in cuts):
                    return (x, y)
                cuts.append((kind, cut))
        return None

    def nodes_on(self, layer, rect, net):
        """Grid nodes of a layer inside a shape whose own wire box is legal there and spans the shape across one axis.

        A node box that hung over the shape's side would meet it in a neck wherever a wire arrived,
        while one that runs past the end of a gate stripe is how a stripe is reached clear of Activ.
        """
        found = set()
        for i, x in enumerate(self.xs):
            if rect.left <= x <= rect.right:
                for j, y in enumerate(self.ys):
                    box = self.wire(layer, (x, y), (x, y))
                    across = rect.left <= box.left and box.right <= rect.right or rect.bottom <= box.bottom and box.top <= rect.top
                    if rect.bottom <= y <= rect.top and across and self.hard(layer, box, net):
                        found.add((layer, i, j))
        return found

    def site_nodes(self, junction, net):
        """Metal1 nodes over a junction's contact sites whose contact and landing fit."""
        i = self.column.get(junction.x)
        return {(METAL1, i, self.row[y]) for y in junction.sites if i is not None and y in self.row and self.site_at(junction.x, y, net)}

    # nets

    def route(self, net, groups, sites, pins, layers):
        """Join the terminal groups, then reach one pin bar if the net needs one."""
        self.unroute(net)
        route = Route(net)
        groups = [group for group in groups if group]
        tree = set(groups[0]) if groups else set()
        left = groups[1:]
        while left:
            path = self.clean_search(net, tree, set().union(*left), layers)
            if path is None:
                raise RouteError(net, f"no path within {', '.join(LAYERS[layer] for layer in sorted(layers))}")
            reached = next(group for group in left if path[-1] in group)
            left = [group for group in left if group is not reached]
            tree |= set(path) | reached
            self.lay(route, path, sites)
        if pins:
            targets, cost, bar_of, keepouts_of = set(), {}, {}, {}
            for bar, nodes, keepouts in pins:
                keepouts_of[bar] = keepouts
                clashes = self.soft(METAL1, bar, net) + sum(self.access_clash(keepout, net) for keepout in keepouts)
                price = self.penalty(("pin", bar), clashes)
                for node in nodes:
                    if node not in cost or price < cost[node]:
                        cost[node], bar_of[node] = price, bar
                targets |= nodes
            path = self.clean_search(net, tree, targets, layers, cost) if tree else [min(targets, key=lambda node: (cost[node], node))]
            if path is None:
                raise RouteError(net, "no path to any pin position")
            route.pin = bar_of[path[-1]]
            self.lay(route, path, sites)
            shape = Shape("Metal1", route.pin, net, "pin")
            route.shapes.append(shape)
            self.enter(shape)
            self.keepouts[net] = keepouts_of[route.pin]
            for keepout in self.keepouts[net]:
                self.access.add(keepout, net)
            self.changed(net)
        route.nodes |= tree
        self.routes[net] = route
        return route

    def lay(self, route, path, sites):
        net = route.net
        for end in {path[0], path[-1]}:
            if end in sites and end not in route.landed:
                route.landed.add(end)
                made, _, _ = self.structure("site", self.xs[end[1]], self.ys[end[2]], net)
                for shape in made:
                    self.enter(shape)
                route.shapes += made
        for a, b in runs(path):
            (la, ia, ja), (lb, ib, jb) = a, b
            pa, pb = (self.xs[ia], self.ys[ja]), (self.xs[ib], self.ys[jb])
            if la == lb:
                made = [Shape(LAYERS[la], self.wire(la, pa, pb), net, "wire")]
            else:
                made, _, _ = self.structure("via" if METAL2 in (la, lb) else "contact", pa[0], pa[1], net)
            for shape in made:
                self.enter(shape)
            route.shapes += made
        route.nodes |= set(path)

    def unroute(self, net):
        for index in self.routed + list(self.routed_cuts.values()) + [self.access]:
            index.remove_net(net)
        self.keepouts.pop(net, None)
        self.changed(net)
        self.routes.pop(net, None)

    def conflicts(self):
        """{net: its routed shapes that break a space to another routed net}."""
        found = defaultdict(list)
        for net, route in self.routes.items():
            for shape in route.shapes:
                if shape.layer in LAYER_OF:
                    if self.soft(LAYER_OF[shape.layer], shape.rect, net):
                        found[net].append(shape)
                elif shape.layer in self.routed_cuts and self.cut_clash(shape.layer, shape.rect, net)[1]:
                    found[net].append(shape)
            for keepout in self.keepouts.get(net, ()):
                if self.access_clash(keepout, net):
                    found[net].append(Shape("Metal2", keepout, net, "access"))
        return found

    def settle(self):
        """Mend every net, then {net: what still breaks a space to another net, or leaves a neck or notch}."""
        found = self.conflicts()
        for net in sorted(self.routes):
            _, faults = self.mend(net)
            found[net] += faults
        return {net: items for net, items in found.items() if items}

    def negotiate(self, order, groups, sites, pins, layers, passes):
        """Route every net until no conflict remains: (routes, conflicting nets of the last pass)."""
        found = {}
        for number in range(passes):
            self.passes = number + 1
            for net in order:
                self.route(net, groups[net], sites.get(net, {}), pins.get(net, []), layers)
            found = self.settle()
            if not found:
                return self.routes, {}
            for net in found:
                for node in self.routes[net].nodes:
                    self.history[node] += 0.2
                if self.routes[net].pin is not None:
                    self.history[("pin", self.routes[net].pin)] += 0.5
            self.pressure *= 1.6
            order = sorted(order, key=lambda net: (-len(found.get(net, ())), order.index(net)))
        return self.routes, found

    def faults(self, net):
        """Necks and notches that this net leaves on each layer once its shapes are merged as drawn.

        The merge fills a straight gap under the space, so what is left is an overlap at a corner
        narrower than the width, or a gap between corners under the space.
        """
        found = []
        for layer in (POLY, METAL1, METAL2):
            region = merged_region(self.shapes_of(layer, net), self.rules.space[layer])
            pairs = list(region.width_check(self.rules.width[layer], False, db.Metrics.Euclidian).each())
            pairs += list(region.space_check(self.rules.space[layer], False, db.Metrics.Euclidian).each())
            for pair in pairs:
                box = pair.bbox()
                found.append((layer, Rect(box.left, box.bottom, box.right, box.top)))
        return found

    def shapes_of(self, layer, net):
        return list(dict.fromkeys(other for index in (self.fixed[layer], self.routed[layer]) for items in index.bins.values()
                                  for other, owner in items if owner == net))

    def mend(self, net):
        """Cover each neck or notch of a net with a patch that keeps every space: (patches laid, faults left)."""
        route, laid = self.routes[net], 0
        for _ in range(MENDS):
            faults = self.faults(net)
            if not faults:
                return laid, []
            patched = False
            for layer, spot in faults:
                for patch in self.patches(layer, spot):
                    if self.fits(layer, patch, net) and len(self.faults_with(net, layer, patch)) < len(faults):
                        shape = Shape(LAYERS[layer], patch, net, "patch")
                        self.enter(shape)
                        route.shapes.append(shape)
                        laid += 1
                        patched = True
                        break
                if patched:
                    break
            if not patched:
                break
        return laid, self.faults(net)

    def faults_with(self, net, layer, patch):
        shape = Shape(LAYERS[layer], patch, net, "patch")
        self.enter(shape)
        try:
            return self.faults(net)
        finally:
            self.routed[layer].remove(patch, net)
            self.changed(net)

    def patches(self, layer, spot):
        """Rectangles over a fault, smallest first: grown to the width each way, then by the width all round.

        The checks measure corners on the diagonal, so a fault's box can end off the grid; it is widened onto it first.
        """
        grid, width = self.rules.grid, self.rules.width[layer]
        spot = Rect(spot.left // grid * grid, spot.bottom // grid * grid, -(-spot.right // grid) * grid, -(-spot.top // grid) * grid)
        wide = max(0, width - spot.width), max(0, width - spot.height)
        grown = spot.grown(-(-wide[0] // (2 * grid)) * grid, -(-wide[1] // (2 * grid)) * grid)
        return list(dict.fromkeys([grown, spot.grown(-(-width // (2 * grid)) * grid), spot.grown(width)]))

    def fits(self, layer, rect, net):
        return self.hard(layer, rect, net) and not self.soft(layer, rect, net)

    # area rules

    def grow(self):
        """Grow every island smaller than its area rule along one of its own shapes, keeping every space.

        Returns the Activ added, which belongs to the placement; routed layers go into their net's route.
        """
        added = []
        for layer in (POLY, METAL1, METAL2):
            for net in sorted(self.routes):
                route = self.routes[net]
                for island in self.islands(layer, net):
                    rect = self.enlarged(island, self.rules.least_area[layer], lambda one: self.fits(layer, one, net), net, LAYERS[layer])
                    shape = Shape(LAYERS[layer], rect, net, "grown")
                    self.enter(shape)
                    route.shapes.append(shape)
        activ = [shape.rect for shape in self.placed if shape.layer == "Activ" and shape.net is None]
        ties = [shape.rect for shape in self.placed if shape.layer == "Activ" and shape.net is not None]
        for island in small_islands(activ, self.rules.diffusion_area, 0):
            others = [rect for rect in activ + ties if rect not in island]
            rect = self.enlarged(island, self.rules.diffusion_area, lambda one: self.activ_fits(one, others, activ + ties), None, "Activ")
            shape = Shape("Activ", rect, None, "diffusion")
            self.diffusion.add(rect, None)
            activ.append(rect)
            added.append(shape)
        return added

    def islands(self, layer, net):
        return small_islands(self.shapes_of(layer, net), self.rules.least_area[layer], self.rules.space[layer])

    def enlarged(self, island, least, fits, net, layer):
        """One of the island's rectangles stretched along its length until the island meets the area rule."""
        grid, area = self.rules.grid, union_area(island, 0)
        for rect in sorted(island, key=lambda one: (-max(one.width, one.height), one.left, one.bottom)):
            across = min(rect.width, rect.height)
            for stretch in stretches(rect, -(-(least - area) // (across * grid)) * grid, grid):
                for _ in range(GROWTH_STEPS):
                    if union_area(island + [stretch], 0) >= least:
                        break
                    stretch = extended(stretch, rect, grid)
                if union_area(island + [stretch], 0) >= least and fits(stretch):
                    return stretch
        spot = island[0].centre
        raise RouteError(net, f"a {layer} island of {area / 1e6:.4f} um2 near ({spot[0] / 1000:g}, {spot[1] / 1000:g}) um "
                               f"can't grow to {least / 1e6:g} um2 without breaking a space")

    def activ_fits(self, rect, others, activ):
        """Activ that keeps Act.b to other diffusion, Gat.d to GatPoly and Cnt.e to contacts on GatPoly."""
        rules = self.rules
        if not self.bounds[ACTIV].contains(rect):
            return False
        if any(rect.gap(other) < rules.diffusion_space for other in others):
            return False
        poly = [other for index in (self.fixed[POLY], self.routed[POLY])
                for other, _ in index.near(rect.grown(rules.poly_to_diffusion), self.reach)]
        if any(rect.overlaps(other) or rect.gap(other) < rules.poly_to_diffusion for other in poly):
            return False
        cuts = [other for index in (self.fixed_cuts["Cont"], self.routed_cuts["Cont"])
                for other, _ in index.near(rect.grown(rules.contact_to_diffusion), self.reach)]
        on_poly = [cut for cut in cuts if not any(one.contains(cut) for one in activ)]
        return all(rect.gap(cut) >= rules.contact_to_diffusion for cut in on_poly)

    def fill(self, junctions):
        """Add every further contact site whose cut and landing fit, joined to the route's landings by a strap."""
        for junction in junctions:
            route = self.routes.get(junction.net)
            if route is None:
                continue
            net, x, sites = junction.net, junction.x, sorted(junction.sites)
            used = sorted(self.ys[node[2]] for node in route.landed if self.xs[node[1]] == x and self.ys[node[2]] in sites)
            if not used:
                continue

            def strap(low, high):
                side, end = self.rules.contact_metal1
                return self.cut(x, low, "Cont").union(self.cut(x, high, "Cont")).grown(side, end)

            def fits(low, high):
                rect = strap(low, high)
                return self.hard(METAL1, rect, net) and not self.soft(METAL1, rect, net)

            low, high = used[0], used[-1]
            if not fits(low, high):
                continue
            for direction in (-1, 1):
                while True:
                    index = sites.index(low if direction < 0 else high) + direction
                    if not 0 <= index < len(sites) or not self.site_at(x, sites[index], net):
                        break
                    trial = (sites[index], high) if direction < 0 else (low, sites[index])
                    if not fits(*trial) or self.cut_clash("Cont", self.cut(x, sites[index], "Cont"), net)[1]:
                        break
                    low, high = trial
            made = [Shape("Metal1", strap(low, high), net, "strap")]
            made += [Shape("Cont", self.cut(x, y, "Cont"), net, "contact") for y in sites
                     if low <= y <= high and y not in used]
            for shape in made:
                self.enter(shape)
            route.shapes += made
