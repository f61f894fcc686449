import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*targets):
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "-n", *targets], cwd=ROOT, env=env, capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def outputs(lines):
    return [match.group(1) for line in lines for match in re.finditer(r"-o (\S+)", line)]


def test_signoff_runs_after_its_build():
    lines = dry_run("signoff")
    first = next(index for index, line in enumerate(lines) if "signoff run" in line)
    before = "\n".join(lines[:first])
    assert "rowsa.cli layout pixel" in before
    assert "-o build/fresh/pixel.spice" in before


def test_plain_make_leaves_committed_files_alone():
    assert not [path for path in outputs(dry_run()) if not path.startswith("build/")]


def test_every_committed_file_is_rebuilt_and_compared():
    committed = outputs(dry_run("committed"))
    fresh = outputs(dry_run("fresh"))
    pairs = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        configuration = tomllib.loads(path.read_text())
        pairs.update({entry["committed"]: entry["built"] for entry in configuration.get("rebuilt", [])})
    assert committed
    for path in committed:
        assert pairs.get(path) == f"build/fresh/{Path(path).name}"
        assert pairs[path] in fresh


@pytest.mark.parametrize("target", ["netlists", "fresh", "layout", "committed"])
def test_build_folders_are_made_before_rowsa_writes_into_them(target):
    # rowsa refuses an output whose folder is missing, so each target makes its own folders under build/
    made = set()
    for line in dry_run(target):
        words = line.split()
        if words[:2] == ["mkdir", "-p"]:
            made.update(words[2:])
        for match in re.finditer(r"(?:-o|--tcl) (\S+)", line):
            folder = str(Path(match.group(1)).parent)
            assert folder in made or not folder.startswith("build"), f"{target}: {line}"
