"""Negotiated maze routing on GatPoly, Metal1 and Metal2 over a grid taken from the placement.

Every net is routed against the placed shapes as hard obstacles and against the other nets'
routes at a cost that rises each pass, until no two nets break a spacing rule (PathFinder).
A diffusion junction offers a column of contact sites; a route lands on one of them, and the
other sites are filled afterwards wherever their Metal1 fits.
"""

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

from .errors import ForgeError
from .geometry import Rect
from .place import Shape

LAYERS = ("GatPoly", "Metal1", "Metal2")
POLY, METAL1, METAL2 = range(3)
LAYER_OF = {"GatPoly": POLY, "Metal1": METAL1, "Metal2": METAL2}
BIN = 600
WIRE_COST = (3, 1, 6)
CONTACT_COST = 600
VIA_COST = 6000


class RouteError(ForgeError):
    def __init__(self, net, message):
        self.net = net
        super().__init__(f"net {net}: {message}")


@dataclass
class Rules:
    """Widths, spaces and enclosures in nm, by layer."""
    width: tuple
    space: tuple
    wide_space: int
    wide_width: int
    poly_to_diffusion: int
    contact: int
    contact_space: int
    contact_to_diffusion: int
    poly_enclosure: int
    metal1_endcap: int
    via: int
    via_space: int
    via_metal1: tuple
    via_metal2: tuple


def rules_from(geometry):
    return Rules(
        width=(geometry.gat_a, geometry.m1_a, geometry.m2_a),
        space=(geometry.gat_b, geometry.m1_b, geometry.m2_b),
        wide_space=geometry.m1_e, wide_width=geometry.m1_e_w,
        poly_to_diffusion=geometry.gat_d,
        contact=geometry.cnt_a, contact_space=geometry.cnt_b, contact_to_diffusion=geometry.cnt_e,
        poly_enclosure=geometry.cnt_d, metal1_endcap=geometry.m1_c1,
        via=geometry.v1_a, via_space=geometry.v1_b,
        via_metal1=(geometry.v1_c, geometry.v1_c1), via_metal2=(geometry.m2_c, geometry.m2_c1))


class Index:
    """Rectangles in square bins, for spacing queries."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, rect, net):
        item = (rect, net)
        for kx in range(rect.left // BIN - 1, rect.right // BIN + 2):
            for ky in range(rect.bottom // BIN - 1, rect.top // BIN + 2):
                self.bins[kx, ky].append(item)

    def near(self, rect):
        if rect.right // BIN == rect.left // BIN and rect.top // BIN == rect.bottom // BIN:
            return self.bins.get((rect.left // BIN, rect.bottom // BIN), ())
        seen, found = set(), []
        for kx in range(rect.left // BIN, rect.right // BIN + 1):
            for ky in range(rect.bottom // BIN, rect.top // BIN + 1):
                for item in self.bins.get((kx, ky), ()):
                    if id(item) not in seen:
                        seen.add(id(item))
                        found.append(item)
        return found

    def remove_net(self, net):
        for key in self.bins:
            self.bins[key] = [item for item in self.bins[key] if item[1] != net]


def too_close(rect, other, space):
    """Whether two rectangles are nearer than space, by the Euclidean measure the deck uses."""
    dx = max(other.left - rect.right, rect.left - other.right)
    if dx >= space:
        return False
    dy = max(other.bottom - rect.top, rect.bottom - other.top)
    if dy >= space:
        return False
    if dx <= 0 or dy <= 0:
        return True
    return dx * dx + dy * dy < space * space


@dataclass
class Route:
    net: str
    shapes: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    pin: Rect = None
    landed: set = field(default_factory=set)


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
    def __init__(self, shapes, rules, xs, ys, area):
        self.rules = rules
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.column = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: j for j, y in enumerate(self.ys)}
        self.area = area
        self.fixed = [Index(), Index(), Index()]
        self.fixed_cuts = {"Cont": Index(), "Via1": Index()}
        self.diffusion = Index()
        self.routed = [Index(), Index(), Index()]
        self.routed_cuts = {"Cont": Index(), "Via1": Index()}
        self.cache, self.moves = {}, {}
        self.banned = set()
        for shape in shapes:
            self.fix(shape)
        self.routes = {}
        self.history = defaultdict(float)
        self.pressure = 1.0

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
        elif shape.layer in self.routed_cuts:
            self.routed_cuts[shape.layer].add(shape.rect, shape.net)

    # spacing

    def space(self, layer, other):
        if layer == METAL1 and other.right - other.left > self.rules.wide_width and other.top - other.bottom > self.rules.wide_width:
            return max(self.rules.space[layer], self.rules.wide_space)
        return self.rules.space[layer]

    def hard(self, layer, rect, net):
        """Whether a shape of this net keeps its spaces to everything placed and stays in the cell."""
        key = (layer, rect, net)
        found = self.cache.get(key)
        if found is None:
            found = self.area[layer].contains(rect) and not any(
                owner != net and too_close(rect, other, self.space(layer, other)) for other, owner in self.fixed[layer].near(rect))
            if found and layer == POLY:
                found = all(not rect.overlaps(other) and rect.gap(other) >= self.rules.poly_to_diffusion
                            for other, _ in self.diffusion.near(rect))
            self.cache[key] = found
        return found

    def soft(self, layer, rect, net):
        """How many shapes of other routed nets this shape comes too close to."""
        space = self.space
        return sum(1 for other, owner in self.routed[layer].near(rect) if owner != net and too_close(rect, other, space(layer, other)))

    def cut_clash(self, kind, cut, net):
        """(same net too close, other nets too close) among routed cuts of one kind."""
        space = self.rules.contact_space if kind == "Cont" else self.rules.via_space
        owners = [owner for other, owner in self.routed_cuts[kind].near(cut.grown(space)) if other != cut and too_close(cut, other, space)]
        return net in owners, sum(1 for owner in owners if owner != net)

    def wire(self, layer, a, b):
        half = self.rules.width[layer] // 2
        return Rect(min(a[0], b[0]) - half, min(a[1], b[1]) - half, max(a[0], b[0]) + half, max(a[1], b[1]) + half)

    # structures

    def contact_at(self, x, y, net):
        """A poly contact at (x, y) legal against the placement: (cut, pad, landings) or None."""
        key = ("contact", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = Rect.around(x, y, rules.contact // 2)
            pad = cut.grown(rules.poly_enclosure)
            found = None
            if (all(cut.gap(other) >= rules.contact_space for other, _ in self.fixed_cuts["Cont"].near(cut.grown(rules.contact_space)))
                    and all(cut.gap(other) >= rules.contact_to_diffusion and not cut.overlaps(other)
                            for other, _ in self.diffusion.near(cut.grown(rules.contact_to_diffusion)))
                    and self.hard(POLY, pad, net)):
                landings = [landing for landing in (cut.grown(0, rules.metal1_endcap), cut.grown(rules.metal1_endcap, 0))
                            if self.hard(METAL1, landing, net)]
                found = (cut, pad, landings) if landings else None
            self.cache[key] = found
        return self.cache[key]

    def via_at(self, x, y, net):
        key = ("via", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = Rect.around(x, y, rules.via // 2)
            side = max(rules.via_metal2[0], (rules.width[METAL2] - rules.via) // 2)
            lowers = [rect for rect in (cut.grown(rules.via_metal1[0], rules.via_metal1[1]), cut.grown(rules.via_metal1[1], rules.via_metal1[0]))
                      if self.hard(METAL1, rect, net)]
            uppers = [rect for rect in (cut.grown(side, rules.via_metal2[1]), cut.grown(rules.via_metal2[1], side)) if self.hard(METAL2, rect, net)]
            fine = all(cut.gap(other) >= rules.via_space for other, _ in self.fixed_cuts["Via1"].near(cut.grown(rules.via_space)))
            self.cache[key] = (cut, lowers, uppers) if fine and lowers and uppers else None
        return self.cache[key]

    def site_at(self, x, y, net):
        """A diffusion contact at a junction's site: (cut, landings) or None."""
        key = ("site", x, y, net)
        if key not in self.cache:
            rules = self.rules
            cut = Rect.around(x, y, rules.contact // 2)
            landings = [landing for landing in (cut.grown(0, rules.metal1_endcap), cut.grown(rules.metal1_endcap, 0))
                        if self.hard(METAL1, landing, net)]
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
            for after, base, kind, rect in self.legal_moves(node, net, layers):
                if after in done:
                    continue
                if isinstance(kind, int):
                    conflicts = self.soft(kind, rect, net)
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
            for _ in range(20):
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
                size, space = (self.rules.via, self.rules.via_space) if kind == "Via1" else (self.rules.contact, self.rules.contact_space)
                cut = Rect.around(x, y, size // 2)
                if any(other_kind == kind and cut.gap(other) < space for other_kind, other in cuts):
                    return (x, y)
                cuts.append((kind, cut))
        return None

    def nodes_on(self, layer, rect, net):
        """Grid nodes of a layer inside a shape whose own wire box is legal there."""
        found = set()
        for i, x in enumerate(self.xs):
            if rect.left <= x <= rect.right:
                for j, y in enumerate(self.ys):
                    if rect.bottom <= y <= rect.top and self.hard(layer, self.wire(layer, (x, y), (x, y)), net):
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
            targets, cost, bar_of = set(), {}, {}
            for bar, nodes in pins:
                price = self.penalty(("pin", bar), self.soft(METAL1, bar, net))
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
        for index in self.routed + list(self.routed_cuts.values()):
            index.remove_net(net)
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
        return found

    def negotiate(self, order, groups, sites, pins, layers, passes):
        """Route every net until no conflict remains: (routes, conflicting nets of the last pass)."""
        found = {}
        for number in range(passes):
            for net in order:
                self.route(net, groups[net], sites.get(net, {}), pins.get(net, []), layers)
            found = self.conflicts()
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
                half = self.rules.contact // 2
                return Rect(x - half, low - half - self.rules.metal1_endcap, x + half, high + half + self.rules.metal1_endcap)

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
                    if not fits(*trial) or self.cut_clash("Cont", Rect.around(x, sites[index], self.rules.contact // 2), net)[1]:
                        break
                    low, high = trial
            made = [Shape("Metal1", strap(low, high), net, "strap")]
            made += [Shape("Cont", Rect.around(x, y, self.rules.contact // 2), net, "contact") for y in sites
                     if low <= y <= high and y not in used]
            for shape in made:
                self.enter(shape)
            route.shapes += made
