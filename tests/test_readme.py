import re
import subprocess
import sys
from pathlib import Path

import pytest

from rowsa.cli import command_parser, parser
from rowsa.design import load_pixel
from rowsa.netlist import pixel_netlist

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()


def table_commands(header):
    """rowsa calls in the first column of the README's table under header."""
    lines = README.splitlines()
    start = lines.index(header)
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(line)
    return sorted({match.group(1) for row in rows for match in [re.match(r"^\| `(rowsa [^`]+)`", row)] if match})


COMMANDS = table_commands("| Command | Does |")
PLANNED = table_commands("| Call in the plan | State |")


def test_readme_lists_commands():
    assert COMMANDS
    assert PLANNED == ["rowsa report pixel"]


@pytest.mark.parametrize("command", COMMANDS)
def test_readme_command_parses(command):
    words = command.split()[1:]
    command_parser(words).parse_args(words)


@pytest.mark.parametrize("command", PLANNED)
def test_planned_command_is_not_built(capsys, command):
    with pytest.raises(SystemExit) as stop:
        parser().parse_args(command.split()[1:])
    assert stop.value.code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_installed_command_runs(monkeypatch):
    # the README sends a new user to .venv/bin/rowsa
    rowsa = Path(sys.executable).with_name("rowsa")
    monkeypatch.chdir(ROOT)
    done = subprocess.run([str(rowsa), "netlist", "pixel", "-o", "-"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == pixel_netlist(load_pixel("design/pixel.toml"))


def test_readme_gives_the_input_bounds():
    from rowsa.ladder import NODES
    from rowsa.pixel import LAMBDA_NODES, PITCH_MAX_UM

    rows = {line.split("|")[1].strip(): line for line in README.splitlines() if line.startswith("| `")}
    assert f"| {LAMBDA_NODES[0]:g} to {LAMBDA_NODES[1]:g} nodes " in rows["`size --lambda-nodes`"]
    assert f"at most {PITCH_MAX_UM:g} um" in rows["`size --pitch-um`"]
    assert f"| {NODES[0]} to {NODES[1]} |" in rows["`ladder --nodes`"]
