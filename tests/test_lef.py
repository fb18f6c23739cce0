import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ifmux_forge.lef import write_lef
from ifmux_forge.place import Shape

RECT = re.compile(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")


def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise ValueError(f"{where}: unreadable number {text!r}") from None


def read_lef(path):
    """SIZE in nm, {pin: {layer: Region}} and {layer: Region} of the OBS block."""
    size, pins, obstructions = None, {}, {}
    target, layer = None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (nm(words[1], where), nm(words[3], where))
        elif words[0] == "PIN":
            target, layer = pins.setdefault(words[1], {}), None
        elif words[0] == "OBS":
            target, layer = obstructions, None
        elif words[0] == "LAYER" and target is not None:
            layer = words[1]
        elif words[0] == "RECT":
            match = RECT.fullmatch(line.strip())
            if match is None or target is None or layer is None:
                raise ValueError(f"{where}: RECT outside a PIN or OBS layer, or garbled")
            left, bottom, right, top = (nm(value, where) for value in match.groups())
            target.setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))
        elif words[0] == "END" and len(words) == 1 and target is obstructions:
            target = None
    if size is None:
        raise ValueError(f"{path}: no SIZE")
    return size, pins, obstructions


def drawn(cell, layer, nets):
    region = db.Region()
    for shape in cell.shapes:
        if shape.layer == layer and shape.net in nets:
            rect = shape.rect
            region += rect if isinstance(rect, db.Region) else db.Region(db.Box(rect.left, rect.bottom, rect.right, rect.top))
    return region.merged()


def differences(path, cell):
    """Every way the LEF differs from the drawn metal: pins, obstructions and size; empty when they agree."""
    size, pins, obstructions = read_lef(path)
    found = []
    if size != (cell.width, cell.height):
        found.append(f"SIZE {size} is not {(cell.width, cell.height)}")
    if set(pins) != set(cell.directions):
        found.append(f"pins {sorted(pins)} are not the ports {sorted(cell.directions)}")
    others = {shape.net for shape in cell.shapes} - set(cell.directions)
    for port in cell.directions:
        written = pins.get(port, {}).get("Metal1", db.Region()).merged()
        if not (written ^ drawn(cell, "Metal1", {port})).is_empty():
            found.append(f"PIN {port} Metal1 differs from the drawn Metal1")
    for layer in ("Metal1", "Metal2"):
        written = obstructions.get(layer, db.Region()).merged()
        if not (written ^ drawn(cell, layer, others)).is_empty():
            found.append(f"OBS {layer} differs from the drawn {layer} of {', '.join(sorted(map(str, others)))}")
        for port in pins:
            written += pins[port].get(layer, db.Region())
        missing = drawn(cell, layer, others | set(cell.directions)) - written
        if not missing.is_empty():
            found.append(f"{layer} drawn but in no PIN or OBS: {missing.area()} nm2")
    return found


@pytest.fixture(scope="module")
def einvn_lef(einvn, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "ifx_einvn_1.lef"
    einvn.write_lef(path)
    return path


def test_lef_matches_drawn_metal(einvn, einvn_lef):
    assert differences(einvn_lef, einvn) == []


def test_pins_are_the_port_metal1(einvn, einvn_lef):
    _, pins, _ = read_lef(einvn_lef)
    for port in ("Z", "A", "TE_B", "VDD", "VSS"):
        written = pins[port]["Metal1"].merged()
        assert not written.is_empty()
        assert (written ^ drawn(einvn, "Metal1", {port})).is_empty(), port


def test_obs_is_the_inner_metal1(einvn, einvn_lef):
    _, _, obstructions = read_lef(einvn_lef)
    assert (obstructions["Metal1"] ^ drawn(einvn, "Metal1", {"TE"})).is_empty()
    assert "Metal2" not in obstructions and drawn(einvn, "Metal2", {shape.net for shape in einvn.shapes}).is_empty()


def test_size_is_the_cell(einvn, einvn_lef):
    size, _, _ = read_lef(einvn_lef)
    assert size == (einvn.width, einvn.height)
    assert einvn.width % 480 == 0 and einvn.height == 3780


def test_edited_coordinate_is_caught(einvn, einvn_lef, tmp_path):
    lines = einvn_lef.read_text().splitlines()
    start = lines.index("  PIN A")
    end = lines.index("  END A")
    # the pin's right-most edge, which no other of its rectangles covers
    index = max((number for number in range(start, end) if lines[number].strip().startswith("RECT ")),
                key=lambda number: float(lines[number].split()[3]))
    words = lines[index].split()
    words[3] = f"{float(words[3]) + 0.005:.3f}"
    lines[index] = "        " + " ".join(words)
    edited = tmp_path / "edited.lef"
    edited.write_text("\n".join(lines) + "\n")
    found = differences(edited, einvn)
    assert found and any(line.startswith("PIN A Metal1") for line in found)


def test_edited_size_is_caught(einvn, einvn_lef, tmp_path):
    edited = tmp_path / "size.lef"
    wider = einvn.width + 480
    edited.write_text(einvn_lef.read_text().replace(f"SIZE {einvn.width / 1000:g} BY", f"SIZE {wider / 1000:g} BY"))
    assert differences(edited, einvn) == [f"SIZE ({wider}, 3780) is not ({einvn.width}, 3780)"]


def test_garbled_rect_fails_with_line(einvn_lef, tmp_path):
    lines = einvn_lef.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.strip().startswith("RECT "))
    lines[index] = lines[index].replace(" ;", " 0.5 ;")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=rf"garbled\.lef:{index + 1}: "):
        read_lef(garbled)


def test_missing_size_fails(einvn_lef, tmp_path):
    cut = tmp_path / "cut.lef"
    cut.write_text("".join(line for line in einvn_lef.read_text().splitlines(True) if "SIZE" not in line))
    with pytest.raises(ValueError, match="cut.lef: no SIZE"):
        read_lef(cut)


# Metal2 on a port net, as a cell routed with Metal2 would have it

def test_port_metal2_is_written(tmp_path):
    drawn_shapes = [("Metal1", (375, 275, 585, 985), "A"), ("Metal2", (300, 500, 1500, 700), "A"), ("Metal1", (1295, 275, 1505, 985), "A"),
                    ("Metal1", (0, -220, 1920, 220), "VSS"), ("Metal1", (0, 3560, 1920, 4000), "VDD")]
    shapes = [Shape(layer, db.Region(db.Box(*box)), net, "merged") for layer, box, net in drawn_shapes]
    cell = SimpleNamespace(name="ifx_test", subckt=SimpleNamespace(path="tests/cases/none.cir", ports=("A", "VDD", "VSS")),
                           width=1920, height=3780, directions={"A": "I", "VDD": "B", "VSS": "B"}, antenna={}, shapes=shapes)
    path = tmp_path / "ifx_test.lef"
    write_lef(cell, path)
    assert differences(path, cell) == []
