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


def deck(pixel, corner, celsius, netlist, kappa, background=BACKGROUND_A):
    parts = []
    for case in cases(pixel, celsius):
        ratio, space = predicted(pixel, kappa, case["vgh"], celsius)
        parts.append(f"{case['name']} {space:.4f} at Gh/Gv {ratio:.4f}")
    text = ladder_deck(pixel, cases(pixel, celsius), header=header(corner, celsius, netlist, background),
                       predicted=f"lambda/L {' and '.join(parts)} (kappa of the {corner} fit, UT at {celsius:g} C)",
                       generator="studies/temperature/run.py")
    body, end = text.rsplit(".endc", 1)
    return body + DARK.format(node=centre(BENCH_NODES)) + ".endc" + end


def figure_names():
    return [f"lambda_{case}" for case in ("r1", "r0p1", PTAT_CASE)] + ["nv_centre_a"]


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


def simulate(pixel, fit, corner, celsius, netlist, background=BACKGROUND_A):
    folder = RUNS / run_name(corner, celsius)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(pixel, corner, celsius, netlist, fit.corner(corner).kappa,
                                            background))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(spice.stdout + spice.stderr)

    # ngspice exits 0 after many faults, so its messages are read as well
    trouble = [line.strip() for line in spice.stderr.splitlines() if TROUBLE.search(line)]
    if spice.returncode or trouble:
        detail = trouble[0] if trouble else f"exit status {spice.returncode}"
        raise StudyError(f"{folder}: ngspice failed: {detail}")
    try:
        return read_figures(spice.stdout, figure_names())
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def rows_of(pixel, fit, corner, celsius, figures):
    kappa = fit.corner(corner).kappa
    rows = []
    for case in cases(pixel, celsius):
        ratio, space = predicted(pixel, kappa, case["vgh"], celsius)
        rows.append(Row(celsius, corner, case["name"], case["vgh"], ratio, space, figures[f"lambda_{case['name']}"]))
    return rows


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


def report(pixel, fit, results, temperatures, corners, netlist, background=BACKGROUND_A):
    rows = [row for (corner, celsius), figures in results.items() for row in rows_of(pixel, fit, corner, celsius,
                                                                                         figures)]
    order = {case: index for index, case in enumerate(LABELS)}
    rows.sort(key=lambda row: (order[row.case], row.celsius, list(CORNERS).index(row.corner)))
    lines = [
        f"{BENCH_NODES}-node ladder at {number(background)} A, {netlist.relative_to(ROOT)}, commit {commit()}",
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

    table = report(pixel, fit, results, args.temperatures, args.corners, netlist, args.background)
    if args.temperatures == list(TEMPERATURES_C) and args.corners == list(CORNERS) and netlist == NETLIST.resolve() \
            and args.background == BACKGROUND_A:
        (HERE / "table.md").write_text("<!-- generated by studies/temperature/run.py -->\n\n" + table)
    print(table, end="")


if __name__ == "__main__":
    main()
