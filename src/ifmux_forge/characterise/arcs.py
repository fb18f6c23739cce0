"""Timing arcs of a cell from its catalogue function: which input edge moves the output, in which side states."""

import itertools
from dataclasses import dataclass

from .. import function


@dataclass(frozen=True)
class Arc:
    """One input edge and the output edge it causes in one side state.

    kind is "combinational", "enable" (Z to a level) or "disable" (a level to Z); output is "rise" or
    "fall" for the level reached, or for a disable arc the level left ("rise" for 0 to Z, as Liberty's
    cell_rise of a three_state_disable group).
    """
    pin: str
    edge: str
    output: str
    side: tuple
    kind: str = "combinational"

    @property
    def state(self):
        return dict(self.side)

    def label(self):
        side = " ".join(f"{name}={int(level)}" for name, level in self.side)
        return f"{self.pin} {self.edge} {self.kind} {self.output}" + (f" ({side})" if side else "")


def inputs_of(entry):
    names = set(function.parse(entry.function).pins)
    if entry.three_state:
        names |= set(function.parse(entry.three_state).pins)
    return sorted(names)


def states(names):
    """Every assignment of names, in binary counting order with the first name as the high bit."""
    for levels in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, levels))


def output_of(entry, values):
    """True, False, or None where the three-state condition turns the driver off."""
    if entry.three_state and function.parse(entry.three_state).evaluate(values):
        return None
    return function.parse(entry.function).evaluate(values)


def arcs_of(entry):
    """Every arc of the cell, in a fixed order: by pin, then side state, then input edge."""
    names = inputs_of(entry)
    found = []
    for pin in names:
        others = [name for name in names if name != pin]
        for side in states(others):
            low = output_of(entry, {**side, pin: False})
            high = output_of(entry, {**side, pin: True})
            if low == high:
                continue
            key = tuple(sorted(side.items()))
            for edge, before, after in (("rise", low, high), ("fall", high, low)):
                if before is not None and after is not None:
                    found.append(Arc(pin, edge, "rise" if after else "fall", key))
                elif after is not None:
                    found.append(Arc(pin, edge, "rise" if after else "fall", key, "enable"))
                else:
                    found.append(Arc(pin, edge, "rise" if not before else "fall", key, "disable"))
    return found


def sense(arcs):
    """Liberty's timing_sense of a group of arcs of one pin."""
    senses = {(arc.edge == "rise") == (arc.output == "rise") for arc in arcs}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def groups(arcs):
    """Arcs grouped as Liberty groups them: {(pin, kind): {output edge: [arcs]}}, in a fixed order."""
    found = {}
    for arc in arcs:
        found.setdefault((arc.pin, arc.kind), {}).setdefault(arc.output, []).append(arc)
    return found
