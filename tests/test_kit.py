import pytest

from ifmux_forge import kit
from ifmux_forge.errors import ForgeError


def test_neighbour_sizes_from_the_kit_lef():
    assert kit.cell_size("sg13g2_nor2b_1") == (2.4, 3.78)
    assert kit.cell_size("sg13g2_mux2_1") == (4.8, 3.78)


def test_unknown_cell_is_refused():
    with pytest.raises(ForgeError, match="no SIZE for a cell sg13g2_nocell_1"):
        kit.cell_size("sg13g2_nocell_1")


@pytest.mark.parametrize("text, words", [
    ("MACRO cell_a\n  SIZE 2.4 3.78 ;\nEND cell_a\n", "can't be read"),
    ("MACRO cell_a\n  SIZE wide BY 3.78 ;\nEND cell_a\n", "can't be read"),
    ("MACRO cell_a\nEND cell_a\nMACRO cell_b\n  SIZE 1 BY 2 ;\nEND cell_b\n", "no SIZE for a cell cell_a"),
])
def test_garbled_lef_is_refused(tmp_path, text, words):
    lef = tmp_path / "cells.lef"
    lef.write_text(text)
    with pytest.raises(ForgeError, match=words):
        kit.cell_size("cell_a", lef)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(ForgeError, match="can't read the kit's LEF"):
        kit.cell_size("cell_a", tmp_path / "none.lef")
