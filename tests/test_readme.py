import re
import subprocess
import sys
from pathlib import Path

import pytest

from rowsa.cli import parser
from rowsa.design import load_pixel
from rowsa.netlist import pixel_netlist

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
COMMANDS = sorted(set(re.findall(r"^\| `(rowsa [^`]+)`", README, re.MULTILINE)))


def test_readme_lists_commands():
    assert COMMANDS


@pytest.mark.parametrize("command", COMMANDS)
def test_readme_command_parses(command):
    parser().parse_args(command.split()[1:])


def test_installed_command_runs(monkeypatch):
    # the README sends a new user to .venv/bin/rowsa
    rowsa = Path(sys.executable).with_name("rowsa")
    monkeypatch.chdir(ROOT)
    done = subprocess.run([str(rowsa), "netlist", "pixel", "-o", "-"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == pixel_netlist(load_pixel("design/pixel.toml"))
