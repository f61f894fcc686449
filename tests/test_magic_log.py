"""CIF and GDS errors in Magic's logs fail make layout."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from layouts import magic_build
from rowsa.layout.canvas import LayoutError
from rowsa.layout.magiclog import log_problems, main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
NARROW = ROOT / "tests" / "faults" / "base_contact_narrow.patch"
NO_ROOM = "CIF error in cell pixel, layer CONT: no room for contacts in area!"


# the check

def test_missing_log_fails(tmp_path, capsys):
    with pytest.raises(LayoutError, match="no Magic log to check"):
        log_problems(tmp_path / "pixel.magic.log")
    assert main([str(tmp_path / "pixel.magic.log")]) == 2
    assert "no Magic log to check" in capsys.readouterr().err


def test_empty_log_fails(tmp_path):
    log = tmp_path / "pixel.magic.log"
    log.write_text("\n")
    assert main([str(log)]) == 2


def test_clean_log_passes(tmp_path, capsys):
    out = magic_build(DESIGN, tmp_path)
    log = out / "pixel.magic.log"
    assert "Generating output for cell pixel" in log.read_text()
    assert log_problems(log) == []
    assert main([str(log)]) == 0
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("line", [
    "2 problems occurred.  See feedback entries.",
    "1 problem occurred.  See feedback entries.",
    f"Feedback #1: {NO_ROOM}",
    f"rowsa layout pixel: feedback 1 of 1 at (1.430, 9.260) to (18.570, 9.340) um: {NO_ROOM}",
    'Calma output error:  Can\'t find GDS file "a.gds" for vendor cell "a".  It will not be output.',
    "Cannot open build/gds/pixel.gds to write GDS-II stream output",
], ids=["count", "one", "find", "ours", "calma", "cannot_open"])
def test_each_error_line_fails(tmp_path, capsys, line):
    log = tmp_path / "pixel.magic.log"
    log.write_text(f"Magic 8.3 revision 629\n   Generating output for cell pixel\n{line}\n")
    assert log_problems(log) == [(3, line)]
    assert main([str(log)]) == 1
    assert f"pixel.magic.log:3: {line}" in capsys.readouterr().err


def test_one_bad_log_of_several_fails(tmp_path):
    clean, bad = tmp_path / "clean.log", tmp_path / "bad.log"
    clean.write_text("Magic 8.3 revision 629\n")
    bad.write_text(f"{NO_ROOM}\n")
    assert main([str(clean), str(bad), str(clean)]) == 1
    assert main([str(bad), str(tmp_path / "none.log")]) == 2


# the build

def project_copy(folder):
    """A copy of the project's files with the project's .venv linked in, as signoff plants a fault."""
    copy = folder / "project"
    shutil.copytree(ROOT, copy, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def make_layout(project):
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    # -o: the linked .venv is installed already, whatever the copy's file times say
    return subprocess.run(["make", "-o", ".venv/.installed", "layout"], cwd=project, env=env, capture_output=True,
                          text=True, timeout=600)


def test_narrowed_contact_fails_make_layout(tmp_path):
    project = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-i", str(NARROW)], cwd=project, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = make_layout(project)
    assert done.returncode != 0
    assert NO_ROOM in done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    assert NO_ROOM in (project / "build" / "layout" / "pixel.magic.log").read_text()
    assert not (project / "build" / "gds" / "pixel_array4x4.gds").exists()
