"""Delay, transition and energy tables: the corner points, the load axis, full decks of every side state."""

import re
from dataclasses import dataclass, field

from ..errors import ForgeError
from .arcs import arcs_of
from .decks import SLEW_SHARE, Edge, TransitionDeck

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# The kit's load axis for a drive of one: 0.001 pF, then these shares of 0.3 pF.
FIRST_LOAD = 0.001
LOAD_PER_DRIVE = 0.3
LOAD_SHARES = (0.078, 0.13, 0.216, 0.36, 0.6, 1.0)
# Corner runs see no estimate yet, so they wait this long for the output to settle.
FIRST_SETTLE_NS = 16.0
SETTLE_FACTOR = 3.0
# A disable edge ends when the probe's current falls to this share of its value before the edge.
DISABLE_SHARE = 0.1
LEAST_SETTLE_NS = 0.5
# Rounds of shrinking the top load until the slowest output transition fits the last input index
AXIS_ROUNDS = 3
AXIS_MARGIN = 0.98


def drive(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 1


def load_axis(top):
    return [FIRST_LOAD] + [round(top * share, 6) for share in LOAD_SHARES]


def first_top(name):
    return LOAD_PER_DRIVE * drive(name)


def fit_top(top, first, last, limit=SLEWS[-1]):
    """The top load, in whole fF, at which the slowest transition reaches the last input index, taking the
    transition as straight in the load between first (at FIRST_LOAD) and last (at top); top itself where it fits."""
    if last <= limit:
        return top
    if first > limit:
        raise ForgeError(f"the slowest transition is {first} ns at the first load of {FIRST_LOAD} pF, past the last "
                         f"input index of {limit} ns, so no load axis fits")
    fitted = FIRST_LOAD + (top - FIRST_LOAD) * (limit - first) / (last - first) * AXIS_MARGIN
    return int(fitted * 1000) / 1000


def deck_bound(entry, vdd=1.0):
    """The most decks a cell's characterisation runs at one corner: corner points and full decks of every
    group, each round of the load axis, and the charge and leakage decks."""
    groups = deck_groups(entry, vdd)
    return len(groups) * 2 + len(groups) * len(SLEWS) * AXIS_ROUNDS + 2


@dataclass
class Group:
    """Arcs that share one deck: one pin and one side state, with one or two input edges."""
    pin: str
    side: dict
    arcs: list
    initial: object = None

    @property
    def key(self):
        return (self.pin, tuple(sorted(self.side.items())), tuple(arc.kind for arc in self.arcs),
                tuple(arc.edge for arc in self.arcs))


def deck_groups(entry, vdd):
    """Combinational arcs of one pin and side share a deck, rising first; each three-state arc has its own,
    and an enable arc starts with the output held at the other rail."""
    found = {}
    singles = []
    for arc in arcs_of(entry):
        if arc.kind == "combinational":
            key = (arc.pin, arc.side)
            found.setdefault(key, Group(arc.pin, arc.state, [])).arcs.append(arc)
        else:
            initial = None
            if arc.kind == "enable":
                initial = 0.0 if arc.output == "rise" else vdd
            singles.append(Group(arc.pin, arc.state, [arc], initial))
    groups = list(found.values()) + singles
    for group in groups:
        group.arcs.sort(key=lambda arc: arc.edge != "rise")
    return groups


def deck(cell, vdd, group, slew, loads, settle, title="", threshold=None):
    ramp = slew / SLEW_SHARE
    window = ramp + settle
    edges, start = [], 0.2
    for arc in group.arcs:
        edges.append(Edge(arc, start, ramp, window))
        start += window
    return TransitionDeck(cell, vdd, group.pin, group.side, loads, edges, group.initial, title, threshold)


@dataclass
class Point:
    delay: float
    transition: float
    energy: float


@dataclass
class Table:
    """One arc kind of one pin and output edge: values[slew][load] as the largest over every side state."""
    pin: str
    kind: str
    output: str
    slews: list
    loads: list
    delay: list = None
    transition: list = None
    energy: list = None
    sides: list = field(default_factory=list)

    def keep(self, i, j, point):
        for name in ("delay", "transition", "energy"):
            grid = getattr(self, name)
            if grid is None:
                grid = [[None] * len(self.loads) for _ in self.slews]
                setattr(self, name, grid)
            value = getattr(point, name)
            if value is not None and (grid[i][j] is None or value > grid[i][j]):
                grid[i][j] = value
