import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ifmux_forge import Rules, synth
from ifmux_forge.errors import ForgeError

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"^\s*SIZE (\S+) BY (\S+) ;$", re.MULTILINE)


def size_of(lef):
    found = SIZE.findall(Path(lef).read_text())
    assert len(found) == 1, f"{lef}: {len(found)} SIZE lines"
    return tuple(float(value) for value in found[0])


@pytest.fixture(scope="module")
def einvn():
    return synth(ROOT / "cells/einvn_1.cir", Rules.from_kit())


# Drawing imports gdsfactory, whose JAX threads make every later fork of this test process unsafe,
# so the GDS is written by a process of its own.
DRAW = """
import json, sys
from pathlib import Path
from ifmux_forge import Rules, synth
from ifmux_forge.draw import layer_of
from ifmux_forge.errors import ForgeError

folder = Path(sys.argv[1])
cell = synth(sys.argv[2], Rules.from_kit())
cell.write_gds(folder / "first.gds")
cell.write_gds(folder / "second.gds")
(folder / "blocker").write_text("")
try:
    cell.write_gds(folder / "blocker" / "ifx_einvn_1.gds")
    refusal = None
except ForgeError as error:
    refusal = str(error)
(folder / "drawn.json").write_text(json.dumps({"width_um": cell.figures()["width_um"], "refusal": refusal,
                                               "boundary": list(layer_of("prBoundary"))}))
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    done = subprocess.run([sys.executable, "-c", DRAW, str(folder), str(ROOT / "cells/einvn_1.cir")],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return folder, json.loads((folder / "drawn.json").read_text())


# Refusals

def test_missing_netlist(tmp_path):
    missing = tmp_path / "einvn_1.cir"
    with pytest.raises(ForgeError) as caught:
        synth(missing)
    assert str(caught.value) == f"{missing}: netlist not found"


def test_unknown_kit():
    with pytest.raises(ForgeError) as caught:
        Rules.from_kit("nokit")
    folder = Path(os.environ["PDK_ROOT"]) / "nokit"
    assert str(caught.value).startswith(f"{folder}: nokit is not a kit this tool serves")


def test_garbled_netlist(tmp_path):
    lines = (ROOT / "cells/einvn_1.cir").read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("XP2 "))
    lines[number - 1] = "XP2 Z A pull_up"
    garbled = tmp_path / "einvn_1.cir"
    garbled.write_text("\n".join(lines) + "\n")

    with pytest.raises(ForgeError) as caught:
        synth(garbled, Rules.from_kit())
    message = str(caught.value)
    assert message.startswith(f"{garbled}:{number}: XP2: ")
    assert "nodes" in message and "\n" not in message


# One cell end to end

def test_figures(einvn):
    figures = einvn.figures()
    assert figures["cell"] == "ifx_einvn_1"
    assert figures["width_um"] == pytest.approx(figures["width_sites"] * 0.48)
    assert figures["area_um2"] == pytest.approx(figures["width_um"] * 3.78)
    assert figures["metal2_segments"] == len(figures["metal2_wires_um"])


def test_lef_size(einvn, tmp_path):
    lef = tmp_path / "ifx_einvn_1.lef"
    einvn.write_lef(lef)
    width, height = size_of(lef)
    assert width == pytest.approx(einvn.figures()["width_um"])
    assert height == pytest.approx(3.78)
    assert (width, height) == size_of(ROOT / "lef/ifx_einvn_1.lef")


def test_gds_top_cell(drawn):
    folder, figures = drawn
    layout = db.Layout()
    layout.read(str(folder / "first.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["ifx_einvn_1"]
    boundary = layout.find_layer(*figures["boundary"])
    assert boundary is not None, "no prBoundary in the GDS"
    box = layout.top_cells()[0].dbbox(boundary)
    assert (box.width(), box.height()) == pytest.approx((figures["width_um"], 3.78))


def test_gds_written_twice(drawn):
    # gdsfactory keeps the first drawing and refuses a second cell of its name unless write_gds drops it
    folder, _ = drawn
    assert (folder / "first.gds").read_bytes() == (folder / "second.gds").read_bytes()


def test_gds_refused_below_a_file(drawn):
    folder, figures = drawn
    assert figures["refusal"] is not None and figures["refusal"].startswith(f"{folder / 'blocker'}: can't write the GDS")


@pytest.mark.parametrize("kind", ["lef", "cdl"])
def test_write_refused_below_a_file(einvn, tmp_path, kind):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    with pytest.raises(ForgeError) as caught:
        getattr(einvn, f"write_{kind}")(blocker / f"ifx_einvn_1.{kind}")
    assert str(caught.value).startswith(f"{blocker}: can't write the ")
