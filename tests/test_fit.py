import dataclasses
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
from rowsa.constants import TEMP_C, UT
from rowsa.design import Device, RowsaError, load_pixel
from rowsa.fit import (DETECTOR_IE_A, DETECTOR_TOLERANCE, DRAIN_STEP_V, LIGHT_A, RESIDUAL_MAX, WINDOW_A, CornerFit,
                       FitError, deck, detector_gain, fit_gate, fit_source, fit_text, load_fit, local_kappa, read_sweep,
                       source_conductance, zero_bias_conductance)
from rowsa.ladder import bias_for, light_ratio
from rowsa.netlist import pixel_netlist
from rowsa.render import number
from rowsa.spice import library, run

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
    ("old_fit.toml", "device.light_a: missing, so the file holds no fit per light level; run rowsa fit"),
    ("other_lights_fit.toml", "device.light_a: fitted at [1e-12, 1e-11, 1e-10, 1e-09, 3e-08]"),
    ("no_nh_fit.toml", "device.nh_w: missing"),
    ("stale_vgh_fit.toml", "device.vgh_r0p1: fitted at 2.9, but"),
    ("garbled_light_fit.toml", "corner.tt.light_gv_s: expected a list of 5 numbers"),
    ("short_light_fit.toml", "corner.tt.light_gh_r0p1_s: expected a list of 5 numbers"),
    ("zero_conductance_fit.toml", "corner.tt.light_gh_r1_s: 0 is not positive"),
    ("light_kappa_fit.toml", "corner.tt.light_kappa: 1.0 is outside 0.1 to 1"),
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
    light = ((2.11532, 2.03669, 1.94676, 1.85465, 1.76315), (0.6951, 0.5595, 0.5252, 0.5219, 0.5364),
             (3.3056e-11, 2.665e-10, 2.5228e-09, 2.4899e-08, 2.5591e-07),
             (2.7135e-11, 2.7269e-10, 2.7285e-09, 2.693e-08, 2.5067e-07),
             (6.8001e-13, 1.7293e-11, 2.6317e-10, 2.7979e-09, 2.721e-08))
    corner = CornerFit("tt", 1.94676, kappa, i0, residual, window, specific, n_s, slopes, *detector, *light, 0.5,
                       (pixel.vgh_r1, pixel.vgh_r0p1))

    path = tmp_path / "fit.toml"
    path.write_text(fit_text(pixel, {"tt": corner}, "rowsa fit --corners tt"))
    again = load_fit(path, pixel).corner("tt")
    assert (again.source_v, again.kappa, again.i0_a, *again.window_v) == pytest.approx(
        (corner.source_v, kappa, i0, *window), rel=1e-5)
    assert (again.residual, again.specific_a) == pytest.approx((residual, specific), rel=1e-3)
    assert again.n_s == pytest.approx(n_s, abs=1e-4)
    assert again.slope_mv == pytest.approx(slopes, abs=0.01)
    assert (again.detector_v, again.detector_ib_a, again.detector_beta) == detector
    assert (again.light_v, again.light_kappa, again.light_gv_s, again.light_gh_r1_s, again.light_gh_r0p1_s) == light
    assert (again.nh_w_over_l, again.vgh) == (0.5, (pixel.vgh_r1, pixel.vgh_r0p1))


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


# the fit per light level

def test_source_conductance_of_an_exponential():
    voltage = np.arange(1.0, 3.0, 0.005)
    n_s = 1.4
    current = 1e-12 * np.exp(-(voltage - 2.1) / (n_s * UT))
    at, conductance = source_conductance(voltage, current, 1e-11)
    assert at == pytest.approx(2.1 - n_s * UT * math.log(10), abs=1e-6)
    assert conductance == pytest.approx(1e-11 / (n_s * UT), rel=1e-6)


def test_source_conductance_refuses_a_rising_current():
    voltage = np.arange(1.0, 3.0, 0.005)
    with pytest.raises(FitError, match="does not fall as the source rises"):
        source_conductance(voltage, 1e-12 * np.exp((voltage - 2.1) / UT), 1e-11)


def local_gate(slope, curve=0.0, at=3.0):
    """A short gate sweep whose ln(I) has the given slope at VGV and a curvature either side."""
    voltage = at + np.arange(-20, 21) * 1e-3
    return voltage, 1e-10 * np.exp(slope * (voltage - at) + curve * (voltage - at) ** 2)


def test_local_kappa_is_the_slope_at_vgv():
    # the curvature moves the mean slope off the local one, but not the slope at VGV
    assert local_kappa(*local_gate(0.6 / UT, curve=200.0), 3.0) == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("kappa, taken", [(0.0999, False), (0.1001, True), (0.9999, True), (1.0001, False)])
def test_local_kappa_limits(kappa, taken):
    sweep = local_gate(kappa / UT)
    if taken:
        assert local_kappa(*sweep, 3.0) == pytest.approx(kappa, rel=1e-9)
    else:
        with pytest.raises(FitError, match="is outside 0.1 to 1"):
            local_kappa(*sweep, 3.0)


def test_local_kappa_needs_vgv_inside_the_sweep():
    with pytest.raises(FitError, match="does not span 3.1 V"):
        local_kappa(*local_gate(0.6 / UT), 3.1)


def drain_sweep(forward, leak=1.2e-14, steps=range(-2, 3)):
    """NH in weak inversion with its source on the node: I = IF (1 - exp(-Vds / UT)), and the drain's leakage."""
    voltage = np.array([step * DRAIN_STEP_V for step in steps])
    return voltage, forward * (1 - np.exp(-voltage / UT)) + leak


@pytest.mark.parametrize("forward", [1.8e-14, 7e-11])
def test_zero_bias_conductance(forward):
    assert zero_bias_conductance(*drain_sweep(forward)) == pytest.approx(forward / UT, rel=1e-6)


@pytest.mark.parametrize("steps", [range(-2, 2), range(-1, 4), range(-4, 5, 2)], ids=["four", "shifted", "wide"])
def test_zero_bias_conductance_refuses_other_steps(steps):
    with pytest.raises(FitError, match="expected Vds at -2, -1, 0, 1, 2 mV"):
        zero_bias_conductance(*drain_sweep(1e-12, steps=steps))


def test_zero_bias_conductance_refuses_a_falling_current():
    with pytest.raises(FitError, match="not positive"):
        zero_bias_conductance(*drain_sweep(-1e-12))


@pytest.fixture(scope="module")
def committed():
    pixel = load_pixel(DESIGN)
    return pixel, load_fit(FIT, pixel)


def test_light_conductances_at_each_level(committed):
    _, fit = committed
    tt = fit.corner("tt")
    for index, light in enumerate(LIGHT_A):
        assert tt.light(light) == pytest.approx(
            (tt.light_gv_s[index], tt.light_gh_r1_s[index] / 0.5, tt.light_gh_r0p1_s[index] / 0.5), rel=1e-12)


def test_light_conductances_between_levels(committed):
    _, fit = committed
    tt = fit.corner("tt")
    between = tt.light(math.sqrt(LIGHT_A[0] * LIGHT_A[1]))
    assert between[0] == pytest.approx(math.sqrt(tt.light_gv_s[0] * tt.light_gv_s[1]), rel=1e-9)
    assert between[2] == pytest.approx(math.sqrt(tt.light_gh_r0p1_s[0] * tt.light_gh_r0p1_s[1]) / 0.5, rel=1e-9)


@pytest.mark.parametrize("light, taken", [(0.999e-12, False), (1e-12, True), (1e-8, True), (1.001e-8, False)])
def test_light_range(committed, light, taken):
    _, fit = committed
    if taken:
        fit.corner("tt").light(light)
    else:
        with pytest.raises(FitError, match="the fit per light covers 1e-12 to 1e-08 A"):
            fit.corner("tt").light(light)


def test_coupling_at_and_between_the_stored_biases(committed):
    pixel, fit = committed
    tt = fit.corner("tt")
    at_r1 = light_ratio(pixel, tt, pixel.vgh_r1, 1e-12)
    at_r0p1 = light_ratio(pixel, tt, pixel.vgh_r0p1, 1e-12)
    assert at_r1 == pytest.approx(tt.light_gh_r1_s[0] / tt.light_gv_s[0], rel=1e-12)
    assert at_r0p1 == pytest.approx(tt.light_gh_r0p1_s[0] / tt.light_gv_s[0], rel=1e-12)
    middle = light_ratio(pixel, tt, (pixel.vgh_r1 + pixel.vgh_r0p1) / 2, 1e-12)
    assert middle == pytest.approx(math.sqrt(at_r1 * at_r0p1), rel=1e-9)


def test_coupling_scales_with_nh_width(committed):
    pixel, fit = committed
    nh1 = pixel.device("nh1")
    wide = dataclasses.replace(pixel, devices=dict(pixel.devices, nh1=Device("nh1", 10 * nh1.w, nh1.l)))
    tt = fit.corner("tt")
    assert light_ratio(wide, tt, pixel.vgh_r1, 1e-10) == pytest.approx(
        10 * light_ratio(pixel, tt, pixel.vgh_r1, 1e-10), rel=1e-12)


def with_line(tmp_path, old, new):
    text = FIT.read_text()
    assert old in text
    path = tmp_path / "fit.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("kappa, taken", [("0.1", False), ("0.1001", True), ("0.9999", True), ("1.0", False)])
def test_stored_light_kappa_limits(committed, tmp_path, kappa, taken):
    pixel, fit = committed
    stored = fit.corner("tt").light_kappa
    old = "light_kappa = [" + ", ".join(f"{value:.4f}" for value in stored) + "]"
    path = with_line(tmp_path, old, old.replace(f"{stored[2]:.4f}", kappa))
    if taken:
        assert load_fit(path, pixel).corner("tt").light_kappa[2] == float(kappa)
    else:
        with pytest.raises(RowsaError, match=f"corner.tt.light_kappa: {kappa} is outside 0.1 to 1"):
            load_fit(path, pixel)


# a second calculation of Gh/Gv: NV and NH alone on a lit node, read small-signal

PROBE_LIGHTS = (1e-12, 1e-10, 1e-8)


def test_light_ratio_against_a_two_device_probe(committed, tmp_path):
    # NH's drain follows the node with a unit AC step on top, so NH carries Gh x 1 into the node and NV takes it
    # back as Gv times the node's rise, which therefore reads Gh/Gv. At 0 Hz the capacitors play no part. The
    # node also sinks the junction leakage of both devices (about 12 fA each), so at 1 pA NV carries a little
    # more than the light. The worst point was 1.7% apart (1 pA, Gh = Gv, commit of this test).
    pixel, fit = committed
    nv, nh = pixel.device("nv"), pixel.device("nh1")
    cases = [(light, name, vgh) for light in PROBE_LIGHTS for name, vgh in (("r1", pixel.vgh_r1),
                                                                          ("r0p1", pixel.vgh_r0p1))]
    lines = [
        "* NV and NH1 on one lit node, Gh/Gv read small-signal",
        f'.lib "{library(pixel.kit)}" tt',
        f".temp {TEMP_C:g}",
        ".options gmin=1e-15",
        f"Vavdd avdd 0 {pixel.avdd}",
        f"Vgv vgv 0 {pixel.vgv}",
        f"Vgh vgh 0 {pixel.vgh_r1}",
        f"XNV avdd vgv node 0 sky130_fd_pr__nfet_g5v0d10v5 w={nv.w} l={nv.l}",
        "Ilight node 0 1e-10",
        "Efollow follow 0 node 0 1",
        "Vstep drain follow dc 0 ac 1",
        f"XNH drain vgh node 0 sky130_fd_pr__nfet_g5v0d10v5 w={nh.w} l={nh.l}",
        ".control",
    ]
    for index, (light, _, vgh) in enumerate(cases):
        lines += [f"alter ilight dc = {light!r}", f"alter vgh dc = {vgh!r}", "ac lin 1 0 0",
                  "let ratio = mag(v(node))", f"echo ratio_{index} = $&ratio"]
    lines += [".endc", ".end", ""]
    values = run("probe", "\n".join(lines), [f"ratio_{index}" for index in range(len(cases))], runs=tmp_path)

    tt = fit.corner("tt")
    for index, (light, name, vgh) in enumerate(cases):
        assert values[f"ratio_{index}"] == pytest.approx(light_ratio(pixel, tt, vgh, light), rel=0.03), (light, name)


def test_light_voltages_are_those_of_the_source_sweep(committed):
    # the same sweep gives the background's source, the held emitter voltages and the node at each light level
    _, fit = committed
    for corner in fit.corners.values():
        assert corner.light_v[2] == pytest.approx(corner.source_v, abs=1e-5)
        assert (corner.light_v[0], corner.light_v[3], corner.light_v[4]) == pytest.approx(corner.detector_v, abs=1e-5)


def test_local_kappa_meets_the_window_fit_at_the_background(committed):
    _, fit = committed
    for corner in fit.corners.values():
        assert corner.light_kappa[2] == pytest.approx(corner.kappa, rel=0.02)
        # the local kappa rises towards the dim end, as the doc's fit section says of the gate sweep
        assert corner.light_kappa[0] > corner.light_kappa[1] > corner.light_kappa[2]


def test_coupling_needs_two_apart_biases(committed):
    pixel, fit = committed
    tt = dataclasses.replace(fit.corner("tt"), vgh=(3.0, 2.9995))
    with pytest.raises(FitError, match="too close to bias NH between them"):
        tt.coupling(2.95, 1e-10, 0.5)
