"""make lib: characterise every built cell at each corner on its extracted netlist, then write the Liberty."""

import json
import multiprocessing
import os
import sys
from pathlib import Path

from .. import catalogue
from ..errors import ForgeError, load_toml
from . import arcs as arcs_module
from . import spice
from .decks import Cell, capacitances, charge_deck, leakage_deck, leakages
from .tables import (AXIS_MARGIN, AXIS_ROUNDS, DISABLE_SHARE, FIRST_LOAD, FIRST_SETTLE_NS, LEAST_SETTLE_NS, SETTLE_FACTOR, SLEWS,
                     Point, Table, deck, deck_groups, first_top, fit_top, load_axis)

LIMIT_SLEW = SLEWS[-1]


def corners(limits, chosen=None):
    """The corners of the locked limits file, or those whose names start with one of chosen (typ, slow)."""
    data = load_toml(limits, "limits file")
    found = []
    for number, item in enumerate(data.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in item]
        if missing:
            raise ForgeError(f"{limits}: corner {number} has no {', '.join(missing)}")
        try:
            found.append(spice.Corner(str(item["name"]), str(item["process"]), float(item["vdd"]), float(item["temp"])))
        except (TypeError, ValueError):
            raise ForgeError(f"{limits}: corner {item['name']} has a vdd or temp that is no number") from None
    if not found:
        raise ForgeError(f"{limits}: no [[corner]] to characterise")
    if chosen:
        picked = [corner for corner in found if corner.name.split("_")[0] in chosen]
        unknown = sorted(set(chosen) - {corner.name.split("_")[0] for corner in found})
        if unknown:
            raise ForgeError(f"{limits}: no corner named {', '.join(unknown)}; it has "
                             f"{', '.join(corner.name for corner in found)}")
        found = picked
    return found


def cell_of(name, entry, extracted):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise ForgeError(f"{path}: no extracted netlist of {name}; run signoff extract first")
    ports = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            break
    if not ports:
        raise ForgeError(f"{path}: no .subckt {name} line")
    return Cell(name, ports, entry.output, str(path.resolve()), bool(entry.three_state))


def worker_folder(base):
    identity = multiprocessing.current_process()._identity
    return Path(base) / f"worker{identity[0] if identity else 0}"


def simulate(job):
    base, name, text, kit_root = job
    return spice.run(text, worker_folder(base), kit_root, name)


class Runner:
    def __init__(self, base, kit_root, workers):
        self.base, self.kit_root, self.workers = Path(base), kit_root, workers
        self.pool = None
        self.count = 0

    def map(self, decks):
        """Run [(name, text)] and return their measures in order."""
        jobs = [(str(self.base), name, text, self.kit_root) for name, text in decks]
        self.count += len(jobs)
        if self.workers < 2 or len(jobs) < 2:
            return [simulate(job) for job in jobs]
        if self.pool is None:
            from ..synthesis import quiet_worker

            self.pool = multiprocessing.get_context("fork").Pool(self.workers, quiet_worker)
        return self.pool.map(simulate, jobs, chunksize=1)

    def close(self):
        if self.pool is not None:
            self.pool.terminate()
            self.pool.join()


def points(transition_deck, values):
    spice.measured(values, transition_deck.names(), transition_deck.title or transition_deck.cell.name)
    return {(number, index): Point(delay, transition, energy)
            for number, index, delay, transition, energy in transition_deck.results(values)}


def characterise(names, corner, entries, extracted, runner, log=None):
    """Tables, pin capacitances and leakage of each cell at one corner, as dicts ready for JSON."""
    header = spice.header(corner, runner.kit_root)
    vdd = corner.vdd
    cells = {name: cell_of(name, entries[name], extracted) for name in names}
    groups = {name: deck_groups(entries[name], vdd) for name in names}

    # corner points of every deck group, with the cell's first top load
    jobs, keys = [], []
    for name in names:
        top = first_top(name)
        for number, group in enumerate(groups[name]):
            for slew in (SLEWS[0], SLEWS[-1]):
                made = deck(cells[name], vdd, group, slew, [FIRST_LOAD, top], FIRST_SETTLE_NS,
                            f"{name} {corner.name} corner points of {group.pin}")
                jobs.append((f"{name}_{corner.name}_corner_{number}_{slew}", made.text(header)))
                keys.append((name, number, slew, made))
    if log:
        print(f"characterise {corner.name}: {len(jobs)} decks at the corner points of the tables", file=log, flush=True)
    outcome = runner.map(jobs)
    corner_points = {name: {} for name in names}
    thresholds = {name: {} for name in names}
    for (name, number, slew, made), values in zip(keys, outcome):
        for edge, current in made.on_currents(values).items():
            thresholds[name][number] = current * DISABLE_SHARE
        for (edge, index), point in points(made, values).items():
            arc = groups[name][number].arcs[edge]
            corner_points[name][(number, arc, slew, index)] = point

    # load axis and settling time of each cell
    plans = {}
    for name in names:
        found = corner_points[name]
        top = first_top(name)
        slow = [(point.transition, index) for (number, arc, slew, index), point in found.items()
                if slew == LIMIT_SLEW and point.transition is not None]
        top = fit_top(top, max(value for value, index in slow if index == 0),
                      max(value for value, index in slow if index == 1))
        settle = max(LEAST_SETTLE_NS, SETTLE_FACTOR * max(
            point.delay + point.transition for point in found.values() if point.delay is not None))
        if all(point.delay is None for point in found.values()):
            settle = FIRST_SETTLE_NS
        plans[name] = {"top": top, "settle": settle}

    # full decks, the top load shrunk while the slowest transition passes the last input index
    tables = {}
    for round_number in range(AXIS_ROUNDS):
        jobs, keys = [], []
        for name in names:
            if name in tables:
                continue
            plan = plans[name]
            for number, group in enumerate(groups[name]):
                loads = load_axis(plan["top"])
                # a disable delay comes from the probe, so only the energy needs a load
                if all(arc.kind == "disable" for arc in group.arcs):
                    loads = [FIRST_LOAD]
                for i, slew in enumerate(SLEWS):
                    made = deck(cells[name], vdd, group, slew, loads, plan["settle"],
                                f"{name} {corner.name} {group.pin} at {slew} ns", thresholds[name].get(number))
                    jobs.append((f"{name}_{corner.name}_full_{number}_{i}", made.text(header)))
                    keys.append((name, number, i, made))
        if not jobs:
            break
        if log:
            print(f"characterise {corner.name}: round {round_number + 1}, {len(jobs)} full decks", file=log, flush=True)
        outcome = runner.map(jobs)
        built = {}
        for (name, number, i, made), values in zip(keys, outcome):
            for (edge, j), point in points(made, values).items():
                arc = groups[name][number].arcs[edge]
                table_key = (arc.pin, arc.kind, arc.output)
                table = built.setdefault(name, {}).setdefault(table_key, Table(
                    arc.pin, arc.kind, arc.output, list(SLEWS), list(made.loads)))
                table.keep(i, j, point)
                side = dict(arc.side)
                if side not in table.sides:
                    table.sides.append(side)
        for name, found in built.items():
            worst = max((value for table in found.values() if table.transition for value in
                         [table.transition[-1][-1]] if value is not None), default=0.0)
            if worst > LIMIT_SLEW:
                if round_number == AXIS_ROUNDS - 1:
                    raise ForgeError(f"{name} at {corner.name}: the slowest output transition at the top load of "
                                     f"{plans[name]['top']} pF is still {worst:.4g} ns after {AXIS_ROUNDS} rounds, "
                                     f"past the last input index of {LIMIT_SLEW} ns")
                plans[name]["top"] = int(plans[name]["top"] * LIMIT_SLEW / worst * AXIS_MARGIN * 1000) / 1000
                continue
            tables[name] = found

    # pin charge and leakage, one deck each per cell
    jobs, keys = [], []
    for name in names:
        entry, cell = entries[name], cells[name]
        pins = arcs_module.inputs_of(entry)
        cases = []
        for pin in pins:
            others = [other for other in pins if other != pin]
            for side in arcs_module.states(others):
                for edge in ("rise", "fall"):
                    cases.append((pin, side, edge))
        # the three-state output with its driver off
        for side in arcs_module.states(pins):
            if arcs_module.output_of(entry, side) is None:
                for edge in ("rise", "fall"):
                    cases.append((entry.output, side, edge))
        text, expected = charge_deck(cell, vdd, header, cases, FIRST_LOAD)
        jobs.append((f"{name}_{corner.name}_charge", text))
        keys.append(("charge", name, (cases, expected)))
        states = list(arcs_module.states(pins))
        text, sources = leakage_deck(cell, vdd, header, states)
        jobs.append((f"{name}_{corner.name}_leakage", text))
        keys.append(("leakage", name, (states, sources)))
    if log:
        print(f"characterise {corner.name}: {len(jobs)} decks of pin charge and leakage", file=log, flush=True)
    outcome = runner.map(jobs)
    statics = {name: {} for name in names}
    for (kind, name, detail), values in zip(keys, outcome):
        if kind == "charge":
            cases, expected = detail
            spice.measured(values, expected, f"{name} pin charge")
            statics[name]["charge"] = list(zip(cases, capacitances(values, cases, vdd)))
        else:
            states, sources = detail
            spice.measured(values, [f"l_{source}" for _, source, _ in sources], f"{name} leakage")
            statics[name]["leakage"] = list(zip(states, leakages(values, sources, len(states))))

    return {name: record(name, entries[name], corner, plans[name], tables[name], statics[name]) for name in names}


def state_text(state):
    return " ".join(f"{name}={int(level)}" for name, level in sorted(state.items()))


def spread(table, loads):
    """A disable table measured at one load, written across the whole axis: its delay doesn't depend on it."""
    if len(table.loads) == len(loads):
        return table
    table.loads = list(loads)
    for name in ("delay", "transition", "energy"):
        grid = getattr(table, name)
        if grid is not None:
            setattr(table, name, [[row[0]] * len(loads) for row in grid])
    return table


def record(name, entry, corner, plan, tables, statics):
    tables = {key: spread(table, load_axis(plan["top"])) for key, table in tables.items()}
    capacitance = {}
    for (pin, side, edge), value in statics["charge"]:
        capacitance.setdefault(pin, {}).setdefault(edge, {})[state_text(side)] = value
    return {
        "cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "process": corner.process,
        "top_load_pf": plan["top"],
        "tables": [{"pin": table.pin, "kind": table.kind, "output": table.output, "slews": table.slews,
                    "loads": table.loads, "delay": table.delay, "transition": table.transition,
                    "energy": table.energy, "sides": [state_text(side) for side in table.sides]}
                   for table in tables.values()],
        "capacitance_pf": capacitance,
        "pin_capacitance_pf": {pin: {state: max(edges[edge][state] for edge in edges) for state in edges["rise"]}
                               for pin, edges in capacitance.items() if pin != entry.output},
        "leakage_pw": {state_text(state): value for state, value in statics["leakage"]},
    }


def write_json(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def library_cells(config):
    cells = load_toml(config, "sign-off configuration").get("library", {}).get("cells")
    if not cells:
        raise ForgeError(f"{config}: [library] cells names no cell")
    return list(cells)


def main(names, chosen, out="build", extracted="build/extracted", limits="signoff/ifx.limits.toml",
         catalogue_file="cells/catalogue.toml", workers=None, log=sys.stderr):
    from .. import kit
    from .liberty import write_library

    entries = {entry.name: entry for entry in catalogue.load(catalogue_file).values()}
    unknown = [name for name in names if name not in entries]
    if unknown:
        raise ForgeError(f"{catalogue_file}: no entry for {', '.join(unknown)}")
    kit_root = kit.root()
    runner = Runner(Path(out) / "char" / "runs", str(kit_root), workers or len(os.sched_getaffinity(0)))
    written = []
    try:
        for corner in corners(limits, chosen):
            records = characterise(names, corner, entries, extracted, runner, log)
            for name, data in records.items():
                write_json(data, Path(out) / "char" / corner.name / f"{name}.json")
            written.append(write_library(corner, Path(out) / "char" / corner.name, Path(out) / "lib", entries))
    finally:
        runner.close()
    if log:
        print(f"characterise: {runner.count} decks", file=log, flush=True)
    return written

