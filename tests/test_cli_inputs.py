import dataclasses
import os
import shutil
import stat
from pathlib import Path

import pytest

import rowsa.fit
import rowsa.ladder
from rowsa.cli import main
from rowsa.design import RowsaError, load_pixel
from rowsa.fit import load_fit
from rowsa.ladder import NODES, ladder_cases
from rowsa.pixel import LAMBDA_NODES, PITCH_MAX_UM

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"


def run(argv):
    try:
        return main([str(word) for word in argv])
    except SystemExit as stop:
        return stop.code


def refused(capsys, argv):
    """The one error line of a command that must stop with status 2."""
    status = run(argv)
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1, lines
    return lines[0]


@pytest.fixture
def no_simulation(monkeypatch):
    def transistor_ladder(*args, **kwargs):
        raise AssertionError("the ladder ran before its arguments were checked")
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", transistor_ladder)


def fixed_ladder(pixel, cases, corner, nodes, netlist=None, runs=None, background=None):
    return {case["name"]: 1.0 for case in cases}


@pytest.fixture
def design_copy(tmp_path):
    """A design file and its fit in a folder of their own, with the bytes of the design to compare."""
    design, fit = tmp_path / "pixel.toml", tmp_path / "fit.toml"
    shutil.copy(DESIGN, design)
    shutil.copy(FIT, fit)
    return design, fit, design.read_bytes()


def size(design, fit, *options):
    return ["size", "pixel", "--design", design, "--fit", fit, *options]


# rowsa size pixel --lambda-nodes

@pytest.mark.parametrize("value", ["1e9", "64.01", "0.0999", "0", "-1", "nan", "inf"])
def test_lambda_out_of_range(capsys, value):
    line = refused(capsys, size(DESIGN, FIT, "--lambda-nodes", value))
    assert line.startswith(f"rowsa: error: --lambda-nodes {float(value):g} ")
    assert f"{LAMBDA_NODES[0]:g} to {LAMBDA_NODES[1]:g} nodes" in line


@pytest.mark.parametrize("value", ["0.1", "64"])
def test_lambda_at_the_range_ends_reaches_the_fit_window(capsys, design_copy, value):
    # both ends are taken, and then refused by the fit's window, not by the range
    design, fit, _ = design_copy
    line = refused(capsys, size(design, fit, "--lambda-nodes", value))
    assert "--lambda-nodes" not in line and "outside 0.1 to 10" in line


def test_write_refuses_lambda_nodes(capsys, design_copy):
    design, fit, before = design_copy
    line = refused(capsys, size(design, fit, "--lambda-nodes", "1", "--write"))
    assert "--write" in line and "--lambda-nodes" in line
    assert design.read_bytes() == before


def test_write_without_lambda_nodes(capsys, design_copy):
    design, fit, before = design_copy
    assert run(size(design, fit, "--write")) == 0
    assert design.read_bytes() == before


# rowsa size pixel --pitch-um

@pytest.mark.parametrize("value", ["0", "-20", f"{PITCH_MAX_UM + 0.01:g}", "1e6", "nan"])
def test_pitch_out_of_range(capsys, value):
    line = refused(capsys, size(DESIGN, FIT, "--pitch-um", value))
    assert line.startswith(f"rowsa: error: --pitch-um {float(value):g} ")
    assert f"at most {PITCH_MAX_UM:g} um" in line


@pytest.mark.parametrize("value", ["15", "19.35"])
def test_pitch_under_the_cell_names_the_option(capsys, value):
    line = refused(capsys, size(DESIGN, FIT, "--pitch-um", value))
    assert line.startswith(f"rowsa: error: --pitch-um {value}: ")
    assert "need 19.37 um" in line


# the AGND shield beside OUT needs a 19.92 um pitch at the committed sizes
@pytest.mark.parametrize("value", ["19.92", f"{PITCH_MAX_UM:g}"])
def test_pitch_inside(capsys, value):
    assert run(size(DESIGN, FIT, "--pitch-um", value)) == 0
    assert f"{float(value):g} x {float(value):g} um" in capsys.readouterr().out


# rowsa ladder --nodes and --ratio

@pytest.mark.parametrize("value", [NODES[1] + 1, 100000])
def test_long_ladder_refused(capsys, no_simulation, value):
    line = refused(capsys, ["ladder", "--nodes", value])
    assert f"--nodes {NODES[0]} to {NODES[1]}" in line


def test_longest_ladder(capsys, monkeypatch):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder)
    assert run(["ladder", "--nodes", NODES[1]]) == 0
    assert f"{NODES[1]} nodes" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["--nodes", "abc"], ["--nodes", "1e5"], ["--ratio", "one"], ["--corners", "nokit"]])
def test_garbled_ladder_options(capsys, no_simulation, argv):
    assert refused(capsys, ["ladder", *argv]).startswith("rowsa ladder: error: argument ")


@pytest.mark.parametrize("value", ["1e9", "10.01", "0.0999", "0.001"])
def test_ratio_out_of_reach(capsys, no_simulation, value):
    line = refused(capsys, ["ladder", "--ratio", value])
    assert line.startswith(f"rowsa: error: --ratio {float(value):g} needs VGH - VGV = ")
    assert "outside 0.1 to 10" in line


@pytest.mark.parametrize("value", ["9.99", "0.1001"])
def test_ratio_in_reach(capsys, monkeypatch, value):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder)
    assert run(["ladder", "--nodes", NODES[1], "--ratio", value]) == 0
    assert "fit at tt" in capsys.readouterr().out


def test_missing_netlist_refused_before_a_run_folder(capsys, monkeypatch, tmp_path, no_simulation):
    monkeypatch.chdir(tmp_path)
    missing = tmp_path / "extracted.spice"
    line = refused(capsys, ["ladder", "--design", DESIGN, "--fit", FIT, "--netlist", missing])
    assert line == f"rowsa: error: {missing}: no such netlist"
    assert list(tmp_path.iterdir()) == []


def test_ratio_past_the_supply():
    # VGV 10 mV under AVDD leaves no room for Gh/Gv 2, whose VGH is 34 mV over VGV at tt
    pixel = load_pixel(DESIGN)
    fit = load_fit(FIT, pixel)
    high = dataclasses.replace(pixel, vgv=pixel.avdd - 0.01)
    with pytest.raises(RowsaError, match=r"--ratio 2 needs VGH = 3\.3\d+ V at tt, outside 0 to AVDD \(3\.3 V\)"):
        ladder_cases(high, fit, [2.0], "tt")
    assert ladder_cases(high, fit, [0.5], "tt")[0]["vgh"] < high.avdd


# outputs

def test_array_checks_both_outputs_first(capsys, tmp_path):
    netlist = tmp_path / "a.spice"
    line = refused(capsys, ["array", "4x4", "--design", DESIGN, "-o", netlist, "--tcl", "/proc/x.tcl"])
    assert line.startswith("rowsa: error: /proc/x.tcl: cannot ")
    assert list(tmp_path.iterdir()) == []


def test_array_tcl_in_a_missing_folder(capsys, tmp_path):
    netlist = tmp_path / "a.spice"
    line = refused(capsys, ["array", "4x4", "--design", DESIGN, "-o", netlist, "--build", tmp_path / "build"])
    assert line == (f"rowsa: error: {tmp_path}/build/layout/pixel_array4x4.tcl: cannot write, "
                    f"its folder {tmp_path}/build/layout does not exist")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", [["netlist", "pixel"], ["bench", "logslope"], ["array", "2x2", "--tcl", "-"]],
                         ids=" ".join)
def test_missing_folder_is_not_made(capsys, tmp_path, command):
    output = tmp_path / "missing" / "deeper" / "out"
    line = refused(capsys, [*command, "--design", DESIGN, "-o", output])
    assert line.endswith(f"its folder {output.parent} does not exist")
    assert list(tmp_path.iterdir()) == []


def test_fit_checks_its_output_before_running(capsys, monkeypatch, tmp_path):
    def fit(*args, **kwargs):
        raise AssertionError("the fit ran before its output was checked")
    monkeypatch.setattr(rowsa.fit, "fit", fit)
    output = tmp_path / "missing" / "fit.toml"
    assert refused(capsys, ["fit", "--design", DESIGN, "-o", output]).endswith("does not exist")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600)])
def test_written_file_mode_follows_umask(tmp_path, mask, mode):
    output = tmp_path / "pixel.spice"
    previous = os.umask(mask)
    try:
        assert run(["netlist", "pixel", "--design", str(DESIGN), "-o", str(output)]) == 0
        # a second write replaces the file, and the mode comes from the umask again
        assert run(["netlist", "pixel", "--design", str(DESIGN), "-o", str(output)]) == 0
    finally:
        os.umask(previous)
    assert stat.S_IMODE(output.stat().st_mode) == mode
    assert [path.name for path in tmp_path.iterdir()] == ["pixel.spice"]


# rowsa lef

@pytest.mark.parametrize("cells", [["nosuchcell"], ["pixel", "nosuchcell"], ["pixel_array17x17"],
                                   ["pixel_array04x4"], ["pixel_array4x4x4"], ["Pixel"]])
def test_lef_refuses_unknown_cells(capsys, cells):
    line = refused(capsys, ["lef", *cells, "--design", DESIGN])
    assert line.startswith(f"rowsa: error: cell {cells[-1]!r} ")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("cells", [["pixel"], ["pixel_array1x1", "pixel_array16x16", "pixel_array4x4"]])
def test_lef_takes_drawn_cells(capsys, cells):
    assert run(["lef", *cells, "--design", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    assert all(f"load {cell}" in out for cell in cells)
