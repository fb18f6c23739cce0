import importlib.util
import os
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block/cellmix/cellmix.v"
CONFIG = ROOT / "signoff/ifx.toml"
KIT_CELLS = {"sg13g2_inv_1": {"A": "input", "Y": "output"}}
THREE_STATE = {"ifx_einvn_1": "Z", "ifx_ebufn_2": "Z"}

PORT = re.compile(r"\b(input|output)\s+(?:wire\s+)?(\w+)")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((\s*\..*?)\)\s*;", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
DECLARATION = re.compile(r"\b(input|output)\s+([\w\s,]+);")


def uncommented(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)


def read_netlist(text):
    """({port: direction}, [(cell, instance, {pin: net})]) of the one module in text."""
    text = uncommented(text)
    header, _, body = text.partition(");")
    ports = {name: direction for direction, name in PORT.findall(header)}
    instances = [(cell, name, dict(CONNECTION.findall(pins))) for cell, name, pins in INSTANCE.findall(body)]
    return ports, instances


def library_cells():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def cell_ports(cell):
    """{pin: direction} of an ifx cell from its committed Verilog, or of a kit cell that the block uses."""
    if cell in KIT_CELLS:
        return KIT_CELLS[cell]
    path = ROOT / f"verilog/{cell}.v"
    assert path.is_file(), f"{cell} has no view {path.relative_to(ROOT)}"
    return {name.strip(): direction
            for direction, names in DECLARATION.findall(uncommented(path.read_text()))
            for name in names.split(",")}


def too_few(instances, cells, least=2):
    """The cells of the list placed fewer than least times, with their counts."""
    placed = Counter(cell for cell, _, _ in instances)
    return {cell: placed[cell] for cell in cells if placed[cell] < least}


@pytest.fixture(scope="module")
def netlist():
    return read_netlist(NETLIST.read_text())


def drivers(instances):
    """{net: [(cell, instance, pins)]} of the instances whose output is on that net."""
    driven = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if cell_ports(cell)[pin] == "output":
                driven.setdefault(net, []).append((cell, name, pins))
    return driven


# every row cell placed

def test_every_row_cell_is_placed_twice(netlist):
    _, instances = netlist
    cells = library_cells()
    assert cells, f"{CONFIG.relative_to(ROOT)} lists no cell"
    assert too_few(instances, cells) == {}


def test_a_cell_left_out_is_caught():
    text = NETLIST.read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("ifx_gdimux2_1 "))
    _, instances = read_netlist(kept)
    assert too_few(instances, library_cells()) == {"ifx_gdimux2_1": 0}


def test_only_listed_and_kit_cells_are_used(netlist):
    _, instances = netlist
    known = set(library_cells()) | set(KIT_CELLS)
    assert {cell for cell, _, _ in instances} <= known


def test_every_instance_connects_each_port_once(netlist):
    _, instances = netlist
    names = [name for _, name, _ in instances]
    assert len(names) == len(set(names))
    for cell, name, pins in instances:
        assert set(pins) == set(cell_ports(cell)), name


# ports

def test_inputs_come_from_pins_and_outputs_go_to_pins(netlist):
    ports, instances = netlist
    inverted = {pins["Y"] for cell, _, pins in instances if cell in KIT_CELLS}
    for cell, name, pins in instances:
        if cell in KIT_CELLS:
            assert ports.get(pins["A"]) == "input", name
            continue
        for pin, direction in cell_ports(cell).items():
            net = pins[pin]
            if direction == "output":
                assert ports.get(net) == "output", f"{name}.{pin} drives {net}, which is no output pin"
            else:
                assert ports.get(net) == "input" or net in inverted, f"{name}.{pin} reads {net}"


def test_every_pin_is_used(netlist):
    ports, instances = netlist
    used = {net for _, _, pins in instances for net in pins.values()}
    assert set(ports) <= used


# three-state buses

def test_each_bus_has_two_drivers_with_complementary_enables(netlist):
    ports, instances = netlist
    driven = drivers(instances)
    buses = {net: found for net, found in driven.items() if len(found) > 1}
    assert len(buses) == 2
    inverters = {pins["Y"]: pins["A"] for cell, _, pins in instances if cell == "sg13g2_inv_1"}
    for net, found in buses.items():
        assert ports.get(net) == "output", net
        assert sorted(cell for cell, _, _ in found) == sorted(THREE_STATE), net
        first, second = (pins["TE_B"] for _, _, pins in found)
        assert inverters.get(first) == second or inverters.get(second) == first, \
            f"{net}: TE_B on {first} and {second}, which no sg13g2_inv_1 joins"
        select = second if inverters.get(first) == second else first
        assert ports.get(select) == "input", net


def test_three_state_outputs_drive_only_buses(netlist):
    _, instances = netlist
    driven = drivers(instances)
    for cell, name, pins in instances:
        if cell in THREE_STATE:
            assert len(driven[pins[THREE_STATE[cell]]]) == 2, name


def test_no_other_net_has_two_drivers(netlist):
    _, instances = netlist
    for net, found in drivers(instances).items():
        if len(found) > 1:
            assert {cell for cell, _, _ in found} <= set(THREE_STATE), net


# pin datatype

def load_copy_pin_datatype():
    spec = importlib.util.spec_from_file_location("copy_pin_datatype", ROOT / "scripts/copy_pin_datatype.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def kit_lyp():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        pytest.skip("the IHP kit is not under PDK_ROOT")
    return path


def test_kit_pin_datatype_of_every_metal(kit_lyp):
    layers = load_copy_pin_datatype().kit_pin_layers(kit_lyp)
    assert layers == {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
                      "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}


def test_pin_shapes_and_labels_are_copied(tmp_path, kit_lyp):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cellmix")
    top.shapes(layout.layer(10, 16)).insert(db.Box(0, 0, 200, 400))
    top.shapes(layout.layer(10, 16)).insert(db.Text("bus0", db.Trans(100, 200)))
    top.shapes(layout.layer(134, 16)).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 200, 900))
    source, target = tmp_path / "6_final.gds", tmp_path / "pins.gds"
    layout.write(str(source))

    assert load_copy_pin_datatype().main([str(source), str(target), "--lyp", str(kit_lyp)]) == 0

    copied = db.Layout()
    copied.read(str(target))
    cell = copied.top_cell()

    def shapes(layer, datatype):
        index = copied.find_layer(layer, datatype)
        return [] if index is None else [str(shape) for shape in cell.shapes(index).each()]

    assert sorted(shapes(10, 2)) == sorted(shapes(10, 16)) and len(shapes(10, 2)) == 2
    assert len(shapes(134, 2)) == 1
    assert len(shapes(10, 0)) == 1
