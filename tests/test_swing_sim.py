from pathlib import Path

import pytest

from ifmux_forge import catalogue, kit, netlist
from ifmux_forge.benches import swing
from ifmux_forge.characterise import run, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "tests/cases/swing/fsf1_no_restore.cir"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swing")
    entry = {item.name: item for item in catalogue.load(ROOT / "cells/catalogue.toml").values()}["ifx_fsf1_1"]
    corner = run.corners(ROOT / "signoff/ifx.limits.toml", ["typ"])[0]
    kit_root = str(kit.root())
    header = folder / "header.spice"
    header.write_text("\n".join(spice.header(corner, kit_root)) + "\n")
    return entry, corner, kit_root, header, folder


def test_swing_of_an_unrestored_node_matches_operating_points(setting):
    """The bench's inner swing against a second deck of one instance a vector, worked out here."""
    entry, corner, kit_root, header, folder = setting
    parity = swing.inner_parity(netlist.read(ROOT / entry.source), entry)
    figures = swing.measure(entry, swing.ports_of(CELL, entry.name), parity, corner.vdd, [header, CELL],
                            folder / "bench", kit_root)

    # each vector in its own instance, entered at 0.1 ns from a vector with x at the other level
    def level(a, b):
        return a or not b

    lines = [f"* settled levels of {entry.name}", f".include {header}", f".include {CELL}", "VSS vss 0 0",
             f"VDD vdd 0 {corner.vdd}"]
    vectors = [(a, b) for a in (0, 1) for b in (0, 1)]
    for index, (a, b) in enumerate(vectors):
        before = next(vector for vector in vectors if level(*vector) != level(a, b))
        for pin, start, end in (("a", before[0], a), ("b", before[1], b)):
            lines.append(f"V{pin}{index} {pin}{index} 0 PWL(0 {start * corner.vdd} 0.1n {start * corner.vdd} "
                         f"0.12n {end * corner.vdd})")
        lines += [f"X{index} y{index} a{index} b{index} vdd vss {entry.name}", f"C{index} y{index} 0 1f"]
    lines += [".tran 0.01n 5.2n"] + [f".meas tran x{index} find v(x{index}.x) at=5.09n" for index in range(len(vectors))]
    values = spice.run("\n".join(lines + [".end"]) + "\n", folder / "levels", kit_root, "levels")
    inner = {vector: values[f"x{index}"] for index, vector in enumerate(vectors)}

    # x = A | !B
    highs = [inner[vector] for vector in vectors if level(*vector)]
    lows = [inner[vector] for vector in vectors if not level(*vector)]
    by_hand = (min(highs) - max(lows)) / corner.vdd * 100
    assert figures["inner_swing_pct"] == pytest.approx(by_hand, abs=1.0)
    assert 50 < figures["inner_swing_pct"] < 90
    assert figures["out_swing_pct"] > 98
