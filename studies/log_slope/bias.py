#!/usr/bin/env python3
"""Log slope of the pixel against VGV and against NV's drain voltage."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa import fit as fitting  # noqa: E402
from rowsa import settle  # noqa: E402
from rowsa.benches import BENCHES, render_bench  # noqa: E402
from rowsa.constants import TEMP_C, UT  # noqa: E402
from rowsa.design import RowsaError, load_pixel  # noqa: E402
from rowsa.layout.pixel import geometry  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.pixel import write_biases  # noqa: E402
from rowsa.spice import library, run  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
RUNS = ROOT / "build" / "runs" / "log_slope_bias"
EXTRACTED = ROOT / "build" / "extracted" / "pixel.spice"
PYTHON = ROOT / ".venv" / "bin" / "python"

CORNERS = ("tt", "ss", "ff")
NETLISTS = ("schematic", "extracted")

# four helpers share the machine's eight cores
MOST_JOBS = 2

VGV_V = tuple(round(1.5 + 0.1 * step, 1) for step in range(19))
DRAIN_V = VGV_V
DRAIN_AT_VGV = (3.0, 1.5)

CURRENTS = {"1p": 1e-12, "10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}
DECADES = (("1p", "10p"), ("10p", "100p"), ("100p", "1n"), ("1n", "10n"))
SLOPES = tuple(f"slope_{low}_{high}_mv" for low, high in DECADES)
TOP_A = CURRENTS["10n"]

# our own decks must give the log slope bench's decades to this, in mV
AGREEMENT_MV = 0.1

# NV's drain gets a port of its own in a copy of the pixel netlist
DRAIN_PORT = "NVDRAIN"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# the kit's subcircuit names its transistor after itself
INNER = "m" + NFET
OPERATING = ("vgs", "vth", "vgsteff", "id", "gm", "gmbs", "gds")

# NV alone is read from the fit's source sweep only where its current is this many
# times its least, so that the drain's leakage floor does not flatten the decades
FLOOR_FACTOR = 10
STEP_DECADES = 0.1

# rows of the specification that a bias can move
ROWS = ("log_slope_min", "log_slope_max", "lambda_ratio_1", "lambda_ratio_0p1", "settle", "column_out_low",
        "column_out_high", "pitch_x", "pitch_y")


class StudyError(RowsaError):
    pass


def tag(volts):
    return f"{volts:.1f}".replace(".", "p")


def limits(path=LIMITS):
    """Bounds of the rows a bias can move, and the column's bench parameters."""
    table = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in table.get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise StudyError(f"{path}: no row {', '.join(missing)}")
    bounds = {name: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf)) for name in ROWS}
    parameters = dict(rows["column_out_low"].get("at", {}))
    if set(parameters) != {"cload", "icol"}:
        raise StudyError(f"{path}: column_out_low holds {parameters}, not cload and icol")
    return bounds, parameters


# netlists and decks

def split_drain(text):
    """The pixel netlist with NV's drain on a port of its own, and NV's instance name."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "pixel"]]
    if len(headers) != 1:
        raise StudyError(f"{len(headers)} .subckt pixel lines, not one")
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == NFET and words[2].split("__")[0] == "VGV":
            found.append(index)
    if len(found) != 1:
        raise StudyError(f"{len(found)} nfets with their gate on VGV, not one")
    words = lines[found[0]].split()
    if words[1].split("__")[0] != "AVDD":
        raise StudyError(f"NV's drain is on {words[1]}, not on AVDD")
    words[1] = DRAIN_PORT
    lines[found[0]] = " ".join(words)
    lines[headers[0]] += f" {DRAIN_PORT}"
    return "\n".join(lines) + "\n", words[0].lower()


def head(pixel, corner, netlist, parameters):
    values = "".join(f" {name}={value}" for name, value in parameters.items())
    return [
        f'.lib "{library(pixel.kit)}" {corner}',
        f".temp {TEMP_C:g}",
        f".param vdd={pixel.avdd:g}{values}",
        f'.include "{netlist}"',
    ]


def bench_deck(name, pixel, fit, corner, netlist, parameters):
    """A bench of the tool, rendered from the variant's design, on one netlist at one corner."""
    title, rest = render_bench(name, pixel, fit).split("\n", 1)
    return "\n".join([title, *head(pixel, corner, netlist, parameters), rest])


def drain_deck(pixel, corner, netlist, instance, drains):
    """The log slope bench's method with NV's drain on its own source, and NV's operating point at each step."""
    probe = f"@m.xdut.{instance}.{INNER}"
    lines = [
        "* log slope of the pixel node with NV's drain on its own source (studies/log_slope/bias.py)",
        *head(pixel, corner, netlist, {}),
        ".options gmin=1e-15",
        f"Vavdd avdd 0 {pixel.avdd:g}",
        f"Vdrain {DRAIN_PORT.lower()} 0 {pixel.avdd:g}",
        f"Vgv vgv 0 {pixel.vgv:g}",
        f"Vgh vgh 0 {pixel.vgh_r1:g}",
        "Vsel sel 0 0",
        f"xdut node node node sel out vgv vgh 0 avdd 0 base {DRAIN_PORT.lower()} pixel",
        "Iph node 0 0",
        ".control",
    ]
    for drain in drains:
        lines.append(f"alter vdrain dc = {drain:g}")
        for current in CURRENTS:
            point = f"d{tag(drain)}_{current}"
            lines += [f"alter iph dc = {current}", "op", "let node_mv = 1000 * v(node)",
                      f"echo node_mv_{point} = $&node_mv"]
            for quantity in OPERATING:
                lines += [f"let value = {probe}[{quantity}]", f"echo {quantity}_{point} = $&value"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# arithmetic

def decades(nodes_mv):
    """mV per decade from the node voltages at CURRENTS."""
    return tuple(nodes_mv[low] - nodes_mv[high] for low, high in DECADES)


def extremes(slopes, corners=CORNERS):
    """Greatest decade with its corner, and least decade with its corner; every corner must be there."""
    missing = [corner for corner in corners if corner not in slopes]
    if missing:
        raise StudyError(f"no log slope at {', '.join(missing)}")
    greatest = least = None
    for corner in corners:
        values = slopes[corner]
        if len(values) != len(DECADES) or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{corner}: {values} is not {len(DECADES)} decades")
        if greatest is None or max(values) > greatest[0]:
            greatest = (max(values), corner)
        if least is None or min(values) < least[0]:
            least = (min(values), corner)
    return greatest, least


def agree(ours, bench, tolerance=AGREEMENT_MV):
    """Our deck's decades against the bench's; a miss past the tolerance fails."""
    if len(ours) != len(DECADES) or len(bench) != len(DECADES):
        raise StudyError(f"{len(ours)} and {len(bench)} decades, not {len(DECADES)}")
    miss = max(abs(one - other) for one, other in zip(ours, bench))
    if not miss <= tolerance:
        raise StudyError(f"our deck gives {ours}, the bench {bench}: {miss:.3f} mV apart, over {tolerance} mV")
    return miss


def decade_slopes(voltage, current):
    """One-decade source slopes of NV alone in mV, by the decade's centre current, from a sweep at fixed gate."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or len(current) < 3:
        raise StudyError("the sweep needs at least 3 points of voltage and current")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) or np.any(current <= 0):
        raise StudyError("the sweep holds a current that is not a positive number")
    read = current >= FLOOR_FACTOR * current.min()
    log = np.log10(current[read])
    if np.any(np.diff(log) >= 0):
        raise StudyError("NV's current does not fall at every step of its source above the floor")
    low, high = log.min(), log.max()
    first = math.ceil((low + 0.5) / STEP_DECADES) * STEP_DECADES
    centres = np.arange(first, high - 0.5 + 1e-9, STEP_DECADES)
    if not len(centres):
        raise StudyError("the sweep spans less than one decade above its floor")
    order = np.argsort(log)
    source = voltage[read][order]
    slopes = (np.interp(centres - 0.5, log[order], source) - np.interp(centres + 0.5, log[order], source)) * 1e3
    return 10 ** centres, slopes


def first_steeper(centres, slopes, limit):
    """Centre current of the first decade, going up, steeper than the limit, interpolated in log.

    Gives ("at", current), ("below", least centre) when the least readable decade is steeper
    already, or ("above", greatest centre) when none is.
    """
    centres = np.asarray(centres, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if len(centres) != len(slopes) or not len(centres) or not np.all(np.diff(centres) > 0):
        raise StudyError("decade centres must rise, one slope each")
    if not np.all(np.isfinite(slopes)):
        raise StudyError("a decade's slope is not a number")
    steeper = np.where(slopes > limit)[0]
    if not len(steeper):
        return "above", float(centres[-1])
    index = steeper[0]
    if index == 0:
        return "below", float(centres[0])
    share = (limit - slopes[index - 1]) / (slopes[index] - slopes[index - 1])
    log = math.log10(centres[index - 1]) + share * (math.log10(centres[index]) - math.log10(centres[index - 1]))
    return "at", 10 ** log


def spoken_current(where):
    kind, current = where
    text = f"{current * 1e12:.3g} pA" if current < 1e-9 else f"{current * 1e9:.3g} nA"
    return {"at": text, "below": f"under {text}", "above": f"over {text}"}[kind]


def within(value, bounds):
    return bounds[0] <= value <= bounds[1]


# runs

def variant_design(vgv):
    """A copy of the design at another VGV, in the variant's own folder."""
    folder = RUNS / f"vgv-{tag(vgv)}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    path = folder / "pixel.toml"
    shutil.copy(DESIGN, path)
    write_biases(path, {"vgv": vgv})
    return folder, path


def fit_point(pixel, corner, folder):
    """NV's fit at the variant's VGV, or the fit's refusal, and NV's decades alone from its source sweep."""
    result = {}
    try:
        result["fit"] = fitting.fit_corner(pixel, corner, runs=folder)
    except RowsaError as error:
        result["error"] = str(error).split(f"corner {corner}: ", 1)[-1]
    try:
        result["alone"] = decade_slopes(*fitting.read_sweep(folder / f"fit-{corner}" / "source.txt"))
    except RowsaError as error:
        result["alone_error"] = str(error)
    return result


def size_variant(folder, design_path, pixel, fits):
    """The fit file of the variant and the two VGH values that rowsa size pixel --write stores from it."""
    path = folder / "fit.toml"
    path.write_text(fitting.fit_text(pixel, fits, "rowsa fit --corners " + " ".join(fits)))
    done = subprocess.run([str(PYTHON), "-m", "rowsa.cli", "size", "pixel", "--design", str(design_path),
                           "--fit", str(path), "--write"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    (folder / "size.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(done.stderr.strip().splitlines()[-1].removeprefix("rowsa: error: "))
    return path


def operating(values, drain, current):
    point = f"d{tag(drain)}_{current}"
    return {quantity: values[f"{quantity}_{point}"] for quantity in ("node_mv", *OPERATING)}


def run_drain(pixel, corner, kind, netlist, drains, folder):
    text, instance = split_drain(Path(netlist).read_text())
    split = folder / f"pixel-{kind}-split.spice"
    split.write_text(text)
    names = [f"{quantity}_d{tag(drain)}_{current}" for drain in drains for current in CURRENTS
             for quantity in ("node_mv", *OPERATING)]
    values = run(f"drain-{corner}-{kind}", drain_deck(pixel, corner, split, instance, drains), names, runs=folder)
    return {drain: {current: operating(values, drain, current) for current in CURRENTS} for drain in drains}


def attempt(job):
    """One ngspice run of the study, caught so that a failure is printed with its point."""
    kind, call = job[0], job[-1]
    try:
        return job[:-1], call()
    except (RowsaError, settle.SettleError, OSError) as error:
        return job[:-1], {"error": f"{kind}: {error}"}


def sweep(vgvs, drain_vgvs, drains, corners, jobs):
    committed = load_pixel(DESIGN)
    bounds, parameters = limits()
    schematic = RUNS / "pixel.spice"
    RUNS.mkdir(parents=True, exist_ok=True)
    schematic.write_text(pixel_netlist(committed))
    netlists = {"schematic": schematic, "extracted": EXTRACTED}

    # The fit's source sweep starts at 0 V rather than 1 V, so that it reaches 10 nA at a low VGV.
    # Its gate sweep starts 0.15 V below VGV rather than 0.4 V, because at VGV 2.0 to 2.4 V the
    # first gate points carry under 1 pA, which the solver's default abstol leaves as noise, and
    # some come out negative. The kappa window starts about 0.11 V below VGV. Both sweeps keep
    # their 5 mV grid, so the fit at the committed VGV is unchanged, which fit_unchanged() checks.
    fitting.SOURCE_START_V = 0.0
    fitting.GATE_BELOW_V = 0.15
    variants = {}
    for vgv in vgvs:
        folder, path = variant_design(vgv)
        variants[vgv] = {"folder": folder, "path": path, "pixel": load_pixel(path)}
    fit_jobs = [("fit", vgv, corner, partial(fit_point, variants[vgv]["pixel"], corner, variants[vgv]["folder"]))
                for vgv in vgvs for corner in corners]
    with ThreadPoolExecutor(jobs) as pool:
        for (_, vgv, corner), result in pool.map(attempt, fit_jobs):
            variants[vgv].setdefault("fits", {})[corner] = result

    # VGH from the variant's fit, as rowsa size pixel --write stores it
    for vgv, variant in variants.items():
        fits = {corner: variant["fits"][corner].get("fit") for corner in corners}
        refused = [f"{corner}: {variant['fits'][corner].get('error')}" for corner in corners if fits[corner] is None]
        if refused:
            variant["size_error"] = "no fit (" + "; ".join(refused) + ")"
            continue
        try:
            variant["fit_path"] = size_variant(variant["folder"], variant["path"], variant["pixel"], fits)
            variant["pixel"] = load_pixel(variant["path"])
            variant["fit"] = fitting.load_fit(variant["fit_path"], variant["pixel"])
        except RowsaError as error:
            variant["size_error"] = str(error)

    bench_jobs = []
    for vgv, variant in variants.items():
        pixel, folder = variant["pixel"], variant["folder"]
        for corner in corners:
            for netlist in NETLISTS:
                steps = drains if vgv in drain_vgvs else (pixel.avdd,)
                bench_jobs += [
                    ("logslope", vgv, corner, netlist,
                     partial(logslope_run, pixel, corner, netlist, netlists[netlist], folder, parameters)),
                    ("drain", vgv, corner, netlist,
                     partial(run_drain, pixel, corner, netlist, netlists[netlist], steps, folder)),
                ]
            bench_jobs.append(("settle", vgv, corner, "extracted",
                               partial(settle_run, pixel, corner, folder, parameters)))
            if "fit" in variant:
                bench_jobs.append(("ladder", vgv, corner, "extracted",
                                   partial(ladder_run, pixel, variant["fit"], corner, folder, parameters)))
    with ThreadPoolExecutor(jobs) as pool:
        for (kind, vgv, corner, netlist), result in pool.map(attempt, bench_jobs):
            variants[vgv].setdefault(kind, {})[corner, netlist] = result
    return variants, bounds, committed


def logslope_run(pixel, corner, kind, netlist, folder, parameters):
    deck = bench_deck("logslope", pixel, None, corner, netlist, parameters)
    return run(f"logslope-{corner}-{kind}", deck, BENCHES["logslope"], runs=folder)


def ladder_run(pixel, fit, corner, folder, parameters):
    deck = bench_deck("ladder", pixel, fit, corner, EXTRACTED, {**parameters, "background": fitting.BACKGROUND_A})
    return run(f"ladder-{corner}", deck, BENCHES["ladder"], runs=folder)


def settle_run(pixel, corner, folder, parameters):
    name = f"settle-{corner}"
    deck = bench_deck("settle", pixel, None, corner, EXTRACTED, parameters)
    values = run(name, deck, [key for key in BENCHES["settle"] if key not in settle.FIGURES], runs=folder)
    found, _ = settle.figures(folder / name)
    return {**values, **found}


# tables

def table(headers, rows):
    """A reStructuredText simple table."""
    cells = [list(map(str, headers))] + [list(map(str, row)) for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def failed(result):
    return isinstance(result, dict) and "error" in result


def slopes_of(variant, netlist, corners):
    found = {}
    for corner in corners:
        result = variant.get("logslope", {}).get((corner, netlist))
        if result is not None and not failed(result):
            found[corner] = tuple(result[name] for name in SLOPES)
    return found


def slope_table(variants, netlist, corners):
    headers = ["VGV (V)"] + [f"{corner} {low}" for corner in corners for low, _ in DECADES] + ["greatest"]
    rows = []
    for vgv, variant in variants.items():
        found = slopes_of(variant, netlist, corners)
        cells = [f"{found[corner][index]:.2f}" if corner in found else "failed"
                 for corner in corners for index in range(len(DECADES))]
        try:
            (value, corner), _ = extremes(found, corners)
            cells.append(f"{value:.2f} {corner}")
        except StudyError:
            cells.append("failed")
        rows.append([f"{vgv:.1f}", *cells])
    return table(headers, rows)


def rows_of(variant, bounds, corners):
    """Figures of the rows a bias can move, worst over the corners. A row with a failed or missing run is left
    out, so unmet() counts it as missed."""
    figures = {}
    settles = [variant.get("settle", {}).get((corner, "extracted")) for corner in corners]
    if all(result is not None and not failed(result) for result in settles):
        figures["settle"] = max(result["settle_ns"] for result in settles)
        figures["column_out_low"] = min(result["out_low_v"] for result in settles)
        figures["column_out_high"] = max(result["out_high_v"] for result in settles)
    ladders = [variant.get("ladder", {}).get((corner, "extracted")) for corner in corners]
    if all(result is not None and not failed(result) for result in ladders):
        for row, figure in (("lambda_ratio_1", "lambda_r1"), ("lambda_ratio_0p1", "lambda_r0p1")):
            values = [result[figure] for result in ladders]
            # the value furthest outside its bounds, or the one nearest a bound when all are inside
            figures[row] = min(values, key=lambda value: min(value - bounds[row][0], bounds[row][1] - value))
    shape = geometry(variant["pixel"], bounds["pitch_x"][1])
    figures["pitch_x"], figures["pitch_y"] = shape.width_um, shape.height_um
    found = slopes_of(variant, "extracted", corners)
    try:
        (greatest, _), (least, _) = extremes(found, corners)
        figures["log_slope_max"], figures["log_slope_min"] = greatest, least
    except StudyError:
        pass
    return figures


def unmet(figures, bounds):
    return [row for row in ROWS if row not in figures or not within(figures[row], bounds[row])]


def bias_table(variants, bounds, corners):
    headers = ["VGV (V)", "VGH r1 (V)", "VGH r0p1 (V)", "lambda r1", "lambda r0p1", "out 10 nA (V)",
               "out 1 pA (V)", "settle (ns)", "pitch (um)", "rows missed"]
    rows = []
    for vgv, variant in variants.items():
        figures = variant["rows"]

        def shown(row, form):
            return form.format(figures[row]) if row in figures else "failed"

        sized = "size_error" not in variant
        rows.append([
            f"{vgv:.1f}",
            f"{variant['pixel'].vgh_r1:.4f}" if sized else "not sized",
            f"{variant['pixel'].vgh_r0p1:.4f}" if sized else "not sized",
            shown("lambda_ratio_1", "{:.4f}") if sized else "no fit",
            shown("lambda_ratio_0p1", "{:.4f}") if sized else "no fit",
            shown("column_out_low", "{:.3f}"),
            shown("column_out_high", "{:.3f}"),
            shown("settle", "{:.0f}"),
            f"{figures['pitch_x']:g} x {figures['pitch_y']:g}",
            ", ".join(unmet(figures, bounds)) or "none",
        ])
    return table(headers, rows)


def operating_table(variants, corners, limit_mv):
    headers = ["VGV (V)", "node 1 pA (V)", "node 10 nA (V)", "VGS-VTH 1 pA (V)", "VGS-VTH 10 nA (V)",
               "10 nA / Ispec (ss)", "NV alone over 70 mV from"]
    rows = []
    for vgv, variant in variants.items():
        result = variant.get("drain", {}).get(("tt", "schematic"))
        if result is None or failed(result):
            rows.append([f"{vgv:.1f}"] + ["failed"] * (len(headers) - 1))
            continue
        point = result[variant["pixel"].avdd]
        fit = variant["fits"].get("ss", {}).get("fit")
        share = f"{TOP_A / fit.specific_a:.4f}" if fit else "no fit"
        alone = []
        for corner in corners:
            found = variant["fits"].get(corner, {}).get("alone")
            alone.append(f"{corner} {spoken_current(first_steeper(*found, limit_mv))}" if found else f"{corner} none")
        rows.append([
            f"{vgv:.1f}",
            f"{point['1p']['node_mv'] / 1e3:.4f}",
            f"{point['10n']['node_mv'] / 1e3:.4f}",
            f"{point['1p']['vgs'] - point['1p']['vth']:+.3f}",
            f"{point['10n']['vgs'] - point['10n']['vth']:+.3f}",
            share,
            ", ".join(alone),
        ])
    return table(headers, rows)


def detail_table(variants, vgvs):
    """NV at each current: overdrive, slope factors and the node's shift with the drain (tt, schematic)."""
    headers = ["VGV (V)", "current", "VGS-VTH (V)", "vgsteff (mV)", "Id/(gm UT)", "gmbs/gm",
               "ln10 Id/(gm+gmbs+gds) (mV)", "decade (mV)", "node per V of drain (mV/V)"]
    rows = []
    for vgv in vgvs:
        variant = variants.get(vgv)
        result = variant and variant.get("drain", {}).get(("tt", "schematic"))
        if not result or failed(result):
            continue
        avdd = variant["pixel"].avdd
        measured = decades({current: values["node_mv"] for current, values in result[avdd].items()})
        for index, current in enumerate(CURRENTS):
            op = result[avdd][current]
            total = op["gm"] + op["gmbs"] + op["gds"]
            decade = f"{measured[index]:.2f}" if index < len(DECADES) else ""
            rows.append([f"{vgv:.1f}", current + "A", f"{op['vgs'] - op['vth']:+.3f}", f"{op['vgsteff'] * 1e3:.4f}",
                         f"{op['id'] / (op['gm'] * UT):.3f}", f"{op['gmbs'] / op['gm']:.3f}",
                         f"{math.log(10) * op['id'] / total * 1e3:.2f}", decade,
                         f"{1e3 * op['gds'] / total:.3f}"])
    return table(headers, rows)


def drain_table(variant, corners, drains):
    headers = ["drain (V)"] + [f"{corner} {low}" for corner in corners for low, _ in DECADES] + ["greatest",
                                                                                                 "least"]
    rows = []
    for drain in drains:
        found = {}
        for corner in corners:
            result = variant.get("drain", {}).get((corner, "extracted"))
            if result is not None and not failed(result) and drain in result:
                found[corner] = decades({current: values["node_mv"] for current, values in result[drain].items()})
        cells = [f"{found[corner][index]:.2f}" if corner in found else "failed"
                 for corner in corners for index in range(len(DECADES))]
        try:
            (greatest, at), (least, low_at) = extremes(found, corners)
            cells += [f"{greatest:.2f} {at}", f"{least:.2f} {low_at}"]
        except StudyError:
            cells += ["failed", "failed"]
        rows.append([f"{drain:.1f}", *cells])
    return table(headers, rows)


def run_failures(variants):
    return [f"VGV {vgv:.1f} {' '.join(key)}: {result['error']}" for vgv, variant in variants.items()
            for kind in ("logslope", "drain", "settle", "ladder")
            for key, result in variant.get(kind, {}).items() if failed(result)]


def agreement(variants, corners):
    """Our drain deck against the log slope bench with NV's drain on AVDD; misses in mV, and failures."""
    misses, failures = [], []
    for vgv, variant in variants.items():
        for corner in corners:
            for netlist in NETLISTS:
                ours = variant.get("drain", {}).get((corner, netlist))
                bench = variant.get("logslope", {}).get((corner, netlist))
                if ours is None or bench is None or failed(ours) or failed(bench):
                    continue
                nodes = {current: values["node_mv"] for current, values in ours[variant["pixel"].avdd].items()}
                try:
                    misses.append(agree(decades(nodes), [bench[name] for name in SLOPES]))
                except StudyError as error:
                    failures.append(f"VGV {vgv:.1f} {corner} {netlist}: {error}")
    return misses, failures


def fit_unchanged(variants, committed, corners):
    """The study's fit at the committed VGV against the committed fit."""
    variant = variants.get(committed.vgv)
    if variant is None or "fit" not in variant:
        return []
    stored = fitting.load_fit(FIT, committed)
    failures = []
    for corner in corners:
        one, other = stored.corner(corner), variant["fit"].corner(corner)
        pairs = [(one.kappa, other.kappa), (one.specific_a, other.specific_a), *zip(one.n_s, other.n_s)]
        if not all(math.isclose(first, second, rel_tol=1e-3) for first, second in pairs):
            failures.append(f"the fit at VGV {committed.vgv:g} V and {corner} differs from {FIT}")
    return failures


def best_lines(variants, bounds, corners, committed, drain_vgvs, drains):
    """The lowest greatest decade over VGV and over the drain, and what else it misses."""
    def others(variant):
        return [row for row in unmet(variant["rows"], bounds) if row != "log_slope_max"]

    lines = []
    ranked = sorted((variant["rows"]["log_slope_max"], vgv) for vgv, variant in variants.items()
                    if "log_slope_max" in variant["rows"])
    if ranked:
        value, vgv = ranked[0]
        lines.append(f"lowest greatest decade over VGV: {value:.2f} mV at VGV {vgv:.1f} V (extracted, worst "
                     f"corner); rows missed there besides log_slope_max: {', '.join(others(variants[vgv])) or 'none'}")
    holding = [(value, vgv) for value, vgv in ranked if not others(variants[vgv])]
    if holding:
        lines.append(f"lowest greatest decade where every other row holds: {holding[0][0]:.2f} mV at VGV "
                     f"{holding[0][1]:.1f} V")
    if "log_slope_max" in variants.get(committed.vgv, {}).get("rows", {}):
        lines.append(f"committed VGV {committed.vgv:.1f} V: {variants[committed.vgv]['rows']['log_slope_max']:.2f} mV")

    for vgv in sorted(drain_vgvs):
        runs = {corner: variants[vgv].get("drain", {}).get((corner, "extracted")) for corner in corners}
        if any(result is None or failed(result) for result in runs.values()):
            continue
        points = []
        for drain in drains:
            slopes = {corner: decades({current: values["node_mv"] for current, values in runs[corner][drain].items()})
                      for corner in corners}
            (greatest, _), (least, _) = extremes(slopes, corners)
            points.append((greatest, least, drain))
        greatest, least, drain = min(points)
        lines.append(f"VGV {vgv:.1f} V: lowest greatest decade over the drain {greatest:.2f} mV at {drain:.1f} V "
                     f"(least decade there {least:.2f} mV)")
        holding = [point for point in points if within(point[1], bounds["log_slope_min"])]
        if holding:
            greatest, least, drain = min(holding)
            lines.append(f"VGV {vgv:.1f} V: lowest greatest decade over the drain with log_slope_min held "
                         f"{greatest:.2f} mV at {drain:.1f} V")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vgv", nargs="+", type=float, default=list(VGV_V), help="VGV values, V")
    parser.add_argument("--drains", nargs="+", type=float, default=list(DRAIN_V), help="NV drain voltages, V")
    parser.add_argument("--drain-at", nargs="+", type=float, default=list(DRAIN_AT_VGV),
                        help="VGV values at which the drain is swept, V")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--jobs", type=int, choices=range(1, MOST_JOBS + 1), default=MOST_JOBS)
    parser.add_argument("--signoff", type=float, metavar="VGV",
                        help="run the whole sign-off on a copy of the project at this VGV, and nothing else")
    args = parser.parse_args()

    if args.signoff is not None:
        return sign_off_copy(args.signoff)

    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED}: no extracted pixel; run make layout and signoff extract signoff/pixel.toml")
    vgvs = sorted(set(args.vgv) | set(args.drain_at))
    drain_vgvs = sorted(set(args.drain_at))
    drains = sorted(set(args.drains) | {load_pixel(DESIGN).avdd}, reverse=True)
    variants, bounds, committed = sweep(vgvs, drain_vgvs, drains, args.corners, args.jobs)
    for variant in variants.values():
        variant["rows"] = rows_of(variant, bounds, args.corners)
    limit = bounds["log_slope_max"][1]

    # tables
    print("Log slope against VGV, extracted pixel, log slope bench (mV per decade, each decade named by its "
          "lower end)\n")
    print(slope_table(variants, "extracted", args.corners))
    print("Log slope against VGV, schematic pixel, log slope bench (mV per decade)\n")
    print(slope_table(variants, "schematic", args.corners))
    print("VGH from rowsa size pixel --write, and the other rows a bias can move (extracted, worst corner)\n")
    print(bias_table(variants, bounds, args.corners))
    for vgv, variant in variants.items():
        if "size_error" in variant:
            print(f"VGV {vgv:.1f} V not sized: {variant['size_error']}")
    print()
    print("NV's operating point in the pixel (tt, schematic), its weak-inversion share at 10 nA from the "
          f"variant's fit, and the decade centre above which NV alone is steeper than {limit:g} mV per decade\n")
    print(operating_table(variants, args.corners, limit))
    print("NV at each current (tt, schematic, drain on AVDD)\n")
    print(detail_table(variants, drain_vgvs))
    for vgv in drain_vgvs:
        print(f"Log slope against NV's drain voltage at VGV {vgv:.1f} V, extracted pixel (mV per decade)\n")
        print(drain_table(variants[vgv], args.corners, drains))

    # best figures and checks
    for line in best_lines(variants, bounds, args.corners, committed, drain_vgvs, drains):
        print(line)
    misses, failures = agreement(variants, args.corners)
    failures = run_failures(variants) + failures + fit_unchanged(variants, committed, args.corners)
    if misses:
        print(f"our drain deck against the log slope bench with NV's drain on AVDD: at most {max(misses):.3f} mV "
              f"apart over {len(misses)} runs")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


def sign_off_copy(vgv):
    """The whole sign-off on a copy of the project with VGV moved and VGH moved after it."""
    base = RUNS / f"signoff-vgv-{tag(vgv)}"
    project = base / "project"
    shutil.rmtree(base, ignore_errors=True)
    base.mkdir(parents=True)
    # the lock check reads ../shared/lock from the project's root
    (base / "shared").symlink_to(ROOT.parent / "shared")
    subprocess.run(["rsync", "-a", "--exclude", "/.git", "--exclude", "/build", f"{ROOT}/", f"{project}/"],
                   check=True)
    write_biases(project / "design" / "pixel.toml", {"vgv": vgv})

    # make leaves the copied environment alone, because its files keep their times
    make = ["make", "-o", ".venv/.installed"]
    steps = [
        make + ["committed"],
        [".venv/bin/python", "-m", "rowsa.cli", "size", "pixel", "--write"],
        make + ["committed", "layout", "signoff"],
    ]
    status = 0
    with open(base / "signoff.log", "w") as log:
        for step in steps:
            log.write(f"$ {' '.join(step)}\n")
            log.flush()
            done = subprocess.run(step, cwd=project, stdout=log, stderr=subprocess.STDOUT,
                                  env={**os.environ, "PYTHONPATH": str(project)})
            status = done.returncode
            if status:
                break
    print((base / "signoff.log").read_text()[-3000:])
    return status


if __name__ == "__main__":
    sys.exit(main())
