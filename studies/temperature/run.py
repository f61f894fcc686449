#!/usr/bin/env python3
"""Space constant of the extracted 16-node ladder from -40 to 85 C, beside the fit's prediction."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa.constants import BOLTZMANN, CHARGE, TEMP_C, kelvin, thermal_voltage  # noqa: E402
from rowsa.design import load_pixel, pdk_root  # noqa: E402
from rowsa.fit import BACKGROUND_A, load_fit  # noqa: E402
from rowsa.ladder import BENCH_NODES, RATIOS, centre, closed_form, ladder_deck, ratio_for  # noqa: E402
from rowsa.render import number  # noqa: E402

RUNS = ROOT / "build" / "study" / "temperature"
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"
NETLIST = ROOT / "build" / "extracted" / "pixel.spice"

TEMPERATURES_C = (-40.0, 27.0, 85.0)

# other helpers share the machine
MAX_JOBS = 2

# the sign-off's own ngspice settings, as in the keeper study
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# corners as the sign-off runs them: process, resistor and capacitor corner
CORNERS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"\berror\b|aborted|ignored", re.IGNORECASE)

# the stored Gh = 0.1 Gv offset scaled with absolute temperature, as a PTAT bias generator would set it
PTAT_CASE = "ptat"
LABELS = {"r1": "Gh = Gv", "r0p1": "Gh = 0.1 Gv", PTAT_CASE: "Gh = 0.1 Gv, PTAT offset"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    celsius: float
    corner: str
    case: str
    vgh: float
    ratio: float
    predicted: float
    measured: float

    @property
    def error(self):
        return self.measured / self.predicted - 1

    @property
    def read_ratio(self):
        """Gh/Gv that gives the measured lambda/L on the closed form."""
        return ratio_for(self.measured)


# prediction

def gate_ratio(pixel, kappa, vgh, celsius, coupling="nh1"):
    """Gh/Gv = (W/L ratio) exp(kappa (VGH - VGV) / UT) with UT at the run's temperature."""
    nv = pixel.device("nv")
    nh = pixel.device(coupling)
    ut = thermal_voltage(kelvin(celsius))
    return (nh.w / nh.l) / (nv.w / nv.l) * math.exp(kappa * (vgh - pixel.vgv) / ut)


def predicted(pixel, kappa, vgh, celsius):
    ratio = gate_ratio(pixel, kappa, vgh, celsius)
    return ratio, closed_form(ratio)


def offset_for(pixel, kappa, ratio, celsius, coupling="nh1"):
    """VGH - VGV in V that sets Gh/Gv at one temperature."""
    nv = pixel.device("nv")
    nh = pixel.device(coupling)
    ut = thermal_voltage(kelvin(celsius))
    return ut / kappa * math.log(ratio * (nv.w / nv.l) / (nh.w / nh.l))


def offset_tempco(pixel, kappa, ratio, coupling="nh1"):
    """d(VGH - VGV)/dT in V/K that holds Gh/Gv, which is the offset over absolute temperature."""
    nv = pixel.device("nv")
    nh = pixel.device(coupling)
    return BOLTZMANN / CHARGE / kappa * math.log(ratio * (nv.w / nv.l) / (nh.w / nh.l))


def kappa_read(pixel, celsius, lambda_r1, lambda_r0p1):
    """kappa of the gate factor as the ladder shows it, from the two stored biases.

    Dividing by the ratio read at Gh = Gv takes out whatever sets the ladder off its W/L ratio at equal gates.
    """
    ut = thermal_voltage(kelvin(celsius))
    return ut / (pixel.vgh_r0p1 - pixel.vgh_r1) * math.log(ratio_for(lambda_r0p1) / ratio_for(lambda_r1))


def ptat_vgh(pixel, celsius):
    """The stored Gh = 0.1 Gv offset, scaled from the fit's temperature to this one, rounded to 0.1 mV."""
    offset = (pixel.vgh_r0p1 - pixel.vgv) * kelvin(celsius) / kelvin(TEMP_C)
    return round(pixel.vgv + offset, 4)


def cases(pixel, celsius):
    return [
        {"name": "r1", "label": "Gh/Gv = 1", "ratio": RATIOS["r1"], "vgh": pixel.vgh_r1},
        {"name": "r0p1", "label": "Gh/Gv = 0.1", "ratio": RATIOS["r0p1"], "vgh": pixel.vgh_r0p1},
        {"name": PTAT_CASE, "label": "Gh/Gv = 0.1 with a PTAT offset", "ratio": RATIOS["r0p1"],
         "vgh": ptat_vgh(pixel, celsius)},
    ]


# the runs

def run_name(corner, celsius):
    return f"ladder-{corner}-{celsius:+g}C"


def header(corner, celsius, netlist, background=BACKGROUND_A):
    process, res, cap = CORNERS[corner]
    kit = pdk_root() / "sky130A" / "libs.tech" / "combined"
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* study run at {corner}, res {res}, cap {cap}, {celsius:g} C"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    lines += [f".include {kit / path}" for path in includes]
    lines += [".option seed=1 gmin=1e-15", f".temp {celsius:g}", ".param vdd=3.3",
              f".param background = {number(background)}", f".include {netlist}"]
    return "\n".join(lines)


# NV carries the background and whatever dark current the floating base adds, because at uniform light no
# current crosses the ladder
DARK = """* NV current of the centre pixel at uniform light
op
let nv_centre = -i(vavdd{node})
echo nv_centre_a = $&nv_centre
"""


def deck(pixel, corner, celsius, netlist, kappa, background=BACKGROUND_A, ladder_cases=None):
    ladder_cases = ladder_cases or cases(pixel, celsius)
    parts = []
    for case in ladder_cases:
        ratio, space = predicted(pixel, kappa, case["vgh"], celsius)
        parts.append(f"{case['name']} {space:.4f} at Gh/Gv {ratio:.4f}")
    text = ladder_deck(pixel, ladder_cases, header=header(corner, celsius, netlist, background),
                       predicted=f"lambda/L {' and '.join(parts)} (kappa of the {corner} fit, UT at {celsius:g} C)",
                       generator="studies/temperature/run.py")
    body, end = text.rsplit(".endc", 1)
    return body + DARK.format(node=centre(BENCH_NODES)) + ".endc" + end


def figure_names(ladder_cases):
    return [f"lambda_{case['name']}" for case in ladder_cases] + ["nv_centre_a"]


def read_figures(text, names):
    """The named figures from ngspice's output. A missing, repeated or unreadable figure stops the study."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        key, value = match.groups()
        if key in found:
            raise StudyError(f"{key} is printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise StudyError(f"{key}: cannot read {value!r} as a number") from None
        if not math.isfinite(found[key]):
            raise StudyError(f"{key}: {value} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(pixel, fit, corner, celsius, netlist, background=BACKGROUND_A, ladder_cases=None, name=None):
    ladder_cases = ladder_cases or cases(pixel, celsius)
    folder = RUNS / (name or run_name(corner, celsius))
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(pixel, corner, celsius, netlist, fit.corner(corner).kappa, background,
                                        ladder_cases))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(spice.stdout + spice.stderr)

    # ngspice exits 0 after many faults, so its messages are read as well
    trouble = [line.strip() for line in spice.stderr.splitlines() if TROUBLE.search(line)]
    if spice.returncode or trouble:
        detail = trouble[0] if trouble else f"exit status {spice.returncode}"
        raise StudyError(f"{folder}: ngspice failed: {detail}")
    try:
        return read_figures(spice.stdout, figure_names(ladder_cases))
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def rows_of(pixel, fit, corner, celsius, figures):
    kappa = fit.corner(corner).kappa
    rows = []
    for case in cases(pixel, celsius):
        ratio, space = predicted(pixel, kappa, case["vgh"], celsius)
        rows.append(Row(celsius, corner, case["name"], case["vgh"], ratio, space, figures[f"lambda_{case['name']}"]))
    return rows


# the offset that holds the 27 C figure

# VGH grid of the search, either side of the PTAT offset
HOLD_STEP_V = 0.005
HOLD_STEPS = 6


def held_vgh(vghs, spaces, target):
    """VGH at which lambda/L meets target, between the two grid points that bracket it.

    The ladder's Gh/Gv is near exponential in VGH, so the interpolation is made on the log of the Gh/Gv that
    the closed form reads from each lambda/L. A target outside the grid stops the study.
    """
    points = sorted(zip(vghs, spaces))
    goal = math.log(ratio_for(target))
    for (low_v, low), (high_v, high) in zip(points, points[1:]):
        if low <= target <= high:
            low_log, high_log = math.log(ratio_for(low)), math.log(ratio_for(high))
            return low_v + (high_v - low_v) * (goal - low_log) / (high_log - low_log)
    raise StudyError(f"lambda/L {target:.4f} is outside {points[0][1]:.4f} to {points[-1][1]:.4f} on VGH "
                     f"{points[0][0]:.4f} to {points[-1][0]:.4f} V")


def hold(pixel, fit, corner, celsius, netlist, target, background=BACKGROUND_A):
    """VGH that gives the target lambda/L, and lambda/L measured at that VGH rounded to 0.1 mV."""
    middle = ptat_vgh(pixel, celsius)
    grid = [round(middle + step * HOLD_STEP_V, 4) for step in range(-HOLD_STEPS, HOLD_STEPS + 1)]
    ladder_cases = [{"name": f"g{index}", "label": f"VGH {vgh:.4f} V", "vgh": vgh} for index, vgh in enumerate(grid)]
    figures = simulate(pixel, fit, corner, celsius, netlist, background, ladder_cases,
                       "hold-grid-" + run_name(corner, celsius))
    vgh = round(held_vgh(grid, [figures[f"lambda_{case['name']}"] for case in ladder_cases], target), 4)
    check = [{"name": "held", "label": f"VGH {vgh:.4f} V", "vgh": vgh}]
    figures = simulate(pixel, fit, corner, celsius, netlist, background, check, "hold-" + run_name(corner, celsius))
    return vgh, figures["lambda_held"]


def worst(rows):
    """The row furthest from its prediction. A tie goes to the corner named first in the alphabet."""
    if not rows:
        raise StudyError("no rows to pick the worst of")
    ranked = sorted(rows, key=lambda row: (row.corner, row.celsius, row.case))
    return max(ranked, key=lambda row: abs(row.error))


# the report

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    name = head.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(pixel, fit, results, temperatures, corners, netlist, background=BACKGROUND_A, held=None):
    rows = [row for (corner, celsius), figures in results.items() for row in rows_of(pixel, fit, corner, celsius,
                                                                                         figures)]
    order = {case: index for index, case in enumerate(LABELS)}
    rows.sort(key=lambda row: (order[row.case], row.celsius, list(CORNERS).index(row.corner)))
    lines = [
        f"{BENCH_NODES}-node ladder at {number(background)} A, {shown(netlist)}, commit {commit()}",
        "",
        "| Case | T (C) | Corner | VGH (V) | Gh/Gv predicted | lambda/L predicted (nodes) "
        "| lambda/L measured (nodes) | Measured / predicted - 1 | Gh/Gv read from the measured lambda/L |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {LABELS[row.case]} | {row.celsius:g} | {row.corner} | {row.vgh:.4f} | {row.ratio:.4f} "
                     f"| {row.predicted:.4f} | {row.measured:.4f} | {row.error * 100:+.1f}% | {row.read_ratio:.4f} |")

    lines += ["", "| Case | T (C) | Worst corner | Measured / predicted - 1 |", "|---|---|---|---|"]
    for case in order:
        for celsius in temperatures:
            pick = worst([row for row in rows if row.case == case and row.celsius == celsius])
            lines.append(f"| {LABELS[case]} | {celsius:g} | {pick.corner} | {pick.error * 100:+.1f}% |")

    lines += ["", "| T (C) | Corner | NV current at uniform light (pA) | Above the background (pA) |",
              "|---|---|---|---|"]
    for celsius in temperatures:
        for corner in corners:
            current = results[corner, celsius]["nv_centre_a"]
            lines.append(f"| {celsius:g} | {corner} | {current * 1e12:.2f} | {(current - background) * 1e12:.2f} |")

    lines += ["", "| T (C) | Corner | kappa of the fit | kappa read from the ladder |", "|---|---|---|---|"]
    for celsius in temperatures:
        for corner in corners:
            figures = results[corner, celsius]
            read = kappa_read(pixel, celsius, figures["lambda_r1"], figures["lambda_r0p1"])
            lines.append(f"| {celsius:g} | {corner} | {fit.corner(corner).kappa:.4f} | {read:.4f} |")

    kappa = fit.corner("tt").kappa
    lines += ["", "| T (C) | VGH - VGV for Gh = 0.1 Gv, tt fit (mV) | PTAT case VGH (V) |", "|---|---|---|"]
    for celsius in temperatures:
        offset = offset_for(pixel, kappa, RATIOS["r0p1"], celsius)
        lines.append(f"| {celsius:g} | {offset * 1e3:.1f} | {ptat_vgh(pixel, celsius):.4f} |")
    lines += ["", f"tempco of the offset: {offset_tempco(pixel, kappa, RATIOS['r0p1']) * 1e3:+.4f} mV/K"]

    if held:
        lines += ["", f"| T (C) | Corner | Target lambda/L, Gh = 0.1 Gv at {TEMP_C:g} C (nodes) "
                  "| VGH - VGV that holds it (mV) | lambda/L there (nodes) | PTAT case offset (mV) |", "|---|---|---|---|---|---|"]
        for celsius in temperatures:
            for corner in corners:
                vgh, space = held[corner, celsius]
                target = results[corner, TEMP_C]["lambda_r0p1"]
                lines.append(f"| {celsius:g} | {corner} | {target:.4f} | {(vgh - pixel.vgv) * 1e3:.1f} | {space:.4f} "
                             f"| {(ptat_vgh(pixel, celsius) - pixel.vgv) * 1e3:.1f} |")
        ordered = sorted(temperatures)
        lines += ["", "| Corner | From (C) | To (C) | Held offset tempco (mV/K) |", "|---|---|---|---|"]
        for corner in corners:
            for cold, hot in zip(ordered, ordered[1:]):
                slope = (held[corner, hot][0] - held[corner, cold][0]) / (hot - cold)
                lines.append(f"| {corner} | {cold:g} | {hot:g} | {slope * 1e3:+.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES_C), metavar="C")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--background", type=float, default=BACKGROUND_A, help="light on every node, A")
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        raise SystemExit(f"{netlist}: no such netlist; run make layout and signoff extract signoff/pixel.toml")

    pixel = load_pixel(DESIGN)
    fit = load_fit(FIT, pixel)
    jobs = [(corner, celsius) for celsius in args.temperatures for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(simulate, pixel, fit, *job, netlist, args.background) for job in jobs}
    try:
        results = {job: future.result() for job, future in futures.items()}
    except StudyError as error:
        raise SystemExit(str(error)) from None

    held = None
    if TEMP_C in args.temperatures:
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {job: pool.submit(hold, pixel, fit, *job, netlist, results[job[0], TEMP_C]["lambda_r0p1"],
                                        args.background) for job in jobs}
        try:
            held = {job: future.result() for job, future in futures.items()}
        except StudyError as error:
            raise SystemExit(str(error)) from None

    table = report(pixel, fit, results, args.temperatures, args.corners, netlist, args.background, held)
    if args.temperatures == list(TEMPERATURES_C) and args.corners == list(CORNERS) and netlist == NETLIST.resolve() \
            and args.background == BACKGROUND_A:
        (HERE / "table.md").write_text("<!-- generated by studies/temperature/run.py -->\n\n" + table)
    print(table, end="")


if __name__ == "__main__":
    main()
