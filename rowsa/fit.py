"""Per-corner fit of NV's subthreshold law, of NV and NH at each light level and of the detector's gain, the basis
of every prediction of the tool."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .constants import TEMP_C, UT
from .design import DesignError, RowsaError, _get, _number
from .render import number, render
from .spice import RUNS, library, run

CORNERS = ("tt", "ss", "ff")

# the corner whose fit sets the stored biases
SIZED_CORNER = "tt"

# NV's current at VGV during the ladder bench, and the gate window of the kappa fit around it
BACKGROUND_A = 100e-12
WINDOW_A = (BACKGROUND_A / 10, BACKGROUND_A * 10)

# the four decades of the log slope rows
DECADES = ((1e-12, 1e-11), (1e-11, 1e-10), (1e-10, 1e-9), (1e-9, 1e-8))

STEP_V = 0.005
SOURCE_START_V = 1.0
GATE_BELOW_V = 0.4
GATE_STOP_V = 5.0

# largest misfit of ln(I) over the kappa window, and of the source voltage within one decade
RESIDUAL_MAX = 0.05
SOURCE_RESIDUAL_MAX_V = 0.002

# light levels of the fit per light, a point a decade from 1 pA to 10 nA
LIGHT_A = (1e-12, 1e-11, 1e-10, 1e-9, 1e-8)

# NH1 stands for both couplings, which the predictions scale by their own W/L
COUPLING = "nh1"

# the per-light lists of each corner, in the order of CornerFit
LIGHT_FIGURES = ("light_v", "light_kappa", "light_gv_s", "light_gh_r1_s", "light_gh_r0p1_s")

# the local gate sweep about VGV, and NH's drain steps about Vds = 0
LOCAL_GATE_V = 0.02
LOCAL_STEP_V = 0.001
DRAIN_STEP_V = 0.001

# emitter currents at which the detector's gain is found, and the search for the base current
DETECTOR_IE_A = (1e-12, 1e-9, 1e-8)
DETECTOR_DECADES = 4
DETECTOR_STEPS = 24

# The solver resolves the emitter current to about 0.1% at 1 pA, so the search ends within
# that of its target. A miss beyond this tolerance means the target was never bracketed.
DETECTOR_TOLERANCE = 0.01

# Weak inversion holds up to this fraction of the specific current. The specific current is
# where gm UT / (kappa ID) has fallen to 2 / (1 + sqrt(5)), its value at an inversion
# coefficient of 1 in the EKV interpolation.
WEAK_FRACTION = 0.1
SPECIFIC_DROP = 2 / (1 + math.sqrt(5))


class FitError(RowsaError):
    pass


@dataclass(frozen=True)
class CornerFit:
    corner: str
    source_v: float
    kappa: float
    i0_a: float
    residual: float
    window_v: tuple
    specific_a: float
    n_s: tuple
    slope_mv: tuple
    detector_v: tuple
    detector_ib_a: tuple
    detector_beta: tuple
    light_v: tuple
    light_kappa: tuple
    light_gv_s: tuple
    light_gh_r1_s: tuple
    light_gh_r0p1_s: tuple
    nh_w_over_l: float
    vgh: tuple

    def light(self, light_a):
        """NV's source conductance, and NH's at Vds = 0 per unit W/L at each stored VGH, at one light level.

        Between two fitted levels each conductance is taken on a straight line in log-log.
        """
        if isinstance(light_a, bool) or not isinstance(light_a, (int, float)) or not math.isfinite(light_a) \
                or not LIGHT_A[0] * (1 - 1e-9) <= light_a <= LIGHT_A[-1] * (1 + 1e-9):
            raise FitError(f"the fit per light covers {number(LIGHT_A[0])} to {number(LIGHT_A[-1])} A, "
                           f"not {light_a!r} A")
        at = math.log(light_a)
        levels = [math.log(current) for current in LIGHT_A]

        def on_line(values):
            return math.exp(float(np.interp(at, levels, [math.log(value) for value in values])))

        return (on_line(self.light_gv_s), on_line(self.light_gh_r1_s) / self.nh_w_over_l,
                on_line(self.light_gh_r0p1_s) / self.nh_w_over_l)

    def coupling(self, vgh, light_a, w_over_l):
        """Gh/Gv at a gate bias and light level, for a coupling device of the given W/L.

        NH's conductance is exact at the two stored VGH and is taken on the exponential through
        them at any other gate bias.
        """
        source, at_r1, at_r0p1 = self.light(light_a)
        high, low = self.vgh
        if abs(high - low) < 1e-3:
            raise FitError(f"the stored VGH values {high:g} and {low:g} V are too close to bias NH between them")
        share = (vgh - low) / (high - low)
        drain = math.exp(math.log(at_r0p1) + share * (math.log(at_r1) - math.log(at_r0p1)))
        return w_over_l * drain / source

    def detector(self, emitter_a):
        """Base photocurrent and gain at one of DETECTOR_IE_A."""
        for index, current in enumerate(DETECTOR_IE_A):
            if math.isclose(current, emitter_a, rel_tol=1e-9):
                return self.detector_ib_a[index], self.detector_beta[index]
        raise FitError(f"the detector's gain is fitted at {', '.join(number(value) for value in DETECTOR_IE_A)} A, "
                       f"not at {number(emitter_a)} A")


@dataclass(frozen=True)
class Fit:
    path: str
    w: float
    l: float
    avdd: float
    vgv: float
    emitters: int
    corners: dict

    def corner(self, name):
        if name not in self.corners:
            raise FitError(f"{self.path}: no fit for corner {name} (fitted: {', '.join(self.corners)}); "
                           f"run rowsa fit --corners {name}")
        return self.corners[name]


# analysis of the sweeps

def read_sweep(path):
    """Sweep voltage and drain current from an ngspice wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read the sweep ({error.__class__.__name__})") from None
    rows = []
    for number_, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number_}: not a sweep point: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number_}: not a sweep point: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 3:
        raise FitError(f"{path}: holds {len(rows)} sweep points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def _log_crossing(voltage, current, target, what):
    """Voltage where a monotonic current crosses target, interpolated in log(current)."""
    if np.any(current <= 0):
        raise FitError(f"{what}: the current is not positive at every point")
    if not current.min() <= target <= current.max():
        raise FitError(f"{what}: the sweep does not reach {number(target)} A "
                       f"(it spans {current.min():.3g} to {current.max():.3g} A)")

    # only the points near the target need to be monotonic; the leakage floor is flat
    near = (current >= target / 3) & (current <= target * 3)
    log = np.log(current[near])
    steps = np.diff(log)
    if len(log) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError(f"{what}: the current is not monotonic near {number(target)} A")
    order = np.argsort(log)
    return float(np.interp(math.log(target), log[order], voltage[near][order]))


def fit_source(voltage, current, what="source sweep"):
    """Source slope factor n_s and log slope of each decade, from a source sweep at fixed gate."""
    n_s = []
    slopes = []
    for low, high in DECADES:
        start = _log_crossing(voltage, current, low, what)
        stop = _log_crossing(voltage, current, high, what)
        inside = (current >= low) & (current <= high)
        if inside.sum() < 3:
            raise FitError(f"{what}: fewer than 3 points between {number(low)} and {number(high)} A")
        slope, intercept = np.polyfit(np.log(current[inside]), voltage[inside], 1)
        misfit = np.abs(voltage[inside] - (slope * np.log(current[inside]) + intercept)).max()
        if misfit > SOURCE_RESIDUAL_MAX_V:
            raise FitError(f"{what}: the decade {number(low)} to {number(high)} A is not logarithmic "
                           f"(misfit {misfit * 1e3:.2f} mV, limit {SOURCE_RESIDUAL_MAX_V * 1e3:g} mV)")
        n_s.append(-slope / UT)
        slopes.append((start - stop) * 1e3)
    return tuple(n_s), tuple(slopes)


def fit_gate(voltage, current, w_over_l, what="gate sweep"):
    """kappa and I0 over the gate window, and the specific current above it."""
    low = _log_crossing(voltage, current, WINDOW_A[0], what)
    high = _log_crossing(voltage, current, WINDOW_A[1], what)
    inside = (current >= WINDOW_A[0]) & (current <= WINDOW_A[1])
    if inside.sum() < 5:
        raise FitError(f"{what}: fewer than 5 points between {number(WINDOW_A[0])} and {number(WINDOW_A[1])} A")
    log = np.log(current)
    slope, intercept = np.polyfit(voltage[inside], log[inside], 1)
    kappa = slope * UT
    if not 0.1 < kappa < 1.0:
        raise FitError(f"{what}: kappa {kappa:.4f} is outside 0.1 to 1")
    residual = float(np.abs(log[inside] - (slope * voltage[inside] + intercept)).max())
    if residual > RESIDUAL_MAX:
        raise FitError(f"{what}: ln(I) misses the fitted line by {residual:.4f} "
                       f"between {number(WINDOW_A[0])} and {number(WINDOW_A[1])} A (limit {RESIDUAL_MAX})")

    # specific current: first point above the window where the local kappa has dropped
    local = np.gradient(log, voltage) * UT
    above = np.where((voltage > high) & (local < SPECIFIC_DROP * kappa))[0]
    if not len(above):
        raise FitError(f"{what}: never leaves weak inversion up to {voltage.max():.3f} V, "
                       "so the specific current can't be found")
    index = above[0]
    share = (local[index - 1] - SPECIFIC_DROP * kappa) / (local[index - 1] - local[index])
    specific = float(math.exp(log[index - 1] + share * (log[index] - log[index - 1])))
    if WINDOW_A[1] > WEAK_FRACTION * specific:
        raise FitError(f"{what}: the fit window reaches {number(WINDOW_A[1])} A, above {WEAK_FRACTION} of the "
                       f"specific current ({specific:.3g} A), so it leaves weak inversion")

    i0 = math.exp(intercept) / w_over_l
    return kappa, i0, residual, (low, high), specific


def source_conductance(voltage, current, target, what="source sweep"):
    """NV's source voltage at a current, and -dI/dVs there from a parabola in ln(I) through the nearest points."""
    at = _log_crossing(voltage, current, target, what)
    near = np.argsort(np.abs(voltage - at))[:5]
    slope = np.polyfit(voltage[near] - at, np.log(current[near]), 2)[1]
    conductance = -slope * target
    if not conductance > 0:
        raise FitError(f"{what}: the current does not fall as the source rises at {number(target)} A")
    return at, float(conductance)


def local_kappa(voltage, current, at, what="local gate sweep"):
    """UT d ln(I) / dVg at one gate voltage, from a parabola in ln(I) through the whole short sweep."""
    if np.any(current <= 0):
        raise FitError(f"{what}: the current is not positive at every point")
    if not voltage.min() < at < voltage.max():
        raise FitError(f"{what}: the sweep from {voltage.min():.4g} to {voltage.max():.4g} V does not span {at:g} V")
    kappa = float(np.polyval(np.polyder(np.polyfit(voltage - at, np.log(current), 2)), 0.0) * UT)
    if not 0.1 < kappa < 1.0:
        raise FitError(f"{what}: kappa {kappa:.4f} is outside 0.1 to 1")
    return kappa


def zero_bias_conductance(voltage, current, what="drain sweep"):
    """dI/dVds at Vds = 0, by the five-point difference over a sweep of Vds at -2h, -h, 0, h and 2h."""
    step = DRAIN_STEP_V
    wanted = np.arange(-2, 3) * step
    if len(voltage) != len(wanted) or not np.allclose(voltage, wanted, rtol=0, atol=step * 1e-6):
        raise FitError(f"{what}: expected Vds at {', '.join(f'{value * 1e3:g}' for value in wanted)} mV, "
                       f"got {', '.join(f'{value * 1e3:g}' for value in voltage)} mV")
    conductance = float((current[0] - 8 * current[1] + 8 * current[3] - current[4]) / (12 * step))
    if not conductance > 0:
        raise FitError(f"{what}: the conductance at Vds = 0 is {conductance:.4g} S, not positive")
    return conductance


def light_figures(folder, values, vgv, what):
    """Source voltage, local kappa and the two devices' conductances at each light level, from the deck's sweeps."""
    source = read_sweep(folder / "source.txt")
    figures = []
    for index, current in enumerate(LIGHT_A):
        where = f"{what}: {number(current)} A"
        name = f"light_v_{index}"
        if name not in values:
            raise FitError(f"{where}: no {name}")
        voltage = values[name]
        _, vertical = source_conductance(*source, current, what=f"{where}: source sweep")
        kappa = local_kappa(*read_sweep(folder / f"gate_{index}.txt"), vgv,
                            what=f"{where}: local gate sweep")
        couplings = [zero_bias_conductance(*read_sweep(folder / f"nh_{index}_{case}.txt"),
                                           what=f"{where}: NH at the VGH of {case}") for case in ("r1", "r0p1")]
        figures.append((voltage, kappa, vertical, *couplings))
    return tuple(zip(*figures))


def detector_gain(values, what="detector"):
    """Held emitter voltage, base current and gain at each of DETECTOR_IE_A, from the deck's figures."""
    voltages, drives, gains = [], [], []
    for index, target in enumerate(DETECTOR_IE_A):
        names = [f"detector_{kind}_{index}" for kind in ("v", "ib", "ie")]
        missing = [name for name in names if name not in values]
        if missing:
            raise FitError(f"{what}: no {', '.join(missing)}")
        voltage, drive, emitter = (values[name] for name in names)
        if not all(math.isfinite(value) for value in (voltage, drive, emitter)):
            raise FitError(f"{what}: {number(target)} A: not a number among {voltage}, {drive}, {emitter}")
        if drive <= 0 or emitter <= 0:
            raise FitError(f"{what}: {number(target)} A: base current {drive:.6g} A and emitter current "
                           f"{emitter:.6g} A must both be positive")
        if abs(emitter / target - 1) > DETECTOR_TOLERANCE:
            raise FitError(f"{what}: the search ended at {emitter:.6g} A of emitter current, not within "
                           f"{DETECTOR_TOLERANCE:.0%} of {number(target)} A")
        gain = emitter / drive - 1
        if gain <= 0:
            raise FitError(f"{what}: {number(target)} A: the gain {gain:.4g} is not positive")
        voltages.append(voltage)
        drives.append(drive)
        gains.append(gain)
    return tuple(voltages), tuple(drives), tuple(gains)


# ngspice runs

def couplings(pixel):
    """The stored VGH of each ratio, by the ladder bench's case names."""
    return (("r1", pixel.vgh_r1), ("r0p1", pixel.vgh_r0p1))


def deck(pixel, corner):
    return render("fit.sp.j2", pixel=pixel, nv=pixel.device("nv"), corner=corner, library=library(pixel.kit),
                  temp=TEMP_C, background=BACKGROUND_A, step=STEP_V, source_start=SOURCE_START_V,
                  source_stop=pixel.vgv, gate_start=pixel.vgv - GATE_BELOW_V, gate_stop=GATE_STOP_V,
                  detector_currents=DETECTOR_IE_A, detector_decades=DETECTOR_DECADES, detector_steps=DETECTOR_STEPS,
                  nh=pixel.device(COUPLING), lights=LIGHT_A, couplings=couplings(pixel), local_v=LOCAL_GATE_V,
                  local_step=LOCAL_STEP_V, drain_step=DRAIN_STEP_V)


def fit_corner(pixel, corner, runs=RUNS):
    name = f"fit-{corner}"
    values = run(name, deck(pixel, corner), ("source_v",), runs=runs)
    folder = Path(runs) / name
    nv = pixel.device("nv")
    where = f"{folder}: corner {corner}"
    n_s, slopes = fit_source(*read_sweep(folder / "source.txt"), what=f"{where}: source sweep")
    kappa, i0, residual, window, specific = fit_gate(*read_sweep(folder / "gate.txt"), nv.w / nv.l,
                                                     what=f"{where}: gate sweep")
    detector = detector_gain(values, what=f"{where}: detector")
    light = light_figures(folder, values, pixel.vgv, where)
    nh = pixel.device(COUPLING)
    return CornerFit(corner, values["source_v"], kappa, i0, residual, window, specific, n_s, slopes, *detector,
                     *light, nh.w / nh.l, (pixel.vgh_r1, pixel.vgh_r0p1))


def fit(pixel, corners=CORNERS, runs=RUNS):
    """Every corner, or an error for the first one that fails; nothing is kept from a partial fit."""
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner: pool.submit(fit_corner, pixel, corner, runs) for corner in corners}
    return {corner: future.result() for corner, future in futures.items()}


# fit.toml

def fit_text(pixel, corners, command):
    nv = pixel.device("nv")
    nh = pixel.device(COUPLING)
    lines = [
        f"# generated by {command} from {pixel.path}; rerun it after a change to NV, VGV, VGH, the supply or the emitters",
        "# G = I0 (W/L) exp(kappa Vg / UT) is NV's drain current with its source at source_v",
        "# with the emitters held at detector_v, a base current of detector_ib_a gives detector_ie_a at a gain of Ie / Ib - 1",
        "# NV carries each light_a with its source at light_v, where light_kappa is its local kappa",
        "# and light_gv_s its source conductance; an nfet of nh_w/nh_l with source and drain there",
        "# has the conductance light_gh_r1_s at vgh_r1 and light_gh_r0p1_s at vgh_r0p1",
        "",
        "[device]",
        f"w = {number(nv.w)}",
        f"l = {number(nv.l)}",
        f"avdd = {number(pixel.avdd)}",
        f"vgv = {number(pixel.vgv)}",
        f"emitters = {pixel.emitters}",
        f"temp_c = {number(TEMP_C)}",
        f"ut_v = {UT:.6g}",
        f"background_a = {number(BACKGROUND_A)}",
        f"window_a = [{number(WINDOW_A[0])}, {number(WINDOW_A[1])}]",
        "detector_ie_a = [" + ", ".join(number(value) for value in DETECTOR_IE_A) + "]",
        f"nh_w = {number(nh.w)}",
        f"nh_l = {number(nh.l)}",
        f"vgh_r1 = {number(pixel.vgh_r1)}",
        f"vgh_r0p1 = {number(pixel.vgh_r0p1)}",
        "light_a = [" + ", ".join(number(value) for value in LIGHT_A) + "]",
    ]
    for name, corner in corners.items():
        lines += [
            "",
            f"[corner.{name}]",
            f"source_v = {corner.source_v:.6g}",
            f"kappa = {corner.kappa:.6g}",
            f"i0_a = {corner.i0_a:.6g}",
            f"residual = {corner.residual:.4g}",
            f"window_v = [{corner.window_v[0]:.6g}, {corner.window_v[1]:.6g}]",
            f"specific_a = {corner.specific_a:.4g}",
            "n_s = [" + ", ".join(f"{value:.4f}" for value in corner.n_s) + "]",
            "slope_mv = [" + ", ".join(f"{value:.2f}" for value in corner.slope_mv) + "]",
            "detector_v = [" + ", ".join(f"{value:.6g}" for value in corner.detector_v) + "]",
            "detector_ib_a = [" + ", ".join(f"{value:.6g}" for value in corner.detector_ib_a) + "]",
            "detector_beta = [" + ", ".join(f"{value:.5g}" for value in corner.detector_beta) + "]",
            "light_v = [" + ", ".join(f"{value:.6g}" for value in corner.light_v) + "]",
            "light_kappa = [" + ", ".join(f"{value:.4f}" for value in corner.light_kappa) + "]",
            "light_gv_s = [" + ", ".join(f"{value:.5g}" for value in corner.light_gv_s) + "]",
            "light_gh_r1_s = [" + ", ".join(f"{value:.5g}" for value in corner.light_gh_r1_s) + "]",
            "light_gh_r0p1_s = [" + ", ".join(f"{value:.5g}" for value in corner.light_gh_r0p1_s) + "]",
        ]
    return "\n".join(lines) + "\n"


def _value(table, path, key, length=None):
    if length is None:
        return _number(table, path, key, -math.inf, math.inf)
    values = _get(table, path, key)
    if not isinstance(values, list) or len(values) != length or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values):
        raise DesignError(path, key, f"expected a list of {length} numbers, got {values!r}")
    return tuple(float(value) for value in values)


def _positive(table, path, key, length):
    values = _value(table, path, key, length)
    low = min(values)
    if low <= 0:
        raise DesignError(path, key, f"{low:g} is not positive")
    return values


def load_fit(path="design/fit.toml", pixel=None):
    """The stored fit, refused when it was made for another NV, VGV, VGH, supply or emitter count than the design's.

    NH's W/L may differ from the fit's, because the predictions scale NH's conductance by the design's W/L. A
    wider NH1 then shows in the predictions as it does in the benches.
    """
    path = str(path)
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DesignError(path, None, "no such file; run rowsa fit") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(path, None, f"not a fit file ({error})") from None

    device = {key: _value(table, path, f"device.{key}") for key in ("w", "l", "avdd", "vgv")}
    emitters = _get(table, path, "device.emitters")
    if isinstance(emitters, bool) or not isinstance(emitters, int) or emitters < 1:
        raise DesignError(path, "device.emitters", f"expected a whole number of emitters, got {emitters!r}")
    device["emitters"] = emitters
    currents = _positive(table, path, "device.detector_ie_a", len(DETECTOR_IE_A))
    if not all(math.isclose(stored, wanted, rel_tol=1e-6) for stored, wanted in zip(currents, DETECTOR_IE_A)):
        raise DesignError(path, "device.detector_ie_a", f"the gain is fitted at {list(currents)}, not at "
                          f"{list(DETECTOR_IE_A)}; run rowsa fit")
    if not isinstance(table.get("device"), dict) or "light_a" not in table["device"]:
        raise DesignError(path, "device.light_a", "missing, so the file holds no fit per light level; run rowsa fit")
    lights = _positive(table, path, "device.light_a", len(LIGHT_A))
    if not all(math.isclose(stored, wanted, rel_tol=1e-6) for stored, wanted in zip(lights, LIGHT_A)):
        raise DesignError(path, "device.light_a", f"fitted at {list(lights)}, not at {list(LIGHT_A)}; run rowsa fit")
    nh_w, nh_l = (_number(table, path, f"device.nh_{key}", 1e-9, math.inf) for key in ("w", "l"))
    for key in ("vgh_r1", "vgh_r0p1"):
        device[key] = _value(table, path, f"device.{key}")
    fitted = table.get("corner", {})
    if not isinstance(fitted, dict) or not all(isinstance(entry, dict) for entry in fitted.values()):
        raise DesignError(path, "corner", f"expected a table of corners, got {fitted!r}")
    corners = {}
    for name in fitted:
        if name not in CORNERS:
            raise DesignError(path, f"corner.{name}", f"not a corner of the specification ({', '.join(CORNERS)})")
        key = f"corner.{name}"
        corners[name] = CornerFit(
            name,
            _value(table, path, f"{key}.source_v"),
            _value(table, path, f"{key}.kappa"),
            _value(table, path, f"{key}.i0_a"),
            _value(table, path, f"{key}.residual"),
            _value(table, path, f"{key}.window_v", length=2),
            _value(table, path, f"{key}.specific_a"),
            _value(table, path, f"{key}.n_s", length=len(DECADES)),
            _value(table, path, f"{key}.slope_mv", length=len(DECADES)),
            _positive(table, path, f"{key}.detector_v", len(DETECTOR_IE_A)),
            _positive(table, path, f"{key}.detector_ib_a", len(DETECTOR_IE_A)),
            _positive(table, path, f"{key}.detector_beta", len(DETECTOR_IE_A)),
            *(_positive(table, path, f"{key}.{figure}", len(LIGHT_A)) for figure in LIGHT_FIGURES),
            nh_w / nh_l,
            (device["vgh_r1"], device["vgh_r0p1"]),
        )
        if not 0.1 < corners[name].kappa < 1.0:
            raise DesignError(path, f"{key}.kappa", f"{corners[name].kappa} is outside 0.1 to 1")
        outside = [value for value in corners[name].light_kappa if not 0.1 < value < 1.0]
        if outside:
            raise DesignError(path, f"{key}.light_kappa", f"{outside[0]} is outside 0.1 to 1")
    if not corners:
        raise DesignError(path, "corner", "no corner is fitted; run rowsa fit")

    if pixel is not None:
        nv = pixel.device("nv")
        design = {"w": nv.w, "l": nv.l, "avdd": pixel.avdd, "vgv": pixel.vgv, "emitters": pixel.emitters,
                  "vgh_r1": pixel.vgh_r1, "vgh_r0p1": pixel.vgh_r0p1}
        stale = [key for key in design if not math.isclose(design[key], device[key], abs_tol=1e-9)]
        if stale:
            key = stale[0]
            raise DesignError(path, f"device.{key}", f"fitted at {number(device[key])}, but {pixel.path} holds "
                              f"{number(design[key])}; run rowsa fit")
    return Fit(path, device["w"], device["l"], device["avdd"], device["vgv"], device["emitters"], corners)
