import re
import shlex
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ifmux_forge.views import liberty

ROOT = Path(__file__).resolve().parents[1]
FORGE = ROOT / ".venv/bin/ifmux-forge"
PYTHON = ROOT / ".venv/bin/python"
CELL = "einvn_1"

# The README's cells take one and five minutes to route on two cores, so we run its commands on
# einvn_1, which takes 20 s.
README_CELLS = ("fsf1_1", "gdimux2_1")

# README commands in the order a new user meets them. make lib is left out, because the copy has no
# .venv of its own and its env target would build one.
COMMANDS = [
    ("rules", "ifmux-forge rules --from-kit"),
    ("synth", "ifmux-forge synth cells/gdimux2_1.cir --rules rules/sg13g2.toml --out build/"),
    ("python", None),
    ("views", "ifmux-forge views gdimux2_1"),
]
SPECIFY = re.compile(r"^\s*\((?:(?:pos|neg)edge )?(\S+) => \(?(\S+?)(?: : \S+\))?\) = \(([^)]*)\);$", re.MULTILINE)
POINT = (3, 3)


def readme():
    return (ROOT / "README.md").read_text()


def python_example():
    blocks = re.findall(r"^```python\n(.*?)^```$", readme(), re.MULTILINE | re.DOTALL)
    assert len(blocks) == 1, f"README.md has {len(blocks)} Python examples"
    return blocks[0]


def on_our_cell(text):
    return re.sub(rf"\b({'|'.join(README_CELLS)})\b", CELL, text)


def copy_project(target):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        source = ROOT / name
        if name and source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def keep_one_cell(project):
    """Cut the copy's catalogue and library down to ifx_einvn_1."""
    catalogue = project / "cells/catalogue.toml"
    tables = re.split(r"(?m)^(?=\[)", catalogue.read_text())
    kept = [table for table in tables if not table.startswith("[") or table.startswith(f"[ifx_{CELL}]")]
    assert len(kept) == 2, "the catalogue has no single [ifx_einvn_1] table"
    catalogue.write_text("".join(kept))

    config = project / "signoff/ifx.toml"
    text, count = re.subn(r"(?m)^cells = \[.*\]$", f'cells = ["ifx_{CELL}"]', config.read_text())
    assert count == 1, "signoff/ifx.toml has no one-line [library] cells list"
    config.write_text(text)


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A fresh copy of the project with the README's commands run in it, in order, up to the first that fails."""
    project = tmp_path_factory.mktemp("readme")
    copy_project(project)
    keep_one_cell(project)

    # the rules command must write the table itself, not find the copied one
    (project / "rules/sg13g2.toml").unlink()

    runs = {}
    for step, printed in COMMANDS:
        if printed is None:
            words = [str(PYTHON), "-c", on_our_cell(python_example())]
        else:
            words = shlex.split(on_our_cell(printed))
            words[0] = str(FORGE)
        runs[step] = subprocess.run(words, cwd=project, capture_output=True, text=True, timeout=600)
        if runs[step].returncode:
            break
    return project, runs


def ran(project, step):
    _, runs = project
    assert step in runs, f"{step} did not run, because an earlier command failed"
    done = runs[step]
    assert done.returncode == 0, f"{step} exited {done.returncode}: {done.stderr[-2000:]}"
    return done


def timing_groups(cell, output, pin, kind):
    found = [timing for timing in cell.pin(output).timings if pin in timing.related_pin.split()
             and (timing.timing_type.startswith(f"three_state_{kind}") if kind != "combinational"
                  else timing.timing_type.startswith("combinational"))]
    assert found, f"no {kind} timing group from {pin} to {output}"
    return found


def entry(timings, table):
    """The table's entry at the specify point, the largest where several groups (rise and fall apart, or a when each) give it."""
    found = [timing.tables[table] for timing in timings if table in timing.tables]
    assert found, f"no {table} table"
    for one in found:
        assert len(one.index_1) > POINT[0] and len(one.index_2) > POINT[1], f"{table} is smaller than 4 by 4"
    return max(one.at(*POINT) for one in found)


def expected_delays(cell, output, pin, count):
    """The Liberty entries a specify line stands for: rise and fall, or the six three-state delays."""
    if count == 2:
        groups = timing_groups(cell, output, pin, "combinational")
        return [entry(groups, "cell_rise"), entry(groups, "cell_fall")]
    assert count == 6, f"a specify line of {pin} has {count} delays"
    enable, disable = (timing_groups(cell, output, pin, kind) for kind in ("enable", "disable"))
    to_one, to_zero = entry(enable, "cell_rise"), entry(enable, "cell_fall")
    from_zero, from_one = entry(disable, "cell_rise"), entry(disable, "cell_fall")
    return [to_one, to_zero, from_zero, to_one, from_one, to_zero]


# Commands as printed

@pytest.mark.parametrize("printed", [command for _, command in COMMANDS if command])
def test_command_printed(printed):
    assert printed in readme()


def test_rules_match_committed(project):
    ran(project, "rules")
    assert (project[0] / "rules/sg13g2.toml").read_text() == (ROOT / "rules/sg13g2.toml").read_text()


def test_synth_writes_views(project):
    done = ran(project, "synth")
    assert done.stdout.startswith(f"ifx_{CELL}: ")
    for kind in ("gds", "lef", "cdl"):
        assert (project[0] / f"build/{kind}/ifx_{CELL}.{kind}").is_file()


def test_python_example(project):
    ran(project, "python")
    layout = db.Layout()
    layout.read(str(project[0] / f"build/{CELL}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [f"ifx_{CELL}"]


# Views

def test_specify_delays_from_typical_liberty(project):
    ran(project, "views")
    library = liberty.read(project[0] / "build/lib/ifx_typ_1p20V_25C.lib")
    cell = library.cell(f"ifx_{CELL}")
    model = (project[0] / f"build/verilog/ifx_{CELL}.v").read_text()

    lines = SPECIFY.findall(model)
    assert {pin for pin, _, _ in lines} == {pin.name for pin in cell.inputs}
    for pin, output, delays in lines:
        written = [float(value) for value in delays.split(",")]
        assert written == expected_delays(cell, output, pin, len(written)), f"specify delays of {pin} to {output}"


def test_datasheet_written(project):
    done = ran(project, "views")
    datasheet = project[0] / f"build/doc/ifx_{CELL}.md"
    assert datasheet.is_file()
    assert f"wrote build/doc/ifx_{CELL}.md" in done.stdout.splitlines()
