import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stale_cells"
SOURCES = ["cells/fsf1_1.cir", "cells/gdimux2_1.cir"]


@pytest.fixture
def project(tmp_path):
    for name in ["rules/sg13g2.toml", "templates/sg13g2_row.toml", "requirements.lock", "pyproject.toml",
                 "cells/catalogue.toml", *SOURCES]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("ifx_fsf1_1", "ifx_gdimux2_1"):
        for kind, suffix in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl")):
            path = tmp_path / "build" / kind / f"{name}.{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("built")
    return tmp_path


def stale(project, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=project, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def test_unstamped_cells_are_stale(project):
    assert stale(project, "build", *SOURCES) == SOURCES


def test_stamped_cells_are_not(project):
    stale(project, "--stamp", "build", *SOURCES)
    assert stale(project, "build", *SOURCES) == []


def test_a_changed_netlist_stales_its_cell_alone(project):
    stale(project, "--stamp", "build", *SOURCES)
    netlist = project / "cells/fsf1_1.cir"
    netlist.write_text(netlist.read_text().replace("w=0.84u", "w=0.85u", 1))
    assert stale(project, "build", *SOURCES) == ["cells/fsf1_1.cir"]


def test_a_changed_catalogue_entry_stales_its_cell_alone(project):
    stale(project, "--stamp", "build", *SOURCES)
    catalogue = project / "cells/catalogue.toml"
    catalogue.write_text(catalogue.read_text().replace('diffusion = ["A0", "A1"]', 'diffusion = ["A1", "S"]'))
    assert stale(project, "build", *SOURCES) == ["cells/gdimux2_1.cir"]


def test_a_changed_rule_stales_every_cell(project):
    stale(project, "--stamp", "build", *SOURCES)
    rules = project / "rules/sg13g2.toml"
    rules.write_text(rules.read_text() + "\n# changed\n")
    assert stale(project, "build", *SOURCES) == SOURCES


def test_a_change_to_the_characterisation_stales_nothing(project):
    stale(project, "--stamp", "build", *SOURCES)
    module = project / "src/ifmux_forge/characterise/tables.py"
    module.write_text(module.read_text() + "\n")
    assert stale(project, "build", *SOURCES) == []


def test_a_missing_view_stales_its_cell(project):
    stale(project, "--stamp", "build", *SOURCES)
    (project / "build/lef/ifx_gdimux2_1.lef").unlink()
    assert stale(project, "build", *SOURCES) == ["cells/gdimux2_1.cir"]


def test_a_source_without_an_entry_fails(project):
    done = subprocess.run([sys.executable, str(SCRIPT), "build", "cells/nocell_1.cir"], cwd=project,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no entry with source = 'cells/nocell_1.cir'" in done.stderr
