"""Diffusion chains by Euler trails, and the pairing of PMOS and NMOS gate columns."""

from dataclasses import dataclass
from math import isqrt

from .errors import ForgeError

LIMIT = 4000
ARRANGEMENTS = 24
ALIGNMENTS = 20_000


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


def chains(fingers, limit=LIMIT, log=None):
    """Every way to cover the devices with the fewest chains of shared diffusion, in a fixed order, up to limit of them."""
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
    if log and len(found) >= limit:
        log(f"order stage: stopped at {limit} {fingers[0].kind.upper()} chain options")
    return list(dict.fromkeys(found))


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


def kept(tops, bottoms, count):
    """How many of each side's chain options to align so that their product stays within count.

    The smaller side is kept whole where the count allows, and otherwise both sides are cut to a square.
    """
    if tops * bottoms <= count:
        return tops, bottoms
    side = isqrt(count)
    if min(tops, bottoms) >= side:
        return side, side
    if tops < bottoms:
        return tops, count // tops
    return count // bottoms, bottoms


def arrangements(fingers, limit=ARRANGEMENTS, alignments=ALIGNMENTS, log=None):
    """The arrangements of least cost, at most limit of them, in a fixed order.

    Least cost is fewest diffusion breaks, then fewest columns whose P and N gates differ, then the
    least gate mismatch; among those, the estimate of Metal1 length and then device names set the order.
    At most alignments pairs of PMOS and NMOS chain options are aligned, and log (a callable) hears
    of every count that the search stopped at.
    """
    pmos = [one for one in fingers if one.kind == "pmos"]
    nmos = [one for one in fingers if one.kind == "nmos"]
    top_options, bottom_options = chains(pmos, log=log), chains(nmos, log=log)
    if not top_options or not bottom_options:
        raise ForgeError("no diffusion ordering was found")

    tops, bottoms = kept(len(top_options), len(bottom_options), alignments)
    if log and (tops, bottoms) != (len(top_options), len(bottom_options)):
        log(f"order stage: stopped at {tops * bottoms} of {len(top_options) * len(bottom_options)} alignments, "
            f"the first {tops} PMOS by the first {bottoms} NMOS chain options")
    top_options, bottom_options = top_options[:tops], bottom_options[:bottoms]

    # Every option of one side is aligned with many of the other, so its rows and gates are worked out once.
    rows = {"pmos": [rows_of(top) for top in top_options], "nmos": [rows_of(bottom) for bottom in bottom_options]}
    gates = {kind: [[placed for chain in option for placed in chain.devices] for option in options]
             for kind, options in (("pmos", top_options), ("nmos", bottom_options))}
    nets = {kind: [tuple(one.finger.gate for one in option) for option in gates[kind]] for kind in gates}
    alignments_of = {}

    found, least = {}, None
    for top_index, top in enumerate(top_options):
        top_gates = gates["pmos"][top_index]
        for bottom_index, bottom in enumerate(bottom_options):
            bottom_gates = gates["nmos"][bottom_index]
            sequences = (nets["pmos"][top_index], nets["nmos"][bottom_index])
            if sequences not in alignments_of:
                alignments_of[sequences] = align(*sequences)
            mismatch, pairs = alignments_of[sequences]
            columns = [(top_gates[i] if i is not None else None, bottom_gates[j] if j is not None else None) for i, j in pairs]
            shared = sum(1 for a, b in columns if a and b and a.finger.gate == b.finger.gate)
            breaks = max(0, len(top) - 1) + max(0, len(bottom) - 1)

            # only the least of these three is handed over
            prefix = (breaks, len(columns) - shared, mismatch)
            if least is not None and prefix > least:
                continue
            least = prefix

            names = tuple((a.finger.name if a else "", b.finger.name if b else "", a.flipped if a else 0, b.flipped if b else 0)
                          for a, b in columns)
            cost = prefix + (spread(columns), names)
            rows_here = {"pmos": rows["pmos"][top_index], "nmos": rows["nmos"][bottom_index]}
            # fingers of one device are interchangeable, so arrangements that differ only in them are one
            key = tuple((a.finger.device if a else "", b.finger.device if b else "", a.flipped if a else 0, b.flipped if b else 0)
                        for a, b in columns)
            key += tuple(tuple(item[1].finger.device if item[0] == "gate" else item[1:] for item in rows_here[kind])
                         for kind in rows_here)
            if key not in found or cost < found[key][0]:
                found[key] = (cost, Arrangement(columns=columns, rows=rows_here, cost=cost[:4], breaks=breaks, shared=shared))
    ranked = sorted(found.values(), key=lambda item: item[0])
    return [arrangement for cost, arrangement in ranked if cost[:3] == least][:limit]


def arrange(fingers):
    return arrangements(fingers, 1)[0]
