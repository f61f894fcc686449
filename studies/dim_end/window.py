"""Ladder space constant against VGH at the three light levels of the lambda rows, and the VGH window that holds them."""

import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa.ladder import BENCH_NODES, transistor_ladder  # noqa: E402

LIMITS = ROOT / "signoff" / "pixel.limits.toml"
RUNS = ROOT / "build" / "runs" / "dim_end"

# the rows of each ratio: the 100 pA row and its light row
ROWS = {
    "r1": ("lambda_ratio_1", "lambda_ratio_1_light"),
    "r0p1": ("lambda_ratio_0p1", "lambda_ratio_0p1_light"),
}
FIGURES = {"r1": "ladder.lambda_r1", "r0p1": "ladder.lambda_r0p1"}
AMPS = {"1p": 1e-12, "100p": 1e-10, "10n": 1e-8}

# the balanced VGH is looked for on this grid, V
FINE_STEP_V = 1e-4

# three ngspice runs at a time, one a light level
JOBS = 3


class StudyError(Exception):
    """An input or a run that can't give the study's figures."""


# limits

def limits(path=LIMITS):
    """Bounds and light levels of the two ratios, read from the locked limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not TOML ({error})") from None

    rows = {row.get("name"): row for row in table.get("spec", [])}
    bounds = {}
    for ratio, names in ROWS.items():
        low = high = None
        levels = []
        for name in names:
            row = rows.get(name)
            if row is None:
                raise StudyError(f"{path}: no row {name}")
            if row.get("figure") != FIGURES[ratio]:
                raise StudyError(f"{path}: {name} reads {row.get('figure')!r}, not {FIGURES[ratio]}")
            try:
                row_low, row_high = float(row["min"]), float(row["max"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}: {name} has no numeric min and max") from None
            if (low, high) not in ((None, None), (row_low, row_high)):
                raise StudyError(f"{path}: {name} has other bounds than {names[0]}")
            low, high = row_low, row_high
            background = row.get("at", {}).get("background")
            levels += background if isinstance(background, list) else [background]
        unknown = [level for level in levels if level not in AMPS]
        if unknown:
            raise StudyError(f"{path}: background {unknown[0]!r} of ratio {ratio} is not one of {', '.join(AMPS)}")
        bounds[ratio] = (low, high, tuple(sorted(set(levels), key=AMPS.get)))
    return bounds


# the window

def margin(value, low, high):
    """Least relative distance to either bound, negative outside."""
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"lambda {value!r} is not a positive number")
    return min(value / low - 1, 1 - value / high)


def interpolate(vghs, values, vgh):
    for (v0, y0), (v1, y1) in zip(zip(vghs, values), zip(vghs[1:], values[1:])):
        if v0 <= vgh <= v1:
            return y0 + (y1 - y0) * (vgh - v0) / (v1 - v0)
    raise StudyError(f"VGH {vgh} V is outside the scan, {vghs[0]} to {vghs[-1]} V")


def window(vghs, table, low, high, step=FINE_STEP_V):
    """The VGH span where every light level holds, and the VGH of the widest least margin.

    table maps each light level to its lambda at each VGH of vghs, which must rise. Returns (first, last, best,
    best margin); first and last are None when no VGH of the scan holds every level."""
    if len(vghs) < 2 or any(b <= a for a, b in zip(vghs, vghs[1:])):
        raise StudyError("the scan needs two or more VGH values in rising order")
    if not table:
        raise StudyError("no light level to judge")
    for level, values in table.items():
        if len(values) != len(vghs):
            raise StudyError(f"{level}: {len(values)} figures for {len(vghs)} VGH values")
        for value in values:
            margin(value, low, high)

    count = int(round((vghs[-1] - vghs[0]) / step))
    held, best = [], (None, -math.inf)
    for index in range(count + 1):
        vgh = min(vghs[0] + index * step, vghs[-1])
        least = min(margin(interpolate(vghs, values, vgh), low, high) for values in table.values())
        if least >= 0:
            held.append(vgh)
        if least > best[1]:
            best = (vgh, least)
    first, last = (held[0], held[-1]) if held else (None, None)
    return first, last, best[0], best[1]


# the transistor ladder

def scan(pixel, vghs, corner, levels, name, netlist=None, runs=RUNS):
    """lambda at each VGH, one ladder run a light level; netlist None takes the schematic of pixel."""
    cases = [{"name": f"c{index}", "label": f"VGH {vgh:.4f} V", "ratio": 0.1, "vgh": round(vgh, 4), "source": "scan"}
             for index, vgh in enumerate(vghs)]

    def one(level):
        folder = Path(runs) / name / f"{corner}-{level}"
        values = transistor_ladder(pixel, cases, corner, BENCH_NODES, netlist=netlist, runs=folder,
                                   background=AMPS[level])
        return [values[case["name"]] for case in cases]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(levels, pool.map(one, levels)))


def steps(first, last, step):
    count = int(round((last - first) / step))
    return [round(first + index * step, 4) for index in range(count + 1)]
