"""Cell netlists: read one SPICE subcircuit of SG13G2 low-voltage MOSFETs, write it back as CDL for LVS."""

import re
from dataclasses import dataclass
from decimal import Decimal, DecimalException
from pathlib import Path

from .errors import ForgeError, SourceError, plain_file, printable

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BULKS = {"nmos": "VSS", "pmos": "VDD"}
PARAMETERS = {"w", "l", "ng", "m"}
IGNORED = {"ad", "as", "pd", "ps"}

# Powers of ten. SPICE reads a trailing M as milli, whatever its case; mega is MEG.
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE | re.ASCII)
MICRON = Decimal("1e6")

# Row cell maxima in um and fingers, just above the kit's largest cell (sg13g2_buf_16: w = 17.92u, ng = 16, l = 130n).
MAX_WIDTH = Decimal(20)
MAX_FINGERS = 16
MAX_LENGTH = Decimal(1)
# Devices a cell may list; the largest planned cell, ifx_gdimux4_1, has 22.
MAX_DEVICES = 24

# Names as LVS, LEF and GDS read them; a cell name is also a file name
NAMES = {
    "subcircuit name": (re.compile(r"[A-Za-z_][A-Za-z0-9_]*"), "an ASCII letter or _, then letters, digits and _"),
    "device": (re.compile(r"[Xx][A-Za-z0-9_]+"), "an X, then ASCII letters, digits and _"),
    "node": (re.compile(r"[A-Za-z0-9_.\[\]<>]+"), "ASCII letters, digits and _ . [ ] < >"),
}
MAX_NAME = 64
SUPPLIES = ("VDD", "VSS")
# SPICE separates tokens with spaces and tabs; other whitespace stays in its token and is refused there.
BLANKS = re.compile(r"[ \t]+")
OUTSIDE_ASCII = re.compile(r"[^\t\x20-\x7e]")
EQUALS = re.compile(r"[ \t]*=[ \t]*")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    m: int = 1
    line: int = 0

    @property
    def nodes(self):
        return self.drain, self.gate, self.source, self.bulk


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    path: Path
    line: int = 0


def spice_number(text):
    """Value of a SPICE number such as 0.84u, 840n or 8.4e-7, as an exact Decimal."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"unparsable number {text!r}")
    try:
        value = Decimal(match.group(1))
        if match.group(2):
            value = shifted(value, SCALES[match.group(2).lower()])
    except DecimalException:
        raise ValueError(f"number {text!r} is out of range") from None
    return value


def shifted(value, places):
    """value times 10**places, exactly; multiplying would round to the context's 28 digits."""
    sign, digits, exponent = value.as_tuple()
    return Decimal((sign, digits, exponent + places))


def read(path, rules=None):
    path = Path(path)
    plain_file(path, "netlist")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except FileNotFoundError:
        raise ForgeError(printable(f"{path}: netlist not found")) from None
    except (OSError, UnicodeDecodeError) as error:
        raise ForgeError(printable(f"{path}: cannot read netlist: {error}")) from None
    return Parser(path, rules).parse(text)


class Parser:
    def __init__(self, path, rules=None):
        self.path = path
        self.rules = rules
        self.name = None
        self.opened = 0
        self.ports = ()
        self.closed = False
        self.devices = []
        self.spellings = {}

    def fail(self, line, message):
        raise SourceError(self.path, line, message)

    def parse(self, text):
        for tokens in self.statements(text):
            keyword, line = tokens[0]
            keyword = keyword.lower()
            if keyword == ".subckt":
                self.subckt(tokens)
            elif keyword == ".ends":
                self.ends(tokens)
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                self.fail(line, f"unsupported statement {tokens[0][0]}")
            elif keyword.startswith("x"):
                if self.name is None or self.closed:
                    self.fail(line, "device line outside a .subckt")
                if len(self.devices) == MAX_DEVICES:
                    self.fail(line, f"{tokens[0][0]} is device {MAX_DEVICES + 1} of .subckt {self.name}; "
                                    f"a row cell holds at most {MAX_DEVICES} devices")
                self.devices.append(self.device(tokens))
            else:
                self.fail(line, f"unsupported element {tokens[0][0]}; transistors are X instances "
                                f"of {' or '.join(MODELS)}")

        if self.name is None:
            self.fail(None, "no .subckt in file")
        if not self.closed:
            self.fail(self.opened, f".subckt {self.name} has no .ends")
        self.check_ports()
        self.check_nets()
        return Subckt(self.name, self.ports, tuple(self.devices), self.path, self.opened)

    def statements(self, text):
        """Logical statements as lists of (token, line); '+' lines continue the previous one."""
        # Lines end at a newline alone, so a form feed or U+2028 in a comment neither ends it nor moves the line count.
        statements = []
        for number, raw in enumerate(text.split("\n"), 1):
            line = raw.strip(" \t\r")
            if not line or line.startswith("*"):
                continue
            unreadable = OUTSIDE_ASCII.search(line)
            if unreadable:
                token = next(token for token in BLANKS.split(line) if unreadable.group() in token)
                self.fail(number, f"{ascii(token)} holds {ascii(unreadable.group())}; a netlist is printable ASCII "
                                  "outside its comments, as LVS and LEF expect")
            continued = line.startswith("+")
            tokens = [(token, number) for token in BLANKS.split(EQUALS.sub("=", line.lstrip("+")).strip(" \t")) if token]
            if continued:
                if not statements:
                    self.fail(number, "continuation line with nothing to continue")
                statements[-1].extend(tokens)
            elif tokens:
                statements.append(tokens)
        return statements

    def subckt(self, tokens):
        line = tokens[0][1]
        if self.name is not None:
            self.fail(line, f"second .subckt; {self.path} already holds {self.name} (line {self.opened})")
        if len(tokens) < 2:
            self.fail(line, ".subckt without a name")
        for token, where in tokens[1:]:
            if "=" in token:
                self.fail(where, f"subcircuit parameter {token} is not supported")

        self.named(tokens[1][0], line, "subcircuit name")
        self.name, self.opened = tokens[1][0], line
        ports = []
        for token, where in tokens[2:]:
            self.spell(token, where)
            if token in ports:
                self.fail(where, f"port {token} listed twice")
            ports.append(token)
        self.ports = tuple(ports)

    def ends(self, tokens):
        line = tokens[0][1]
        if self.name is None or self.closed:
            self.fail(line, ".ends outside a .subckt")
        if len(tokens) > 2:
            self.fail(line, "garbled .ends line")
        if len(tokens) == 2 and tokens[1][0] != self.name:
            self.fail(line, f".ends {tokens[1][0]} does not close .subckt {self.name}")
        self.closed = True

    def named(self, name, line, what):
        pattern, characters = NAMES[what]
        if not pattern.fullmatch(name):
            self.fail(line, f"{what} {ascii(name)} is not made of {characters}, as LVS and LEF read names")
        if len(name) > MAX_NAME:
            self.fail(line, f"{what} {name[:16]}... is {len(name)} characters long, above the limit of {MAX_NAME}")

    def spell(self, node, line):
        self.named(node, line, "node")
        if node == "0":
            self.fail(line, "node 0 is SPICE's ground wherever the netlist is simulated; give the net a name")

        # SPICE node names ignore case, the layout's nets do not, so refuse two spellings.
        first = self.spellings.setdefault(node.lower(), (node, line))
        if first[0] != node:
            self.fail(line, f"node {node} differs from {first[0]} (line {first[1]}) only in case")

    def device(self, tokens):
        name, line = tokens[0]
        self.named(name, line, "device")
        split = next((index for index, (token, _) in enumerate(tokens) if "=" in token), len(tokens))
        head, parameters = tokens[:split], tokens[split:]

        if len(head) != 6:
            found = max(len(head) - 2, 0)
            self.fail(line, f"{name}: expected 4 nodes (D G S B) and a model, found {found} nodes")
        for other in self.devices:
            if other.name.lower() == name.lower():
                self.fail(line, f"device {name} already defined on line {other.line}")
        model, model_line = head[5]
        if model.lower() not in MODELS:
            self.fail(model_line, f"{name}: unknown model {model}; expected {' or '.join(MODELS)}")
        model = model.lower()
        kind = MODELS[model]
        for node, where in head[1:5]:
            self.spell(node, where)

        values, texts = {}, {}
        for token, where in parameters:
            key, _, text = token.partition("=")
            key = key.lower()
            if not key or not text:
                self.fail(where, f"{name}: garbled parameter {token}")
            if key not in PARAMETERS | IGNORED:
                self.fail(where, f"{name}: unknown parameter {key}; expected w, l, ng, m")
            if key in values:
                self.fail(where, f"{name}: parameter {key} given twice")
            try:
                values[key] = (spice_number(text), where)
            except ValueError as error:
                self.fail(where, f"{name}: {key}: {error}")
            texts[key] = text

        for key in ("w", "l"):
            if key not in values:
                self.fail(line, f"{name}: missing parameter {key}")
            value, where = values[key]
            if value <= 0:
                self.fail(where, f"{name}: {key} must be positive, not {texts[key]}")
        counts = {}
        for key in ("ng", "m"):
            value, where = values.get(key, (Decimal(1), line))
            if value != value.to_integral_value():
                self.fail(where, f"{name}: {key} must be an integer, not {texts[key]}")
            if value < 1:
                self.fail(where, f"{name}: {key} must be at least 1, not {texts[key]}")
            if value > MAX_FINGERS:
                self.fail(where, f"{name}: {key}={texts[key]} is above the row cell's maximum of {MAX_FINGERS} fingers")
            counts[key] = int(value)
        self.check_sizes(name, line, values, texts, counts)

        drain, gate, source, bulk = (node for node, _ in head[1:5])
        if drain == source:
            self.fail(line, f"{name}: drain and source are both {drain}, so the channel joins the net to itself")
        if {drain, source} == set(SUPPLIES):
            self.fail(line, f"{name}: its channel joins VDD and VSS directly")
        if gate in SUPPLIES:
            self.fail(head[2][1], f"{name}: gate on {gate}; a gate tied to a supply is not supported")
        if bulk != BULKS[kind]:
            self.fail(head[4][1], f"{name}: {kind} bulk is {bulk}; every {kind.upper()} bulk must be "
                                  f"{BULKS[kind]}, because the row has one common substrate and NWell")
        return Device(
            name=name, kind=kind, model=model, drain=drain, gate=gate, source=source, bulk=bulk,
            w=float(values["w"][0] * MICRON), l=float(values["l"][0] * MICRON),
            ng=counts["ng"], m=counts["m"], line=line,
        )

    def check_sizes(self, name, line, values, texts, counts):
        (width, width_line), (length, length_line) = values["w"], values["l"]

        # maxima, compared before any arithmetic so that a huge exponent cannot overflow
        if length > shifted(MAX_LENGTH, -6):
            self.fail(length_line, f"{name}: l={texts['l']}{metres(texts['l'])} "
                                   f"is above the row cell's maximum of {MAX_LENGTH} um")
        if width > shifted(MAX_WIDTH, -6) or width * counts["m"] > shifted(MAX_WIDTH, -6):
            total = f"w={texts['w']}" + (f" times m={counts['m']}" if counts["m"] > 1 else "")
            self.fail(width_line, f"{name}: {total}{metres(texts['w'])} is above the row cell's maximum width of {MAX_WIDTH} um")
        fingers = counts["ng"] * counts["m"]
        if fingers > MAX_FINGERS:
            self.fail(line, f"{name}: ng={counts['ng']} times m={counts['m']} gives {fingers} fingers, "
                            f"above the row cell's maximum of {MAX_FINGERS}")
        if self.rules is None:
            return

        # rule limits, in nanometres
        grid = self.rules.nm("grid")
        gate, active = self.rules.nm("Gat.a"), self.rules.nm("Act.a")
        length_nm, width_nm = shifted(length, 9), shifted(width, 9)
        if length_nm < gate:
            self.fail(length_line, f"{name}: l={texts['l']} is below Gat.a = {gate} nm")
        if width_nm < active * counts["ng"]:
            finger = " is"
            if counts["ng"] > 1:
                finger = f" in {counts['ng']} fingers is {float(width_nm / counts['ng']):g} nm a finger,"
            self.fail(width_line, f"{name}: w={texts['w']}{finger} below Act.a = {active} nm")
        for key, value, where in (("l", length_nm, length_line), ("w", width_nm, width_line)):
            if value % grid:
                self.fail(where, f"{name}: {key}={texts[key]} is not a whole number of {grid} nm grid steps")

    def check_ports(self):
        for supply in ("VDD", "VSS"):
            if supply not in self.ports:
                self.fail(self.opened, f".subckt {self.name} has no {supply} port")
        used = {node for device in self.devices for node in device.nodes}
        for port in self.ports:
            if port not in used:
                self.fail(self.opened, f"port {port} is not connected to any device")

    def check_nets(self):
        signals = set(self.ports) - set(SUPPLIES)
        terminals = {}
        for device in self.devices:
            for role in ("drain", "gate", "source"):
                terminals.setdefault(getattr(device, role), []).append((role, device))
        for net, uses in terminals.items():
            if net in self.ports:
                continue
            role, device = uses[0]
            if all(use == "gate" for use, _ in uses):
                gates = ", ".join(other.name for _, other in uses)
                self.fail(device.line, f"net {net} reaches only gates ({gates}); no source or drain drives it")
            if len(uses) == 1:
                self.fail(device.line, f"net {net} is on the {role} of {device.name} only; "
                                       "an inner net must join at least two terminals")

        unseen = unread(self.devices, SUPPLIES, signals)
        if unseen:
            group, device = unseen[0]
            self.fail(device.line, f"{nets_named(group)} no gate and no port, directly or through a channel; "
                                   "nothing reads it")


def unread(devices, bounds, readers):
    """Groups of inner nets joined by channels that no gate and none of readers can see, each with its first device.

    A walk from net to net across channels stops at the nets in bounds, because something else drives them.
    """
    gates = {device.gate for device in devices}
    across = {}
    for device in devices:
        across.setdefault(device.drain, []).append((device.source, device))
        across.setdefault(device.source, []).append((device.drain, device))

    found, seen = [], set(bounds)
    for start in across:
        if start in seen or start in readers:
            continue
        group, stack, first = [], [start], None
        seen.add(start)
        while stack:
            net = stack.pop()
            group.append(net)
            for other, device in across[net]:
                if first is None or device.line < first.line:
                    first = device
                if other not in seen and other not in bounds:
                    seen.add(other)
                    stack.append(other)
        if not any(net in gates or net in readers for net in group):
            found.append((sorted(group), first))
    return found


def nets_named(group):
    if len(group) == 1:
        return f"net {group[0]} reaches"
    return f"nets {', '.join(group)} reach"


def metres(text):
    """A reminder for a bare number, which SPICE reads in metres."""
    return "" if NUMBER.fullmatch(text).group(2) else " (a number without a unit is in metres)"


# CDL

def write_cdl(subckt, path, directions=None):
    """CDL in the kit library's style; directions maps every port to I, O or B for *.PININFO."""
    source = Path(subckt.path)
    lines = [
        f"* Generated by ifmux-forge from {source if not source.is_absolute() else source.name}; "
        "do not edit by hand.",
        "",
        f".SUBCKT {subckt.name} {' '.join(subckt.ports)}",
    ]
    if directions is not None:
        lines.append(pininfo(subckt, directions))
    for device in subckt.devices:
        lines.append(f"M{device.name[1:]} {' '.join(device.nodes)} {device.model} "
                     f"m={device.m} w={length(device.w)} l={length(device.l)} ng={device.ng}")
    lines.append(".ENDS")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def pininfo(subckt, directions):
    missing = [port for port in subckt.ports if port not in directions]
    extra = sorted(set(directions) - set(subckt.ports))
    wrong = sorted(port for port, direction in directions.items() if direction not in ("I", "O", "B"))
    if missing or extra or wrong:
        problems = []
        if missing:
            problems.append(f"no direction for {', '.join(missing)}")
        if extra:
            problems.append(f"{', '.join(extra)} not a port")
        if wrong:
            problems.append(f"{', '.join(wrong)} not I, O or B")
        raise ForgeError(f"{subckt.path}: pin directions for {subckt.name}: {'; '.join(problems)}")

    # The kit lists inputs, then outputs, then supplies, each group sorted by name.
    order = sorted(subckt.ports, key=lambda port: ("IOB".index(directions[port]), port))
    return "*.PININFO " + " ".join(f"{port}:{directions[port]}" for port in order)


def length(um):
    """Kit CDL style: nanometres with two decimals below 1 um (740.00n), micrometres above (1.12u)."""
    value = Decimal(repr(um))
    unit = "u"
    if value < 1:
        value, unit = value * 1000, "n"
    digits = max(2, -value.normalize().as_tuple().exponent)
    return f"{value:.{digits}f}{unit}"
