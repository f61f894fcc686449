#!/usr/bin/env python3
"""Settling of the extracted pixel against keeper current and node capacitor size."""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa.benches import render_bench  # noqa: E402
from rowsa.constants import TEMP_C  # noqa: E402
from rowsa.design import Capacitor, load_pixel, pdk_root  # noqa: E402
from rowsa.layout.pixel import pixel_tcl  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.settle import CASES, case_name  # noqa: E402

RUNS = ROOT / "build" / "study" / "keeper"
DESIGN = ROOT / "design" / "pixel.toml"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
PYTHON = ROOT / ".venv" / "bin" / "python"
# the sign-off's own ngspice settings, which move the 1 pA figures by about 0.1 mV
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# plates (w, l in um) and keeper currents (nA) of the grid
# the last three are the largest plates of 50, 75 and 100 um2 that fit below the emitters
PLATES = [(0.0, 0.0), (2.0, 2.0), (3.0, 3.0), (3.5, 3.5), (4.0, 4.0), (4.5, 4.5), (5.0, 5.0), (7.075, 7.075),
          (8.66, 8.66), (10.855, 9.215)]
KEEPERS = [0.0, 30.0, 100.0, 200.0, 300.0, 400.0, 500.0, 600.0, 700.0, 1000.0]

# margins of the choice: 30% under the 2000 ns settle limit, and 30% inside the 1 mV
# band less the 0.17 mV that the 1 pA figures moved when only the drive search's
# convergence aid changed
SETTLE_MARGIN_NS = 1400.0
BAND_MARGIN_MV = 0.53

# supply of the static power, V
SUPPLY_V = 3.3

# corners as the sign-off runs them: process, resistor and capacitor corner
CORNERS = {"tt": ("tt", "nom", "nom"), "ss": ("ss", "high", "high"), "ff": ("ff", "low", "low")}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
PARAMETERS = {"cload": "1p", "icol": "2u"}

CONFIG = """# study copy of the pixel configuration, for extraction only
include = "signoff/pixel.limits.toml"

[library]
cells = ["pixel"]
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
parasitics = "rc"

[[cell]]
name = "pixel"
ports = "{ports}"

[spice]
options = "gmin=1e-15"
"""


def plate_name(plate):
    w, l = plate
    return f"plate-{w:g}x{l:g}"


def header(corner):
    process, res, cap = CORNERS[corner]
    kit = pdk_root() / "sky130A" / "libs.tech" / "combined"
    includes = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f"* study run at {corner}, res {res}, cap {cap}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    lines += [f".include {kit / path}" for path in includes]
    lines += [".option seed=1 gmin=1e-15", f".temp {TEMP_C:g}", ".param vdd=3.3"]
    lines += [f".param {name}={value}" for name, value in PARAMETERS.items()]
    return "\n".join(lines) + "\n"


def extract(pixel, plate):
    """Draw, write and extract one plate size in a folder of its own."""
    from rowsa.design import PIXEL_PORTS

    root = RUNS / plate_name(plate)
    shutil.rmtree(root, ignore_errors=True)
    (root / "signoff").mkdir(parents=True)
    (root / "cells").mkdir()
    design = dataclasses.replace(pixel, capacitor=Capacitor(*plate))
    (root / "cells" / "pixel.spice").write_text(pixel_netlist(design))
    shutil.copy(LIMITS, root / "signoff" / "pixel.limits.toml")
    (root / "signoff" / "pixel.toml").write_text(CONFIG.format(ports=" ".join(PIXEL_PORTS)))

    tcl = pixel_tcl(design, build="build")
    magic = subprocess.run(["magic", "-dnull", "-noconsole"], input=tcl, cwd=root, capture_output=True, text=True)
    if not (root / "build" / "gds" / "pixel.gds").is_file():
        raise SystemExit(f"{root}: Magic wrote no GDS ({magic.stderr.strip()[-200:]})")
    done = subprocess.run(["signoff", "extract", "signoff/pixel.toml"], cwd=root, capture_output=True, text=True)
    extracted = root / "build" / "extracted" / "pixel.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise SystemExit(f"{root}: extraction failed ({(done.stdout + done.stderr).strip()[-300:]})")
    return extracted


def coupling(extracted):
    """Extracted capacitance from NODE to SEL and from NODE to everything, fF."""
    to_sel = total = 0.0
    for line in extracted.read_text().splitlines():
        parts = line.split()
        if len(parts) < 4 or not parts[0].startswith("C"):
            continue
        nets = [re.split(r"__", net)[0] for net in parts[1:3]]
        if "NODE" not in nets or nets == ["NODE", "NODE"]:
            continue
        value = float(parts[3]) * 1e15
        total += value
        if "SEL" in nets:
            to_sel += value
    return to_sel, total


def simulate(pixel, plate, keeper, corner, extracted):
    folder = RUNS / plate_name(plate) / f"keeper-{keeper:g}n-{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    design = dataclasses.replace(pixel, capacitor=Capacitor(*plate), keeper_na=keeper)
    bench = render_bench("settle", design)
    deck = header(corner) + f".include {extracted}\n" + bench.split("\n", 1)[1]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(bench.split("\n", 1)[0] + "\n" + deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(spice.stdout + spice.stderr)
    post = subprocess.run([str(PYTHON), "-m", "rowsa.settle"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    figures = {}
    for line in (spice.stdout + post.stdout).splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if spice.returncode or post.returncode:
        figures["error"] = (post.stderr or spice.stderr).strip().splitlines()[-1:] or ["failed"]
    return plate, keeper, corner, figures


NODE_DECK = """* node of the selected pixel at 1 pA, and the supply current with its row off
.options gmin=1e-15
Vavdd avdd 0 {{vdd}}
Vbias bias 0 {{vdd}}
Vgv vgv 0 {vgv}
Vgh vgh 0 {vgh}
Vsel sel 0 {{vdd}}
Ikeeper bias vkeep {keeper}n
Xkeeper vkeep vkeep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
Xpixel node node node sel out vgv vgh vkeep avdd 0 base pixel
Iphoto node 0 dc 1p ac 1
Icolumn out 0 {{icol}}
Ccolumn out 0 {{cload}}
.control
ac lin 1 100k 100k
let node_ff = 1e15 * abs(imag(1 / v(node))) / (2 * pi * 100k)
echo node_ff = $&node_ff
ac lin 1 1 1
let node_ns = -1e9 * real(1 / v(node))
echo node_ns = $&node_ns
alter icolumn dc = 0
alter vsel dc = 0
op
let supply_na = -1e9 * i(vavdd)
echo supply_na = $&supply_na
.endc
.end
"""


def node_figures(pixel, plate, keeper, corner, extracted):
    """Node capacitance (fF) and conductance (nS) of the selected pixel at 1 pA, and its AVDD current (nA)
    with the row off.

    The capacitance comes from the node's admittance at 100 kHz and the conductance from its real part at
    1 Hz. The keeper's diode-connected reference has a supply of its own, because one reference serves a
    whole array.
    """
    folder = RUNS / plate_name(plate) / f"node-{keeper:g}n-{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    keeper_device = pixel.device("nk")
    body = NODE_DECK.format(vgv=pixel.vgv, vgh=pixel.vgh_r1, keeper=keeper, w=keeper_device.w, l=keeper_device.l)
    title, rest = body.split("\n", 1)
    (folder / "run.sp").write_text(title + "\n" + header(corner) + f".include {extracted}\n" + rest)
    (folder / ".spiceinit").write_text(SPICEINIT)
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(spice.stdout + spice.stderr)
    found = {}
    for line in spice.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("node_ff", "node_ns", "supply_na"):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if spice.returncode or set(found) != {"node_ff", "node_ns", "supply_na"}:
        raise SystemExit(f"{folder}: no node figures ({spice.stderr.strip()[-200:]})")
    return found


def cost(point):
    """Static power per pixel (uW) and node time constant at 1 pA (ms), worst over the corners."""
    power_uw = max(SUPPLY_V * found["supply_na"] * 1e-3 for found in point.values())
    tau_ms = max(found["node_ff"] / found["node_ns"] * 1e-3 for found in point.values())
    return power_uw, tau_ms


def dim_error(figures):
    """The 1 pA case furthest from its selected operating point 2 us after selection, signed."""
    cases = [figures[f"out_2us_{case_name(measured, previous)}_mv"] for measured, previous in CASES
             if measured == "1p"]
    return max(cases, key=abs)


def summarise(results, corners):
    """Worst figures of each grid point over the corners, the points that hold the margins, and the
    points eligible for the choice.

    A point with a failed run or a missing corner holds nothing. A keeper current is eligible only with
    both its neighbours in the grid holding the margins too, so that the choice does not sit on the edge
    of the window where the 1 pA figure turns over.
    """
    seen = {}
    worst = {}
    for plate, keeper, corner, figures in results:
        point = (plate, keeper)
        seen.setdefault(point, set()).add(corner)
        if "error" in figures:
            worst[point] = None
        if point in worst and worst[point] is None:
            continue
        here = (figures["settle_ns"], dim_error(figures), figures["kick_mv"], figures["out_low_v"],
                figures["out_high_v"])
        old = worst.get(point)
        worst[point] = here if old is None else (
            max(old[0], here[0]), max(old[1], here[1], key=abs), max(old[2], here[2], key=abs),
            min(old[3], here[3]), max(old[4], here[4]))
    for point, found in seen.items():
        if found != set(corners):
            worst[point] = None

    passing = {point for point, figures in worst.items()
               if figures is not None and figures[0] <= SETTLE_MARGIN_NS and abs(figures[1]) <= BAND_MARGIN_MV}
    keepers = sorted({keeper for _, keeper in worst})
    eligible = set()
    for plate, keeper in passing:
        index = keepers.index(keeper)
        if 0 < index < len(keepers) - 1 and {(plate, keepers[index - 1]), (plate, keepers[index + 1])} <= passing:
            eligible.add((plate, keeper))
    return worst, passing, eligible


def choose(eligible, costs):
    """The eligible point with the least product of static power and node time constant at 1 pA.

    Ties go to the smaller plate, then to the smaller keeper current. A point without both figures is
    never chosen.
    """
    ranked = []
    for plate, keeper in eligible:
        if (plate, keeper) not in costs:
            raise KeyError(f"no power and time constant for {plate_name(plate)} at {keeper:g} nA")
        power_uw, tau_ms = costs[plate, keeper]
        ranked.append((power_uw * tau_ms, plate[0] * plate[1], keeper, plate))
    if not ranked:
        return None
    _, _, keeper, plate = min(ranked)
    return plate, keeper


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--plates", nargs="+", help="plates as WxL in um (default the study's grid)")
    parser.add_argument("--keepers", nargs="+", type=float, help="keeper currents in nA")
    parser.add_argument("--capacitance", action="store_true", help="print the node capacitance of each plate only")
    args = parser.parse_args()
    plates = [tuple(float(side) for side in text.split("x")) for text in args.plates] if args.plates else PLATES
    keepers = args.keepers or KEEPERS

    pixel = load_pixel(DESIGN)
    extracted = {}
    for plate in plates:
        extracted[plate] = extract(pixel, plate)
        to_sel, total = coupling(extracted[plate])
        print(f"{plate_name(plate)}: NODE to SEL {to_sel:.4f} fF, NODE wiring in all {total:.2f} fF", flush=True)

    if args.capacitance:
        for plate in plates:
            for corner in args.corners:
                for keeper in keepers:
                    found = node_figures(pixel, plate, keeper, corner, extracted[plate])
                    print(f"{plate_name(plate)} keeper {keeper:g} nA {corner}: node {found['node_ff']:.1f} fF, "
                          f"{found['node_ns'] * 1e3:.2f} pS, tau {found['node_ff'] / found['node_ns'] * 1e-3:.2f} ms, "
                          f"AVDD {found['supply_na']:.1f} nA with the row off", flush=True)
        return

    jobs = [(plate, keeper, corner) for plate in plates for keeper in keepers for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(pixel, *job, extracted[job[0]]), jobs))

    lines = ["| plate (um) | keeper (nA) | corner | settle (ns) | 1 pA at 2 us (mV) | kick (mV) | out low (V) "
             "| out high (V) |", "|---|---|---|---|---|---|---|---|"]
    for plate, keeper, corner, figures in results:
        size = f"{plate[0]:g} x {plate[1]:g}"
        if "error" in figures:
            lines.append(f"| {size} | {keeper:g} | {corner} | failed: {figures['error'][0]} | | | | |")
            continue
        lines.append(f"| {size} | {keeper:g} | {corner} | {figures['settle_ns']:.0f} | {dim_error(figures):+.2f} "
                     f"| {figures['kick_mv']:+.2f} | {figures['out_low_v']:.3f} | {figures['out_high_v']:.3f} |")

    worst, passing, eligible = summarise(results, args.corners)

    # power and time constant of every point that holds the margins
    node_jobs = [(plate, keeper, corner) for plate, keeper in sorted(passing) for corner in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        found = list(pool.map(lambda job: (job, node_figures(pixel, *job, extracted[job[0]])), node_jobs))
    per_point = {}
    for (plate, keeper, corner), figures in found:
        per_point.setdefault((plate, keeper), {})[corner] = figures
    costs = {point: cost(corners) for point, corners in per_point.items()}
    choice = choose(eligible, costs)

    lines += ["", "| plate (um) | keeper (nA) | settle, worst (ns) | 1 pA at 2 us, worst (mV) | kick, worst (mV) "
              "| out low, least (V) | out high, greatest (V) | holds the margins | power (uW) | tau at 1 pA (ms) "
              "| power x tau (uW ms) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (plate, keeper), figures in sorted(worst.items(), key=lambda item: (item[0][0][0] * item[0][0][1], item[0][1])):
        size = f"{plate[0]:g} x {plate[1]:g}"
        if figures is None:
            lines.append(f"| {size} | {keeper:g} | failed | | | | | no | | | |")
            continue
        holds = "yes" if (plate, keeper) in passing else "no"
        if (plate, keeper) in eligible:
            holds = "yes, neighbours too"
        spent = ""
        if (plate, keeper) in costs:
            power_uw, tau_ms = costs[plate, keeper]
            spent = f" {power_uw:.3f} | {tau_ms:.2f} | {power_uw * tau_ms:.3f} "
        else:
            spent = " | | "
        lines.append(f"| {size} | {keeper:g} | {figures[0]:.0f} | {figures[1]:+.2f} | {figures[2]:+.2f} "
                     f"| {figures[3]:.3f} | {figures[4]:.3f} | {holds} |{spent}|")
    if choice:
        plate, keeper = choice
        power_uw, tau_ms = costs[choice]
        lines += ["", f"least power x time constant among the points whose neighbours hold the margins too: "
                  f"{plate[0]:g} x {plate[1]:g} um at {keeper:g} nA ({power_uw:.3f} uW, {tau_ms:.2f} ms)"]
    else:
        lines += ["", "no point holds the margins with both neighbours"]
    table = "\n".join(lines) + "\n"
    if args.plates is None and args.keepers is None and args.corners == list(CORNERS):
        (HERE / "table.md").write_text("<!-- generated by studies/keeper/run.py from design/pixel.toml -->\n\n"
                                       + table)
    print(table, end="")


if __name__ == "__main__":
    main()
