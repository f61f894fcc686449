"""Pelgrom's threshold mismatch coefficient of the 3.3 V devices, measured on the kit's Monte Carlo."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .constants import TEMP_C
from .design import NFET_MAX_L, NFET_MAX_W, NFET_MIN_L, NFET_MIN_W, RowsaError, pdk_root
from .render import number, render
from .spice import RUNS, library, run

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

SUPPLY_V = 3.3

# Drain current per square. Both put the nominal |VGS| near 1.9 V, which for the pfet is a
# gate at 1.4 V under a source at 3.3 V, the top of the sense amplifier's input range.
CURRENT_PER_SQUARE_A = {"nfet": 50e-6, "pfet": 15e-6}

# W, L in um, at one W/L so that every size carries the same current; W L is 1, 4 and 16 um2
SIZES = ((2.0, 0.5), (4.0, 1.0), (8.0, 2.0))

SAMPLES = 60
SEEDS = {"nfet": 11, "pfet": 23}

# Below 10 samples one sigma is uncertain by more than 20%. The top bounds the deck's size.
MIN_SAMPLES = 10
MAX_SAMPLES = 500
MAX_SEED = 2**31 - 1


class MismatchError(RowsaError):
    pass


@dataclass(frozen=True)
class Pelgrom:
    kind: str
    avt_mv_um: float
    samples: int
    points: tuple
    seed: int = None
    vgs_v: tuple = ()

    def sigma_mv(self, w_um, l_um):
        """Sigma of the threshold difference of a pair of W/L devices."""
        return self.avt_mv_um / math.sqrt(w_um * l_um)

    def area_um2(self, sigma_mv):
        """Gate area W L of each device of a pair whose threshold difference has this sigma."""
        return (self.avt_mv_um / sigma_mv) ** 2


# the fit

def fit_avt(points):
    """A_VT of sigma = A_VT / sqrt(W L), by least squares through the origin, from (w, l, sigma) points."""
    if not points:
        raise MismatchError("no measured size to fit")
    for w, l, sigma in points:
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise MismatchError(f"W/L {w}/{l} um has no area")
        if not (sigma > 0 and math.isfinite(sigma)):
            raise MismatchError(f"W/L {w}/{l} um: sigma {sigma} mV is not positive")
    x = np.array([1 / math.sqrt(w * l) for w, l, _ in points])
    sigma = np.array([point[2] for point in points])
    return float(x @ sigma / (x @ x))


# the run

def model(kind):
    if kind not in MODELS:
        raise MismatchError(f"kind {kind!r}: not one of {', '.join(MODELS)}")
    return MODELS[kind]


def check(kind, sizes, samples, seed):
    model(kind)
    if isinstance(samples, bool) or not isinstance(samples, int) or not MIN_SAMPLES <= samples <= MAX_SAMPLES:
        raise MismatchError(f"samples {samples!r}: must be a whole number from {MIN_SAMPLES} to {MAX_SAMPLES}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= MAX_SEED:
        raise MismatchError(f"seed {seed!r}: must be a whole number from 1 to {MAX_SEED}")
    for w, l in sizes:
        if not (NFET_MIN_W <= w <= NFET_MAX_W and NFET_MIN_L <= l <= NFET_MAX_L):
            raise MismatchError(f"W/L {w}/{l} um: outside the kit's {NFET_MIN_W} to {NFET_MAX_W} um wide "
                                f"and {NFET_MIN_L} to {NFET_MAX_L} um long")
    if len({round(w * l, 6) for w, l in sizes}) < 2:
        raise MismatchError("the sizes must hold at least two gate areas, to fit the law across area")


def deck(kind, kit, sizes, samples, seed):
    rows = [{"w": w, "l": l, "current": CURRENT_PER_SQUARE_A[kind] * w / l} for w, l in sizes]
    return render("mismatch.sp.j2", kind=kind, model=model(kind), library=library(kit), temp=TEMP_C,
                  seed=seed, supply=SUPPLY_V, sizes=rows, samples=samples)


def figure_names(sizes, samples):
    return [f"{figure}_{index}_{sample}" for index in range(len(sizes)) for sample in range(samples)
            for figure in ("dv", "vg")]


def read_pairs(values, kind, sizes, samples, where):
    """Sigma of the gate difference in mV and the mean |VGS| in V at each size, from the run's figures."""
    missing = [name for name in figure_names(sizes, samples) if name not in values]
    if missing:
        raise MismatchError(f"{where}: ngspice printed no {missing[0]}")

    points, gates = [], []
    for index, (w, l) in enumerate(sizes):
        names = [f"dv_{index}_{sample}" for sample in range(samples)]
        differences = np.array([values[name] for name in names])

        # identical samples mean the kit's mismatch was never switched on
        if np.ptp(differences) == 0:
            raise MismatchError(f"{where}: every pair at W/L {number(w)}/{number(l)} um has the same "
                                f"difference ({differences[0]:g} mV), so no mismatch was drawn")
        points.append((w, l, float(np.std(differences, ddof=1))))

        gate = np.array([values[f"vg_{index}_{sample}"] for sample in range(samples)])
        gates.append(float(np.mean(SUPPLY_V - gate if kind == "pfet" else gate)))
    return tuple(points), tuple(gates)


def measure_pelgrom(kind, kit="sky130A", sizes=SIZES, samples=SAMPLES, seed=None, runs=RUNS):
    """A_VT of a pair of kind, from samples pairs at each size at the kit's tt_mm corner."""
    seed = SEEDS.get(kind) if seed is None else seed
    sizes = tuple((float(w), float(l)) for w, l in sizes)
    check(kind, sizes, samples, seed)
    name = f"mismatch-{kind}-{seed}"
    try:
        values = run(name, deck(kind, kit, sizes, samples, seed), figure_names(sizes, samples), runs=runs)
    except MismatchError:
        raise
    except RowsaError as error:
        raise MismatchError(str(error)) from None
    points, gates = read_pairs(values, kind, sizes, samples, f"{runs}/{name}")
    return Pelgrom(kind, fit_avt(points), samples, points, seed, gates)


def kit_avt(kind, kit="sky130A"):
    """A_VT of a pair in mV um from the kit's own per-device coefficient, which is sqrt(2) smaller."""
    name = model(kind)
    path = pdk_root() / kit / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot read the kit's matching constants ({error.__class__.__name__})") from None
    match = re.search(rf"sw_mm_vth0_{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise MismatchError(f"{path}: holds no sw_mm_vth0_{name}")
    return math.sqrt(2) * float(match.group(1)) * 1e3


# the designer's table

def table(results, kit):
    lines = ["kind  A_VT (mV um)  per device (mV um)  kit file (mV um)  samples  seed"]
    for result in results:
        lines.append(f"{result.kind:<5} {result.avt_mv_um:12.2f}  {result.avt_mv_um / math.sqrt(2):18.2f}  "
                     f"{kit_avt(result.kind, kit):16.2f}  {result.samples:7d}  {result.seed}")
    lines += ["", "kind  W (um)  L (um)  WL (um2)  |VGS| (V)  sigma (mV)  fit (mV)"]
    for result in results:
        for (w, l, sigma), gate in zip(result.points, result.vgs_v):
            lines.append(f"{result.kind:<5} {w:6g}  {l:6g}  {w * l:8g}  {gate:9.3f}  {sigma:10.2f}  "
                         f"{result.sigma_mv(w, l):8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rowsa.mismatch",
                                     description="Pelgrom's A_VT of the 3.3 V nfet and pfet from the kit's Monte Carlo")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"pairs at each size (default {SAMPLES})")
    parser.add_argument("--seed", type=int, help="one seed for both kinds (default: each kind's own)")
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    try:
        for kind in MODELS:
            check(kind, SIZES, args.samples, SEEDS[kind] if args.seed is None else args.seed)
        with ThreadPoolExecutor(max_workers=len(MODELS)) as pool:
            futures = [pool.submit(measure_pelgrom, kind, args.kit, SIZES, args.samples, args.seed)
                       for kind in MODELS]
        print(table([future.result() for future in futures], args.kit))
    except RowsaError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
