from pathlib import Path

import pytest

from ifmux_forge import cli, library
from ifmux_forge.errors import ForgeError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def refusal(capsys, argv):
    assert cli.main(argv) == 1
    return capsys.readouterr().err


def test_views_without_a_layout_is_refused(tmp_path, capsys):
    message = refusal(capsys, ["views", "einvn_1", "--out", str(tmp_path)])
    assert f"{tmp_path}/gds/ifx_einvn_1.gds: no layout of ifx_einvn_1" in message


def test_views_of_an_unknown_cell_is_refused(tmp_path, capsys):
    message = refusal(capsys, ["views", "nocell_1", "--out", str(tmp_path)])
    assert "no cell nocell_1 or ifx_nocell_1 in the catalogue" in message


def test_lib_of_an_unknown_corner_is_refused(tmp_path, capsys):
    message = refusal(capsys, ["lib", "--corners", "nokit", "--out", str(tmp_path)])
    assert "no corner named nokit" in message


def test_lib_without_an_extracted_netlist_is_refused(tmp_path, capsys):
    message = refusal(capsys, ["lib", "ifx_fsf1_1", "--corners", "typ", "--out", str(tmp_path)])
    assert "no extracted netlist of ifx_fsf1_1; run signoff extract first" in message


def test_library_cells_come_from_the_configuration(tmp_path):
    assert library.library_cells() == ["ifx_einvn_1", "ifx_fsf1_1", "ifx_fsf2_1", "ifx_gdimux2_1", "ifx_ebufn_2"]
    empty = tmp_path / "empty.toml"
    empty.write_text("[library]\ncells = []\n")
    with pytest.raises(ForgeError, match="names no cell"):
        library.library_cells(empty)


def test_verilog_needs_the_typical_liberty(tmp_path):
    with pytest.raises(ForgeError, match="no Liberty of the typ corner"):
        library.write_views(["ifx_fsf1_1"], out=tmp_path, log=None)


def test_committed_tables_stay_within_the_last_input_index():
    """At the last load and the slowest input, every output transition of the committed Liberty fits the axis."""
    from ifmux_forge.views import liberty

    for path in sorted((ROOT / "lib").glob("ifx_*.lib")):
        library_read = liberty.read(path)
        for name in library_read.cells:
            cell = library_read.cell(name)
            for pin in cell.outputs:
                for timing in pin.timings:
                    for name in ("rise_transition", "fall_transition"):
                        table = timing.tables.get(name)
                        if table is None or timing.timing_type.startswith("three_state_disable"):
                            continue
                        assert table.index_1[-1] == pytest.approx(2.5074)
                        assert table.values[-1][-1] <= 2.5074, (path.name, cell.name, timing.related_pin, name)
