"""SPICE decks of the characterisation: transition decks with one instance a load, pin charge and leakage."""

from dataclasses import dataclass, field

from ..errors import ForgeError

# Kit header conventions: delay at 50 %, slew from 20 % to 80 % of a straight ramp, so a ramp's full
# length is the table's transition divided by 0.6.
SLEW_SHARE = 0.6
LOW, HIGH = 0.2, 0.8
CAPACITANCE_RAMP_NS = 0.1
CAPACITANCE_WINDOW_NS = 5.0
LEAKAGE_NS = 2.0
START_NS = 0.2
# With trtol=1 in the header, a 50 ps step limit kept delays within 1 ps and charge within 1 % of a
# 2 ps run on ebufn_2 at the fastest ramp, in a sixteenth of its time.
PRINT_STEP_NS = 0.001
MAX_STEP_NS = 0.05


@dataclass
class Cell:
    """What a deck needs of a cell: its name, ports in netlist order, output and extracted netlist."""
    name: str
    ports: list
    output: str
    netlist: str
    three_state: bool = False


@dataclass
class Edge:
    """One input edge of a transition deck, with the output edge it should cause."""
    arc: object
    start: float
    ramp: float
    window: float

    @property
    def middle(self):
        return self.start + self.ramp / 2

    @property
    def end(self):
        return self.start + self.window


@dataclass
class TransitionDeck:
    cell: Cell
    vdd: float
    pin: str
    side: dict
    loads: list
    edges: list = field(default_factory=list)
    initial: float = None
    title: str = ""
    # a disable edge's delay: the current of an instance whose output a source holds at mid rail falls to
    # this many amperes, a tenth of its value before the edge, known once a corner run has measured it
    threshold: float = None

    def held(self):
        """Side inputs and supply held by each instance's own sources, for the energy they deliver."""
        return [name for name, level in sorted(self.side.items()) if level]

    def text(self, header):
        vdd, cell = self.vdd, self.cell
        if self.initial is None and any(edge.arc.kind == "enable" for edge in self.edges):
            raise ForgeError(f"{cell.name}: the enable arc of {self.pin} would start from a floating output; "
                             "it must start from the output held at the other rail")
        lines = [f"* {self.title or cell.name}", *header, f".include {cell.netlist}"]

        # input edges, starting from the level before the first edge
        level = 0.0 if self.edges[0].arc.edge == "rise" else vdd
        points = [(0.0, level)]
        for edge in self.edges:
            target = vdd if edge.arc.edge == "rise" else 0.0
            points += [(edge.start, level), (edge.start + edge.ramp, target)]
            level = target
        lines.append("VIN in 0 PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")")
        lines.append("VSS vss 0 0")

        for index, load in enumerate(self.loads):
            nodes = {"VDD": f"vdd{index}", "VSS": "vss", self.pin: "in", cell.output: f"out{index}"}
            lines.append(f"VDD{index} vdd{index} 0 {vdd:.6g}")
            lines += held_instance(cell, vdd, str(index), nodes, self.side)
            lines.append(f"C{index} out{index} 0 {load:.6g}p")
            if self.initial is not None:
                lines.append(f".ic v(out{index})={self.initial:.6g}")

        # the disable probe: output held at mid rail, its current read
        for number, edge in enumerate(self.edges):
            if edge.arc.kind == "disable":
                nodes = {"VDD": f"vddm{number}", "VSS": "vss", self.pin: "in", cell.output: f"outm{number}"}
                lines.append(f"VDDM{number} vddm{number} 0 {vdd:.6g}")
                lines += held_instance(cell, vdd, f"M{number}", nodes, self.side)
                lines.append(f"VM{number} outm{number} 0 {vdd / 2:.6g}")

        stop = self.edges[-1].end + 0.05
        lines.append(f".tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n")
        lines += self.measures()
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def measures(self):
        vdd, lines = self.vdd, []
        for number, edge in enumerate(self.edges):
            arc = edge.arc
            into = "rise" if arc.edge == "rise" else "fall"
            out = arc.output
            if arc.kind == "disable":
                lines.append(f".meas tran on{number} find i(vm{number}) at={edge.start:.6g}n")
                if self.threshold is not None:
                    lines.append(f".meas tran off{number} when i(vm{number})={self.threshold:.6g} td={edge.start:.6g}n cross=1")
            for index in range(len(self.loads)):
                node = f"v(out{index})"
                if arc.kind != "disable":
                    lines.append(f".meas tran d{number}_{index} trig v(in) val={vdd / 2:.6g} td={edge.start:.6g}n {into}=1 "
                                 f"targ {node} val={vdd / 2:.6g} td={edge.start:.6g}n {out}=1")
                    first, second = (LOW, HIGH) if out == "rise" else (HIGH, LOW)
                    lines.append(f".meas tran s{number}_{index} trig {node} val={first * vdd:.6g} td={edge.start:.6g}n {out}=1 "
                                 f"targ {node} val={second * vdd:.6g} td={edge.start:.6g}n {out}=1")
                for source in [f"vdd{index}"] + [f"vh{index}_{name.lower()}" for name in self.held()]:
                    lines.append(f".meas tran q{number}_{index}_{source} integ i({source}) from={edge.start:.6g}n to={edge.end:.6g}n")
                    lines.append(f".meas tran a{number}_{index}_{source} find i({source}) at={edge.start:.6g}n")
                    lines.append(f".meas tran b{number}_{index}_{source} find i({source}) at={edge.end:.6g}n")
        return lines

    def sources(self, index):
        return [f"vdd{index}"] + [f"vh{index}_{name.lower()}" for name in self.held()]

    def results(self, values):
        """[(edge number, load index, delay ns, transition ns, energy pJ)] from a run's measures.

        Energy counts every source of the instance, the held inputs included, less the static power
        before and after the input's middle and, for a rising output, the load's C V^2.
        """
        found = []
        for number, edge in enumerate(self.edges):
            for index, load in enumerate(self.loads):
                delay = transition = None
                if edge.arc.kind != "disable":
                    delay = values[f"d{number}_{index}"] * 1e9
                    transition = values[f"s{number}_{index}"] * 1e9
                elif self.threshold is not None:
                    delay = values[f"off{number}"] * 1e9 - edge.middle
                energy = 0.0
                for source in self.sources(index):
                    volts = self.vdd
                    charge = values[f"q{number}_{index}_{source}"]
                    before, after = values[f"a{number}_{index}_{source}"], values[f"b{number}_{index}_{source}"]
                    static = before * (edge.middle - edge.start) * 1e-9 + after * (edge.end - edge.middle) * 1e-9
                    energy += -volts * (charge - static)
                if edge.arc.output == "rise" and edge.arc.kind != "disable":
                    energy -= load * 1e-12 * self.vdd ** 2
                found.append((number, index, delay, transition, energy * 1e12))
        return found

    def on_currents(self, values):
        """{edge number: the probe's current before the edge} of each disable edge."""
        return {number: values[f"on{number}"] for number, edge in enumerate(self.edges) if edge.arc.kind == "disable"}

    def names(self):
        found = []
        for number, edge in enumerate(self.edges):
            for index in range(len(self.loads)):
                if edge.arc.kind != "disable":
                    found += [f"d{number}_{index}", f"s{number}_{index}"]
                for source in self.sources(index):
                    found += [f"q{number}_{index}_{source}", f"a{number}_{index}_{source}", f"b{number}_{index}_{source}"]
        return found


def held_instance(cell, vdd, tag, nodes, side):
    """An instance X<tag> whose side inputs each sit on a source of their own, VH<tag>_<pin>.

    nodes maps the other ports already and gains the side inputs' nodes.
    """
    lines = []
    for name, level in sorted(side.items()):
        nodes[name] = f"h{tag.lower()}_{name.lower()}"
        lines.append(f"VH{tag}_{name.lower()} {nodes[name]} 0 {vdd if level else 0:.6g}")
    lines.append(f"X{tag} " + " ".join(nodes[port] for port in cell.ports) + f" {cell.name}")
    return lines


def charge_deck(cell, vdd, header, cases, load):
    """One instance for each (pin, side state, edge): the charge its pin's source delivers over a full swing."""
    lines = [f"* {cell.name} pin charge", *header, f".include {cell.netlist}", "VSS vss 0 0"]
    ramp, stop = CAPACITANCE_RAMP_NS, START_NS + CAPACITANCE_WINDOW_NS
    for index, (pin, side, edge) in enumerate(cases):
        low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        nodes = {"VDD": f"vdd{index}", "VSS": "vss", pin: f"p{index}"}
        if cell.output not in nodes:
            nodes[cell.output] = f"out{index}"
        lines.append(f"VDD{index} vdd{index} 0 {vdd:.6g}")
        lines.append(f"VP{index} p{index} 0 PWL(0n {low:.6g} {START_NS:.6g}n {low:.6g} {START_NS + ramp:.6g}n {high:.6g})")
        lines += held_instance(cell, vdd, str(index), nodes, side)
        if pin != cell.output:
            lines.append(f"C{index} out{index} 0 {load:.6g}p")
        lines.append(f".meas tran q{index} integ i(vp{index}) from=0n to={stop:.6g}n")
        lines.append(f".meas tran b{index} find i(vp{index}) at={stop:.6g}n")
    lines += [f".tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {MAX_STEP_NS:g}n", ".end"]
    return "\n".join(lines) + "\n", [f"q{index}" for index in range(len(cases))] + [f"b{index}" for index in range(len(cases))]


def capacitances(values, cases, vdd):
    """pF of each case: the charge over the swing, less the static current over the window."""
    window = (START_NS + CAPACITANCE_WINDOW_NS) * 1e-9
    found = []
    for index, (_, _, edge) in enumerate(cases):
        charge = -(values[f"q{index}"] - values[f"b{index}"] * window)
        found.append(abs(charge) / vdd * 1e12)
    return found


def leakage_deck(cell, vdd, header, states):
    """One instance for each input state, every pin on its own source; the power all of them deliver."""
    lines = [f"* {cell.name} leakage", *header, f".include {cell.netlist}", "VSS vss 0 0"]
    names = []
    for index, state in enumerate(states):
        nodes = {"VDD": f"vdd{index}", "VSS": "vss", cell.output: f"out{index}"}
        lines.append(f"VDD{index} vdd{index} 0 {vdd:.6g}")
        names.append((index, f"vdd{index}", vdd))
        names += [(index, f"vh{index}_{name.lower()}", vdd) for name, level in sorted(state.items()) if level]
        lines += held_instance(cell, vdd, str(index), nodes, state)
    for index, source, _ in names:
        lines.append(f".meas tran l_{source} find i({source}) at={LEAKAGE_NS:.6g}n")
    lines += [f".tran 0.01n {LEAKAGE_NS:.6g}n", ".end"]
    return "\n".join(lines) + "\n", names


def leakages(values, names, count):
    """pW of each state: the power every held source delivers."""
    found = [0.0] * count
    for index, source, volts in names:
        found[index] += -volts * values[f"l_{source}"] * 1e12
    return found
