import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import rowsa.fit
from rowsa.cli import main
from rowsa.design import RowsaError, load_pixel
from rowsa.fit import (RESIDUAL_MAX, WINDOW_A, CornerFit, FitError, fit_gate, fit_source, fit_text, load_fit,
                       read_sweep)
from rowsa.ladder import bias_for

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"

# NV is 2/4 um
W_OVER_L = 0.5

_spec = importlib.util.spec_from_file_location("make_sweeps", CASES / "make_sweeps.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)
UT = generator.UT


def test_committed_sweeps_are_current(tmp_path):
    generator.main(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        assert (CASES / path.name).read_text() == path.read_text(), path.name


# synthetic sweeps

def test_ekv_gate():
    kappa, i0, _, window, specific = fit_gate(*read_sweep(CASES / "ekv_gate.txt"), W_OVER_L)
    assert kappa == pytest.approx(generator.KAPPA, rel=0.01)

    # Deep in weak inversion the EKV form is IS exp((kappa (Vg - VT) - Vs) / UT), which is
    # I0 (W/L) exp(kappa Vg / UT) with I0 = IS exp(-(kappa VT + Vs) / UT) / (W/L). I0 itself is
    # that line taken down to Vg = 0, where the 0.6% low kappa of this sweep (1 nA is 0.001 IS,
    # so the EKV form has started to bend) puts it 60% off. We hold the line at the window centre.
    weak_i0 = generator.SPECIFIC_A * math.exp(-(generator.KAPPA * generator.VT_V + generator.SOURCE_AT_V) / UT)
    weak_i0 /= W_OVER_L
    centre = sum(window) / 2

    def line(i0_a, slope_factor):
        return i0_a * W_OVER_L * math.exp(slope_factor * centre / UT)

    assert line(i0, kappa) == pytest.approx(line(weak_i0, generator.KAPPA), rel=0.02)

    # The fit puts the specific current where gm UT / (kappa I) has fallen to 1/golden (0.618),
    # the charge-based interpolation at IC = 1. In the ln^2 form that ratio is
    # sigma(x) / ln(1 + e^x), still 0.632 at IS, and 0.618 only at x = 0.626, or 1.111 IS.
    # The fitted kappa is a little low, which moves the fit's point up another 3%.
    assert specific == pytest.approx(1.111 * generator.SPECIFIC_A, rel=0.05)


def test_source_sweep():
    n_s, slopes = fit_source(*read_sweep(CASES / "source_sweep.txt"))
    assert n_s == pytest.approx([generator.N_S] * 4, rel=1e-6)
    assert slopes == pytest.approx([generator.N_S * UT * math.log(10) * 1e3] * 4, rel=1e-6)


# real sweep at tt

def test_tt_gate_against_two_points():
    voltage, current = read_sweep(CASES / "tt_gate.txt")
    kappa = fit_gate(voltage, current, W_OVER_L)[0]
    low, high = (int(np.argmin(np.abs(np.log(current / target)))) for target in (10e-12, 1e-9))
    rise = math.log(current[high] / current[low])
    span = voltage[high] - voltage[low]
    assert kappa == pytest.approx(UT * rise / span, rel=0.05)

    # the committed fit came from this sweep
    fit = load_fit(FIT)
    assert fit.corner("tt").kappa == pytest.approx(kappa, rel=1e-5)

    # Gh = 0.1 Gv at equal W/L, where UT drops out of the two-point value
    step = bias_for(load_pixel(DESIGN), fit.corner("tt"), 0.1)
    assert step == pytest.approx(math.log(0.1) * span / rise, rel=0.05)


# refused sweeps

REFUSED = [
    ("bent_gate.txt", "above 0.1 of the specific current"),
    # An EKV device with IS at 5 nA puts 1 nA at 0.2 IS. The residual limit stops it before the
    # weak-inversion check is reached.
    ("ekv_gate_moderate.txt", "misses the fitted line"),
    ("kinked_gate.txt", "misses the fitted line"),
    ("truncated_gate.txt", "does not reach 1e-11 A"),
    ("garbled_gate.txt", ":101: not a sweep point"),
    ("empty_gate.txt", "holds 0 sweep points"),
    ("absent_gate.txt", "cannot read the sweep"),
]


@pytest.mark.parametrize("case, text", REFUSED)
def test_sweep_refused(case, text):
    path = CASES / case
    with pytest.raises(FitError) as error:
        fit_gate(*read_sweep(path), W_OVER_L, what=str(path))
    assert str(error.value).startswith(str(path))
    assert text in str(error.value)


def test_residual_limit():
    voltage = generator.GATE_V
    straight = generator.kinked_gate(voltage, 0)
    inside = (straight >= WINDOW_A[0]) & (straight <= WINDOW_A[1])

    # The grid is symmetric about the tent, so the least-squares line through it is flat at its mean.
    tent = generator.tent(voltage[inside], generator.KINK_CENTRE_V, generator.KINK_HALF_V)
    unit = np.abs(tent - tent.mean()).max()

    passed = fit_gate(voltage, generator.kinked_gate(voltage, 0.99 * RESIDUAL_MAX / unit), W_OVER_L)
    assert passed[2] == pytest.approx(0.99 * RESIDUAL_MAX)
    with pytest.raises(FitError, match="misses the fitted line"):
        fit_gate(voltage, generator.kinked_gate(voltage, 1.01 * RESIDUAL_MAX / unit), W_OVER_L)


def test_weak_inversion_limit():
    voltage = generator.GATE_V
    specific = fit_gate(voltage, generator.bent_gate(voltage, specific=10.2e-9), W_OVER_L)[4]
    assert specific == pytest.approx(10.2e-9, rel=0.002)
    with pytest.raises(FitError, match="above 0.1 of the specific current"):
        fit_gate(voltage, generator.bent_gate(voltage, specific=9.8e-9), W_OVER_L)


# failed ngspice run

@pytest.mark.parametrize("before", [None, "kept\n"], ids=["absent", "existing"])
def test_failed_run_writes_nothing(capsys, monkeypatch, tmp_path, before):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("this is not a model library\n")
    monkeypatch.setattr(rowsa.fit, "library", lambda kit: garbage)

    # fit_corner takes the relative build/runs as its default, bound at import, so we move the cwd
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "fit.toml"
    if before is not None:
        output.write_text(before)

    status = main(["fit", "--corners", "tt", "--design", str(DESIGN), "-o", str(output)])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1
    assert lines[0].startswith("rowsa: error: build/runs/fit-tt: ngspice failed")
    assert (tmp_path / "build" / "runs" / "fit-tt" / "fit-tt.sp").is_file()
    assert (output.read_text() if output.exists() else None) == before


# fit.toml

FIT_FAULTS = [
    ("absent_fit.toml", "no such file"),
    ("garbled_fit.toml", "not a fit file"),
    ("no_corner_fit.toml", "corner: no corner is fitted"),
    ("stale_vgv_fit.toml", "device.vgv: fitted at 3.1"),
    ("stale_nv_fit.toml", "device.w: fitted at 4"),
]


@pytest.mark.parametrize("case, text", FIT_FAULTS)
def test_load_fit_refused(case, text):
    with pytest.raises(RowsaError) as error:
        load_fit(CASES / case, load_pixel(DESIGN))
    assert str(error.value).startswith(f"{CASES / case}: ")
    assert text in str(error.value)


def test_load_fit_corner_not_table():
    with pytest.raises(RowsaError, match=re.escape(f"{CASES / 'corner_number_fit.toml'}: corner")):
        load_fit(CASES / "corner_number_fit.toml")


@pytest.mark.parametrize("command", ["size", "bench"])
@pytest.mark.parametrize("case", [case for case, _ in FIT_FAULTS] + ["ss_only_fit.toml"])
def test_bad_fit_stops_command(capsys, tmp_path, command, case):
    design = tmp_path / "pixel.toml"
    shutil.copy(DESIGN, design)
    deck = tmp_path / "ladder.sp"
    argv = {"size": ["size", "pixel", "--write"], "bench": ["bench", "ladder", "-o", str(deck)]}[command]

    status = main([*argv, "--design", str(design), "--fit", str(CASES / case)])
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"rowsa: error: {CASES / case}: ")
    assert captured.out == ""
    assert not deck.exists()
    assert design.read_text() == DESIGN.read_text()


def test_fit_text_round_trip(tmp_path):
    pixel = load_pixel(DESIGN)
    kappa, i0, residual, window, specific = fit_gate(*read_sweep(CASES / "tt_gate.txt"), W_OVER_L)
    n_s, slopes = fit_source(*read_sweep(CASES / "source_sweep.txt"))
    corner = CornerFit("tt", 1.94676, kappa, i0, residual, window, specific, n_s, slopes)

    path = tmp_path / "fit.toml"
    path.write_text(fit_text(pixel, {"tt": corner}, "rowsa fit --corners tt"))
    again = load_fit(path, pixel).corner("tt")
    assert (again.source_v, again.kappa, again.i0_a, *again.window_v) == pytest.approx(
        (corner.source_v, kappa, i0, *window), rel=1e-5)
    assert (again.residual, again.specific_a) == pytest.approx((residual, specific), rel=1e-3)
    assert again.n_s == pytest.approx(n_s, abs=1e-4)
    assert again.slope_mv == pytest.approx(slopes, abs=0.01)


def test_committed_fit_in_tool_format(monkeypatch):
    monkeypatch.chdir(ROOT)
    pixel = load_pixel("design/pixel.toml")
    fit = load_fit("design/fit.toml", pixel)
    assert fit_text(pixel, fit.corners, "rowsa fit --corners tt ss ff") == FIT.read_text()
