from pathlib import Path

import pytest

from rowsa.cli import main

CASES = Path(__file__).resolve().parent / "cases"

COMMANDS = [["netlist", "pixel"], ["bench", "logslope"], ["bench", "ladder"], ["layout", "pixel"], ["fit"]]

# each case and a piece of text its error line must carry besides the file name
FAULTS = [
    ("garbled.toml", "line 15"),
    ("garbled.toml", "device.nv.w: "),
    ("missing_nv_w.toml", "device.nv.w: "),
    ("nokit.toml", "kit: "),
    ("unknown_key.toml", "detector.extra: unknown key"),
    ("misspelt_bias.toml", "bias.vgb: unknown key"),
    ("unknown_device.toml", "device.nx: unknown key"),
]

# faults of the file as a whole, whose line names no key
FILE_FAULTS = [
    ("no_key_line.toml", "not valid TOML"),
    ("not_utf8.toml", "not UTF-8 text"),
    ("absent.toml", "no such file"),
]
CASE_FILES = sorted({case for case, _ in FAULTS + FILE_FAULTS})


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
@pytest.mark.parametrize("case, text", FILE_FAULTS)
def test_file_fault_names_no_key(capsys, tmp_path, command, case, text):
    line = error_line(capsys, command, case, tmp_path / "out")
    prefix = f"rowsa: error: {CASES / case}: "
    assert line.startswith(prefix)
    assert line[len(prefix):].startswith(text)


@pytest.mark.parametrize("command", COMMANDS, ids=" ".join)
@pytest.mark.parametrize("case", CASE_FILES)
def test_no_output_left(capsys, tmp_path, command, case):
    fresh = tmp_path / "fresh"
    error_line(capsys, command, case, fresh)
    assert not fresh.exists()

    kept = tmp_path / "kept"
    kept.write_text("earlier output\n")
    error_line(capsys, command, case, kept)
    assert kept.read_text() == "earlier output\n"

    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept"]


# outputs that can't be written

def unwritable(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder\n")
    return {"under_a_file": blocker / "out", "under_proc": Path("/proc/rowsa/out"), "a_folder": tmp_path}


@pytest.mark.parametrize("command", COMMANDS, ids=" ".join)
@pytest.mark.parametrize("where", ["under_a_file", "under_proc", "a_folder"])
def test_unwritable_output(capsys, tmp_path, command, where):
    output = unwritable(tmp_path)[where]
    status = main([*command, "--design", str(CASES.parent.parent / "design" / "pixel.toml"), "-o", str(output)])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert lines == [lines[0]] and lines[0].startswith(f"rowsa: error: {output}: cannot ")
    assert (tmp_path / "blocker").read_text() == "a file, not a folder\n"
