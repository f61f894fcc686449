import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import rowsa.fit
from decks import lone_pixel
from rowsa.cli import main
from rowsa.constants import UT
from rowsa.design import RowsaError, load_pixel
from rowsa.fit import (DETECTOR_IE_A, DETECTOR_TOLERANCE, RESIDUAL_MAX, WINDOW_A, CornerFit, FitError, deck,
                       detector_gain, fit_gate, fit_source, fit_text, load_fit, read_sweep)
from rowsa.ladder import bias_for
from rowsa.netlist import pixel_netlist
from rowsa.render import number
from rowsa.spice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"

# NV is 2/4 um
W_OVER_L = 0.5

_spec = importlib.util.spec_from_file_location("make_sweeps", CASES / "make_sweeps.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)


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
    ("stale_emitters_fit.toml", "device.emitters: fitted at 4"),
    ("fractional_emitters_fit.toml", "device.emitters: expected a whole number of emitters, got 8.5"),
    ("other_currents_fit.toml", "device.detector_ie_a: the gain is fitted at [1e-12, 1e-10, 1e-08]"),
    ("no_detector_fit.toml", "corner.tt.detector_ib_a: missing"),
    ("garbled_detector_fit.toml", "corner.tt.detector_beta: expected a list of 3 numbers"),
    ("short_detector_fit.toml", "corner.tt.detector_ib_a: expected a list of 3 numbers"),
    ("negative_gain_fit.toml", "corner.tt.detector_beta: -4.0075 is not positive"),
    ("zero_base_fit.toml", "corner.tt.detector_ib_a: 0 is not positive"),
    ("zero_voltage_fit.toml", "corner.tt.detector_v: 0 is not positive"),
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


@pytest.mark.parametrize("command", ["size", "ladder", "fpn"])
@pytest.mark.parametrize("case", [case for case, _ in FIT_FAULTS] + ["ss_only_fit.toml"])
def test_bad_fit_stops_command(capsys, tmp_path, command, case):
    design = tmp_path / "pixel.toml"
    shutil.copy(DESIGN, design)
    output = tmp_path / "bench.sp"
    argv = ["size", "pixel", "--write"] if command == "size" else ["bench", command, "-o", str(output)]

    status = main([*argv, "--design", str(design), "--fit", str(CASES / case)])
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"rowsa: error: {CASES / case}: ")
    assert captured.out == ""
    assert not output.exists()
    assert design.read_text() == DESIGN.read_text()


def test_fit_text_round_trip(tmp_path):
    pixel = load_pixel(DESIGN)
    kappa, i0, residual, window, specific = fit_gate(*read_sweep(CASES / "tt_gate.txt"), W_OVER_L)
    n_s, slopes = fit_source(*read_sweep(CASES / "source_sweep.txt"))
    detector = ((2.11532, 1.85465, 1.76315), (8.08962e-13, 1.99701e-10, 1.19796e-09), (0.23681, 4.0075, 7.3475))
    corner = CornerFit("tt", 1.94676, kappa, i0, residual, window, specific, n_s, slopes, *detector)

    path = tmp_path / "fit.toml"
    path.write_text(fit_text(pixel, {"tt": corner}, "rowsa fit --corners tt"))
    again = load_fit(path, pixel).corner("tt")
    assert (again.source_v, again.kappa, again.i0_a, *again.window_v) == pytest.approx(
        (corner.source_v, kappa, i0, *window), rel=1e-5)
    assert (again.residual, again.specific_a) == pytest.approx((residual, specific), rel=1e-3)
    assert again.n_s == pytest.approx(n_s, abs=1e-4)
    assert again.slope_mv == pytest.approx(slopes, abs=0.01)
    assert (again.detector_v, again.detector_ib_a, again.detector_beta) == detector


def test_committed_fit_in_tool_format(monkeypatch):
    monkeypatch.chdir(ROOT)
    pixel = load_pixel("design/pixel.toml")
    fit = load_fit("design/fit.toml", pixel)
    assert fit_text(pixel, fit.corners, "rowsa fit --corners tt ss ff") == FIT.read_text()


# the detector's gain

def detector_figures(ratios=(1, 1, 1), gains=(0.24, 4.0, 7.3)):
    """Deck figures for emitters that carry ratio times each target current at the given gains."""
    values = {}
    for index, (target, ratio, gain) in enumerate(zip(DETECTOR_IE_A, ratios, gains)):
        values[f"detector_v_{index}"] = 2.1 - 0.1 * index
        values[f"detector_ib_{index}"] = target / (1 + gain)
        values[f"detector_ie_{index}"] = ratio * target
    return values


def test_detector_gain_from_figures():
    voltages, drives, gains = detector_gain(detector_figures(ratios=(1.002, 0.999, 1.0)))
    assert voltages == pytest.approx((2.1, 2.0, 1.9))
    assert drives == pytest.approx([target / (1 + gain) for target, gain in zip(DETECTOR_IE_A, (0.24, 4.0, 7.3))])
    assert gains == pytest.approx((1.002 * 1.24 - 1, 0.999 * 5.0 - 1, 7.3))


@pytest.mark.parametrize("index", range(len(DETECTOR_IE_A)))
@pytest.mark.parametrize("side", [-1, 1], ids=["low", "high"])
def test_detector_search_tolerance(index, side):
    inside = [1, 1, 1]
    inside[index] = 1 + side * 0.99 * DETECTOR_TOLERANCE
    detector_gain(detector_figures(ratios=inside))

    outside = [1, 1, 1]
    outside[index] = 1 + side * 1.01 * DETECTOR_TOLERANCE
    with pytest.raises(FitError, match=f"not within 1% of {number(DETECTOR_IE_A[index])} A"):
        detector_gain(detector_figures(ratios=outside))


@pytest.mark.parametrize("change, text", [
    ({"detector_ie_1": None}, "no detector_ie_1"),
    ({"detector_ib_2": math.nan}, "not a number"),
    ({"detector_ib_0": -8e-13}, "must both be positive"),
    ({"detector_ib_1": 1.2e-9}, "the gain -0.1667 is not positive"),
])
def test_detector_figures_refused(change, text):
    values = detector_figures()
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(FitError, match=re.escape(text)):
        detector_gain(values)


def test_fit_deck_repeats_the_emitters():
    pixel = load_pixel(DESIGN)
    text = deck(pixel, "tt")
    emitters = re.findall(r"^XQ\d+ 0 base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40$", text, re.MULTILINE)
    assert len(emitters) == pixel.emitters == 8
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("index", [1, 2], ids=["1n", "10n"])
def test_stored_gain_against_the_pixel(tmp_path, index):
    # A second calculation of the tt gain: the whole pixel, its node set by its own NV instead of a
    # source, with the stored base current drawn from BASE. SEL is low and VKEEP at AGND, so AVDD
    # carries NV's current, which is the emitter current. At 1 pA NSF's leakage of about 0.1 pA
    # would be a tenth of it, so that point is left to the search.
    pixel = load_pixel(DESIGN)
    corner = load_fit(FIT, pixel).corner("tt")
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(pixel_netlist(pixel))
    base = corner.detector_ib_a[index]
    text = "\n".join([
        *lone_pixel(pixel, netlist, "pixel at the stored base current", extra=[f"Ilight base 0 {base!r}"]),
        ".control",
        "op",
        "let emitter = -i(vavdd)",
        "echo emitter_a = $&emitter",
        "echo node_v = $&v(node)",
        ".endc",
        ".end",
        "",
    ])
    values = run("gain", text, ("emitter_a", "node_v"), runs=tmp_path)

    assert values["emitter_a"] == pytest.approx(DETECTOR_IE_A[index], rel=0.01)
    assert values["emitter_a"] / base - 1 == pytest.approx(corner.detector_beta[index], rel=0.02)
    assert values["node_v"] == pytest.approx(corner.detector_v[index], abs=0.002)


def test_gain_at_an_unfitted_current():
    corner = load_fit(FIT).corner("tt")
    assert corner.detector(1e-9) == (corner.detector_ib_a[1], corner.detector_beta[1])
    with pytest.raises(FitError, match="not at 1e-10 A"):
        corner.detector(1e-10)
