from pathlib import Path

import pytest

from ifmux_forge import netlist, template
from ifmux_forge.fold import fold
from ifmux_forge.order import arrangements
from ifmux_forge.place import Geometry, place
from ifmux_forge.rules import Rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "rules/sg13g2.toml"


def table_with_gat_b(folder, value):
    """A scratch copy of the rule table with Gat.b set to value."""
    text = TABLE.read_text(encoding="utf-8")
    head, tail = text.split('[rule."Gat.b"]\nvalue = 0.18\n')
    path = folder / f"gat_b_{value}.toml"
    path.write_text(f'{head}[rule."Gat.b"]\nvalue = {value}\n{tail}', encoding="utf-8")
    return Rules.load(path)


def stack_spaces(rules, name, number=0):
    row = template.load(ROOT / "templates/sg13g2_row.toml")
    subckt = netlist.read(ROOT / f"cells/{name}.cir", rules)
    geometry = Geometry(rules, row, 130)
    fingers = fold(subckt, {"nmos": geometry.nmos[1] - geometry.nmos[0], "pmos": geometry.pmos[1] - geometry.pmos[0]}, rules.nm("grid"))
    arrangement = arrangements(fingers)[number]
    placement = place(subckt.name, arrangement, fingers, subckt.ports, geometry)
    gates = [(top.finger.gate, bottom.finger.gate) for top, bottom in arrangement.columns]
    return placement.spaces, gates


@pytest.mark.parametrize("name", ["einvn_1", "ebufn_2"])
def test_stack_poly_sits_at_gat_b_and_moves_with_it(tmp_path, name):
    found = {}
    for value in (0.175, 0.18, 0.185):
        spaces, _ = stack_spaces(table_with_gat_b(tmp_path, value), name)
        assert spaces
        assert {poly for _, poly in spaces.values()} == {round(value * 1000)}
        found[value] = spaces
    for key, (stripes, _) in found[0.18].items():
        assert found[0.175][key][0] == stripes - 5
        assert found[0.185][key][0] == stripes + 5


@pytest.mark.parametrize("number, gates", [
    (0, [("TE_B", "TE_B"), ("TE_B", "TE"), ("A", "A")]),
    (1, [("A", "A"), ("TE_B", "TE"), ("TE_B", "TE_B")]),
])
def test_stack_beside_split_column_stands_off_by_the_pad(number, gates):
    # The split column's gate contact pad is Cnt.a plus twice Cnt.d wide on a 130 nm gate: 300 nm,
    # so it stands 85 nm past the gate toward the stacked neighbour, on either side of it.
    spaces, found = stack_spaces(Rules.load(TABLE), "einvn_1", number)
    assert found == gates
    assert sorted(spaces.values()) == [(180 + 85, 180)] * 2
