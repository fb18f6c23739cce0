import csv
import os
import subprocess

from conftest import ROOT

SCRIPT = ROOT / "scripts/pin_access.tcl"
# the LEF views committed at 5fe2087
VIEWS = ROOT / "tests/cases/pin_access"
# On the kit's pitches the track offsets repeat every site and row, so each cell stands twice
# instead of 14 times a row and the run takes seconds instead of minutes.
KIT_TRACKS = ROOT / "scripts/kit_tracks.tcl"


def run(tmp_path, **settings):
    environment = {**os.environ, "OUT_DIR": str(tmp_path / "out"), **settings}
    environment = {name: value for name, value in environment.items() if value is not None}
    result = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPT)], env=environment, cwd=tmp_path,
                            capture_output=True, text=True, timeout=900)
    return result.returncode, result.stdout + result.stderr


def test_views_of_5fe2087(tmp_path):
    code, log = run(tmp_path, LEF_DIR=str(VIEWS), ROWS="1", TRACKS_TCL=str(KIT_TRACKS))
    assert "track offsets repeat every 1 sites and 1 rows" in log
    assert code == 1, log
    with open(tmp_path / "out/pin_access.tsv") as stream:
        results = {(row["cell"], row["pin"]): row for row in csv.DictReader(stream, delimiter="\t")}
    assert len(results) == 16
    assert results["ifx_ebufn_2", "A"]["result"] == "FAIL"
    assert results["ifx_ebufn_2", "A"]["accessed"] == "0"
    others = [row for key, row in results.items() if key != ("ifx_ebufn_2", "A")]
    assert all(row["result"] == "PASS" and int(row["access_points"]) > 0 for row in others)


def test_empty_lef_folder_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    code, log = run(tmp_path, LEF_DIR=str(tmp_path / "empty"), ROWS="1")
    assert code == 2 and "no LEF files" in log


def test_unset_flow_home_fails(tmp_path):
    code, log = run(tmp_path, LEF_DIR=str(VIEWS), FLOW_HOME=None, TRACKS_TCL=None)
    assert code == 2 and "FLOW_HOME is not set" in log


def test_zero_rows_fails(tmp_path):
    code, log = run(tmp_path, LEF_DIR=str(VIEWS), ROWS="0")
    assert code == 2 and "ROWS" in log
