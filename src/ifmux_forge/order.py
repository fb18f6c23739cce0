"""Diffusion chains by Euler trails, and the pairing of PMOS and NMOS gate columns."""

from dataclasses import dataclass

from .errors import ForgeError

LIMIT = 4000
ARRANGEMENTS = 24


@dataclass(frozen=True)
class Placed:
    finger: object
    flipped: bool

    @property
    def left(self):
        return self.finger.drain if self.flipped else self.finger.source

    @property
    def right(self):
        return self.finger.source if self.flipped else self.finger.drain


@dataclass(frozen=True)
class Chain:
    devices: tuple

    @property
    def nets(self):
        return (self.devices[0].left,) + tuple(one.right for one in self.devices)


@dataclass
class Arrangement:
    columns: list
    rows: dict
    cost: tuple
    breaks: int = 0
    shared: int = 0


def chains(fingers, limit=LIMIT):
    """Every way to cover the devices with the fewest chains of shared diffusion, in a fixed order."""
    fingers = sorted(fingers, key=lambda one: one.name)
    if not fingers:
        return [()]
    found, best = [], [len(fingers) + 1]
    incident = {}
    for index, one in enumerate(fingers):
        incident.setdefault(one.source, []).append(index)
        incident.setdefault(one.drain, []).append(index)
    vertices = sorted(incident)

    def least_chains(left):
        """A lower bound: odd vertices over two, at least one chain per group of devices."""
        if not left:
            return 0
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        degree = {}
        for index in left:
            one = fingers[index]
            degree[one.source] = degree.get(one.source, 0) + 1
            degree[one.drain] = degree.get(one.drain, 0) + 1
            parent[root(one.source)] = root(one.drain)
        groups = {}
        for net, count in degree.items():
            groups.setdefault(root(net), []).append(count % 2)
        return sum(max(1, sum(odd) // 2) for odd in groups.values())

    def walk(left, done, current, at):
        if len(found) >= limit:
            return
        onward = [index for index in sorted(left) if at is not None and at in (fingers[index].source, fingers[index].drain)]
        if len(done) + bool(current) + least_chains(left) - bool(onward) > best[0]:
            return
        if not left:
            result = tuple(done) + ((Chain(tuple(current)),) if current else ())
            if len(result) < best[0]:
                best[0] = len(result)
                found.clear()
            found.append(result)
            return
        for index in onward:
            one = fingers[index]
            flipped = one.source != at
            walk(left - {index}, done, current + [Placed(one, flipped)], one.source if flipped else one.drain)
        if onward:
            return
        closed = done + ([Chain(tuple(current))] if current else [])
        for start in vertices:
            for index in sorted(left):
                one = fingers[index]
                if start not in (one.source, one.drain):
                    continue
                flipped = one.source != start
                walk(left - {index}, closed, [Placed(one, flipped)], one.source if flipped else one.drain)

    walk(frozenset(range(len(fingers))), [], [], None)
    unique = list(dict.fromkeys(found))
    return unique


def align(top, bottom):
    """Least-cost alignment of two gate-net sequences: (cost, [(top index or None, bottom index or None)])."""
    rows, cols = len(top), len(bottom)
    table = [[None] * (cols + 1) for _ in range(rows + 1)]
    table[0][0] = (0, None)
    for i in range(rows + 1):
        for j in range(cols + 1):
            if i == j == 0:
                continue
            options = []
            if i and j:
                step = 0 if top[i - 1] == bottom[j - 1] else 1
                options.append((table[i - 1][j - 1][0] + step, "both"))
            if i:
                options.append((table[i - 1][j][0] + 1, "top"))
            if j:
                options.append((table[i][j - 1][0] + 1, "bottom"))
            table[i][j] = min(options)
    pairs, i, j = [], rows, cols
    while i or j:
        move = table[i][j][1]
        if move == "both":
            pairs.append((i - 1, j - 1))
            i, j = i - 1, j - 1
        elif move == "top":
            pairs.append((i - 1, None))
            i -= 1
        else:
            pairs.append((None, j - 1))
            j -= 1
    return table[rows][cols][0], pairs[::-1]


def rows_of(chosen):
    """Row items: ("diff", net), ("gate", placed), ("break",)."""
    items = []
    for number, chain in enumerate(chosen):
        if number:
            items.append(("break",))
        nets = chain.nets
        items.append(("diff", nets[0]))
        for placed, net in zip(chain.devices, nets[1:]):
            items += [("gate", placed), ("diff", net)]
    return items


def spread(columns):
    """Sum over nets of the span of columns that the net reaches in either row."""
    reach = {}
    for index, (top, bottom) in enumerate(columns):
        for placed in (top, bottom):
            if placed:
                one = placed.finger
                reach.setdefault(one.gate, []).append(index)
                reach.setdefault(placed.left, []).append(index - 0.5)
                reach.setdefault(placed.right, []).append(index + 0.5)
    return sum(max(spots) - min(spots) for spots in reach.values())


def arrangements(fingers, limit=ARRANGEMENTS):
    """The arrangements of least cost, at most limit of them, in a fixed order.

    Least cost is fewest diffusion breaks, then fewest columns whose P and N gates differ, then the
    least gate mismatch; among those, the estimate of Metal1 length and then device names set the order.
    """
    pmos = [one for one in fingers if one.kind == "pmos"]
    nmos = [one for one in fingers if one.kind == "nmos"]
    top_options, bottom_options = chains(pmos), chains(nmos)
    if not top_options or not bottom_options:
        raise ForgeError("no diffusion ordering was found")
    found = {}
    for top in top_options:
        top_gates = [placed for chain in top for placed in chain.devices]
        for bottom in bottom_options:
            bottom_gates = [placed for chain in bottom for placed in chain.devices]
            mismatch, pairs = align([one.finger.gate for one in top_gates], [one.finger.gate for one in bottom_gates])
            columns = [(top_gates[i] if i is not None else None, bottom_gates[j] if j is not None else None) for i, j in pairs]
            shared = sum(1 for a, b in columns if a and b and a.finger.gate == b.finger.gate)
            breaks = max(0, len(top) - 1) + max(0, len(bottom) - 1)
            names = tuple((a.finger.name if a else "", b.finger.name if b else "", a.flipped if a else 0, b.flipped if b else 0)
                          for a, b in columns)
            cost = (breaks, len(columns) - shared, mismatch, spread(columns), names)
            rows = {"pmos": rows_of(top), "nmos": rows_of(bottom)}
            # fingers of one device are interchangeable, so arrangements that differ only in them are one
            key = tuple((a.finger.device if a else "", b.finger.device if b else "", a.flipped if a else 0, b.flipped if b else 0)
                        for a, b in columns)
            key += tuple(tuple(item[1].finger.device if item[0] == "gate" else item[1:] for item in rows[kind]) for kind in rows)
            if key not in found or cost < found[key][0]:
                found[key] = (cost, Arrangement(columns=columns, rows=rows, cost=cost[:4], breaks=breaks, shared=shared))
    ranked = sorted(found.values(), key=lambda item: item[0])
    least = ranked[0][0][:3]
    return [arrangement for cost, arrangement in ranked if cost[:3] == least][:limit]


def arrange(fingers):
    return arrangements(fingers, 1)[0]
