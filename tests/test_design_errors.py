from pathlib import Path

import pytest

from rowsa.cli import main

CASES = Path(__file__).resolve().parent / "cases"

COMMANDS = [["netlist", "pixel"], ["bench", "logslope"], ["layout", "pixel"]]

# each case and a piece of text its error line must carry besides the file name
FAULTS = [
    ("garbled.toml", "line 13"),
    ("garbled.toml", "device.nv.w: "),
    ("missing_nv_w.toml", "device.nv.w: "),
    ("nokit.toml", "kit: "),
]


def error_line(capsys, command, case, output):
    status = main([*command, "--design", str(CASES / case), "-o", str(output)])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1
    return lines[0]


@pytest.mark.parametrize("command", COMMANDS, ids=" ".join)
@pytest.mark.parametrize("case, text", FAULTS)
def test_fault_named(capsys, tmp_path, command, case, text):
    line = error_line(capsys, command, case, tmp_path / "out")
    assert line.startswith(f"rowsa: error: {CASES / case}: ")
    assert text in line


@pytest.mark.parametrize("command", COMMANDS, ids=" ".join)
@pytest.mark.parametrize("case", ["garbled.toml", "missing_nv_w.toml", "nokit.toml"])
def test_no_output_left(capsys, tmp_path, command, case):
    fresh = tmp_path / "fresh"
    error_line(capsys, command, case, fresh)
    assert not fresh.exists()

    kept = tmp_path / "kept"
    kept.write_text("earlier output\n")
    error_line(capsys, command, case, kept)
    assert kept.read_text() == "earlier output\n"

    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept"]
