#!/usr/bin/env python3
"""Log slope of the pixel against the size, folding and model bin of NV, NH1 and NH2."""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa import settle  # noqa: E402
from rowsa.benches import BENCHES, SIZED_CORNER, render_bench  # noqa: E402
from rowsa.constants import CHARGE, TEMP_C, UT, kelvin  # noqa: E402
from rowsa.design import Device, RowsaError, load_pixel  # noqa: E402
from rowsa.fit import fit_corner, fit_text, load_fit  # noqa: E402
from rowsa.ladder import RATIOS, ladder_cases, transistor_ladder  # noqa: E402
from rowsa.layout.pixel import RULES, Pixel, geometry  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.pixel import size_pixel  # noqa: E402
from rowsa.spice import library, run  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
RUNS = ROOT / "build" / "runs" / "log_slope_geometry"
CORNERS = ("tt", "ss", "ff")
MATCHED = ("nv", "nh1", "nh2")
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
CURRENTS = ("1p", "10p", "100p", "1n", "10n")
DECADES = ("slope_1p_10p_mv", "slope_10p_100p_mv", "slope_100p_1n_mv", "slope_1n_10n_mv")
SETTLE_PARAMETERS = {"cload": "1p", "icol": "2u"}

# the rows a size of NV can move, and the figures that stand for them here
ROWS = {
    "log_slope_min": "slope_min_mv",
    "log_slope_max": "slope_max_mv",
    "pitch_x": "width_um",
    "pitch_y": "height_um",
    "lambda_ratio_1": "lambda_r1",
    "lambda_ratio_0p1": "lambda_r0p1",
    "settle": "settle_ns",
    "column_out_low": "out_low_v",
    "column_out_high": "out_high_v",
}

# fold as the layout writer does, with fingers of at most RULES["row_a_finger"]
DRAWN = "drawn"


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    w: float
    l: float
    finger: object = None
    about: str = ""

    @property
    def size(self):
        return self.w, self.l


VARIANTS = [
    Variant("committed", 2.0, 4.0, about="committed design"),
    Variant("longest", 2.0, 4.45, about="longest L in the 20 um cell"),
    Variant("largest", 4.0, 2.45, about="largest gate in the 20 um cell, as one instance"),
    Variant("largest-drawn", 4.0, 2.45, DRAWN, about="largest gate, two 2 um fingers as drawn"),
    Variant("wide-1p2", 6.0, 1.2, about="widest at L 1.2 um, as one instance"),
    Variant("wide-1p2-drawn", 6.0, 1.2, DRAWN, about="widest at L 1.2 um, as drawn"),
    Variant("wide-0p8", 8.0, 0.8, about="widest at L 0.8 um, as one instance"),
    Variant("wide-0p8-drawn", 8.0, 0.8, DRAWN, about="widest at L 0.8 um, as drawn"),
    Variant("widest", 12.0, 0.5, about="largest W/L in the 20 um cell, as one instance"),
    Variant("widest-drawn", 12.0, 0.5, DRAWN, about="largest W/L, as drawn"),
    Variant("narrow-0p6", 0.6, 4.45, about="0.42 to 0.75 um width bin"),
    Variant("narrow-0p95", 0.95, 4.45, about="0.75 to 1 um width bin"),
    Variant("short-1p9", 1.9, 2.45, about="1.9/2.45 um as one instance"),
    Variant("short-1p9-fingers", 1.9, 2.45, 0.95, about="1.9/2.45 um as two 0.95 um fingers"),
    Variant("plan", 10.0, 20.0, about="the plan's 10/20 um, as one instance"),
    Variant("plan-drawn", 10.0, 20.0, DRAWN, about="the plan's 10/20 um, as drawn"),
    Variant("design-limit", 100.0, 20.0, about="largest the design file allows, as one instance"),
]


class StudyError(RowsaError):
    pass


# the kit's model bins

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\{{?\s*({NUMBER})\s*(?:[-+]\s*sw_\w+\s*)?\}}?$")
BOUNDS = ("lmin", "lmax", "wmin", "wmax")
SUBTHRESHOLD = ("nfactor", "voff", "voffl", "minv", "cit", "cdsc", "cdscb", "cdscd", "vth0", "k1", "k2", "k3b",
                "lpeb", "ndep", "toxe", "epsrox", "lint", "wint", "phin", "w0", "binunit", "tnom")
BINNED = ("nfactor", "voff", "vth0", "k2")


def model_file(kit="sky130A"):
    return library(kit).parent / "continuous" / "models_fet.spice"


def model_bins(path, model=MODEL):
    """Bins of the model's subcircuit, each with its bounds and subthreshold parameters as numbers.

    Process shifts written as {value+sw_name} are read at their typical value, where every sw_ term is 0.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read the kit's models ({error})") from None
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not block:
        raise StudyError(f"{path}: no .subckt {model}")

    cards = re.sub(r"\n\+", " ", block.group(0))
    bins = {}
    for name, body in re.findall(r"^\.model\s+(\S+)\s+nmos\b(.*)$", cards, re.M | re.I):
        pairs = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body))
        values = {}
        wanted = BOUNDS + SUBTHRESHOLD + tuple(f"{prefix}{key}" for key in BINNED for prefix in "lwp")
        for key in wanted:
            if key not in pairs:
                if key in BOUNDS or key in SUBTHRESHOLD:
                    raise StudyError(f"{path}: {name} has no {key}")
                continue
            match = VALUE.match(pairs[key])
            if not match:
                raise StudyError(f"{path}: {name}: cannot read {key} = {pairs[key]}")
            values[key] = float(match.group(1))
        if values["binunit"] == 1:
            raise StudyError(f"{path}: {name} bins in microns, which this study does not read")
        bins[name.lower()] = values
    if not bins:
        raise StudyError(f"{path}: {model} holds no .model card")
    return bins


def effective(bin_values, w_um, l_um):
    """Leff, Weff and the binned parameters at one finger's drawn size, at tt."""
    leff = l_um * 1e-6 - 2 * bin_values["lint"]
    weff = w_um * 1e-6 - 2 * bin_values["wint"]
    if leff <= 0 or weff <= 0:
        raise StudyError(f"{w_um}/{l_um} um leaves no channel in this bin")
    found = {"leff": leff, "weff": weff}
    for key in BINNED:
        found[key] = (bin_values[key] + bin_values.get(f"l{key}", 0.0) / leff + bin_values.get(f"w{key}", 0.0) / weff
                      + bin_values.get(f"p{key}", 0.0) / (leff * weff))
    found["voff_eff"] = found["voff"] + bin_values["voffl"] / leff
    return found


# BSIM4.5 subthreshold arithmetic

EPS0 = 8.85418e-12
EPS_SI = 1.03594e-10
KBOQ = 8.617087e-5


def surface_potential(bin_values):
    tnom = kelvin(bin_values["tnom"])
    vtm0 = KBOQ * tnom
    gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) * math.sqrt(tnom / 300.15) * math.exp(21.5565981 - gap / (2 * vtm0))
    return vtm0 * math.log(bin_values["ndep"] / intrinsic) + bin_values["phin"] + 0.4


def subthreshold(bin_values, size, vbs, vgst):
    """The model's own n, the local slope of ln(Vgsteff) against Vgst / (n UT), the Vgst where the two terms of
    Vgsteff's denominator are equal, and dVth/dVsb, at one operating point."""
    if any(bin_values[key] for key in ("cdsc", "cdscb", "cdscd")):
        raise StudyError("this arithmetic leaves out CDSC, CDSCB and CDSCD, which this bin sets")
    phi = surface_potential(bin_values)
    coxe = bin_values["epsrox"] * EPS0 / bin_values["toxe"]
    xdep0 = math.sqrt(2 * EPS_SI * phi / (CHARGE * bin_values["ndep"] * 1e6))
    cdep0 = EPS_SI / xdep0
    xdep = xdep0 * math.sqrt((phi - vbs) / phi)
    n = 1 + (size["nfactor"] * EPS_SI / xdep + bin_values["cit"]) / coxe

    share = 0.5 + math.atan(bin_values["minv"]) / math.pi
    weight = n * coxe / cdep0
    crossing = (size["voff_eff"] - n * UT * math.log(share / weight)) / (1 - share)

    x = vgst / (n * UT)
    upper = share * math.exp(share * x) / ((1 + math.exp(share * x)) * math.log1p(math.exp(share * x)))
    tail = weight * math.exp((size["voff_eff"] - (1 - share) * vgst) / (n * UT))
    local = upper + (1 - share) * tail / (share + tail)

    body = (bin_values["k1"] * math.sqrt(1 + bin_values["lpeb"] / size["leff"]) / (2 * math.sqrt(phi - vbs))
            + size["k2"] - bin_values["k3b"] * bin_values["toxe"] * phi / (size["weff"] + bin_values["w0"]))
    return {"n": n, "local": local, "n_local": n / local, "crossing_v": crossing, "gamma": body, "phi": phi,
            "xdep": xdep, "coxe": coxe}


def nfactor_for(bin_values, size, vbs, slope_mv, band):
    """NFACTOR that puts the deep band (band 1) or the doubled band (band 2) of the slope at slope_mv."""
    model = subthreshold(bin_values, size, vbs, -1.0)
    n = slope_mv * 1e-3 / (band * math.log(10) * UT) * (1 + model["gamma"])
    return ((n - 1) * model["coxe"] - bin_values["cit"]) * model["xdep"] / EPS_SI


def nfactor_span(bins):
    """Least and greatest NFACTOR of any bin at the corners and middle of its own range, widths 0.42 to 100 um."""
    found = []
    for name, values in bins.items():
        lengths = (values["lmin"], values["lmax"], (values["lmin"] + values["lmax"]) / 2)
        low, high = max(values["wmin"], 0.42e-6), min(values["wmax"], 100e-6)
        for length in lengths:
            for width in (low, high, (low + high) / 2):
                found.append((effective(values, width * 1e6, length * 1e6)["nfactor"], name, width * 1e6,
                              length * 1e6))
    return min(found), max(found)


# decks

def design_for(base, variant):
    devices = dict(base.devices)
    for name in MATCHED:
        devices[name] = Device(name, variant.w, variant.l)
    return dataclasses.replace(base, devices=devices)


def fingers(design, variant):
    """Finger widths of a matched device: one instance, the writer's folding, or fingers of at most variant.finger."""
    if variant.finger is None:
        return [variant.w]
    limit = RULES["row_a_finger"] if variant.finger == DRAWN else float(variant.finger)
    widths, _ = Pixel(design, rules=dict(RULES, row_a_finger=limit)).fingers("nv", limit)
    return widths


def cell_size(design, variant):
    if variant.finger is None or variant.finger == DRAWN:
        shape = geometry(design)
        return shape.width_um, shape.height_um
    canvas = Pixel(design, rules=dict(RULES, row_a_finger=float(variant.finger))).draw()
    return canvas.width, canvas.height


def grid(start, stop, step=0.05):
    return [round(start + index * step, 3) for index in range(int(round((stop - start) / step)) + 1)]


def cell_scan(base, lengths, widths):
    """Widest matched devices at each length that keep the drawn cell inside the pitch.

    Every width is tried, because a few widths fold worse than wider ones and grow the cell.
    """
    pitch = RULES["pitch"]
    found = {}
    for length in lengths:
        fitting = []
        for width in widths:
            shape = geometry(design_for(base, Variant("", width, length)))
            if shape.width_um <= pitch + 1e-9 and shape.height_um <= pitch + 1e-9:
                fitting.append(width)
        found[length] = max(fitting) if fitting else None
    return found


def scan_table(found):
    lines = ["| L (um) | widest W (um) | gate (um2) | W/L |", "|---|---|---|---|"]
    for length, width in found.items():
        if width is None:
            lines.append(f"| {length:g} | none | | |")
        else:
            lines.append(f"| {length:g} | {width:g} | {width * length:.2f} | {width / length:.2f} |")
    sizes = [(width * length, width, length) for length, width in found.items() if width is not None]
    if sizes:
        _, width, length = max(sizes)
        lines += ["", f"largest gate: {width:g}/{length:g} um"]
    return "\n".join(lines) + "\n"


def folded_netlist(netlist, widths):
    """The pixel netlist with NV, NH1 and NH2 each repeated as one instance a finger, as extraction gives them."""
    if len(widths) == 1:
        return netlist
    lines = netlist.splitlines()
    for name in MATCHED:
        card = re.compile(rf"^X{name.upper()}\s+(.*?)\s+w=(\S+)\s+l=(\S+)\s*$")
        found = [index for index, line in enumerate(lines) if card.match(line)]
        if len(found) != 1:
            raise StudyError(f"the pixel netlist holds {len(found)} X{name.upper()} cards, not one")
        nets, _, length = card.match(lines[found[0]]).groups()
        lines[found[0]:found[0] + 1] = [f"X{name.upper()}_{index} {nets} w={width:.6g} l={length}"
                                        for index, width in enumerate(widths, 1)]
    return "\n".join(lines) + "\n"


def header(design, corner, netlist, parameters=None):
    values = " ".join(f"{key}={value}" for key, value in (parameters or {}).items())
    return "\n".join([
        f'.lib "{library(design.kit)}" {corner}',
        f".temp {TEMP_C:g}",
        f".param vdd={design.avdd:g} {values}".rstrip(),
        f'.include "{netlist}"',
    ])


def with_header(bench, head):
    title, rest = bench.split("\n", 1)
    return f"{title}\n{head}\n{rest}"


# ngspice's show cuts the instance:model column at 21 characters, so the pixel is x here, not xdut
def device_path(widths, name):
    suffix = "_1" if len(widths) > 1 else ""
    return f"m.x.x{name}{suffix}.m{MODEL}"


OP_QUANTITIES = ("id", "gm", "gmbs", "gds", "vth", "vgs", "vbs", "vds")


def operating_deck(design, widths, generator):
    nv = device_path(widths, "nv")
    lines = [
        f"* NV's operating point in the lone pixel of the log slope bench (generated by {generator})",
        ".options gmin=1e-15",
        "Vavdd avdd 0 {vdd}",
        f"Vgv vgv 0 {design.vgv:g}",
        f"Vgh vgh 0 {design.vgh_r1:g}",
        "Vsel sel 0 0",
        "x node node node sel out vgv vgh 0 avdd 0 base pixel",
        "Iph node 0 0",
        ".control",
    ]
    for current in CURRENTS:
        lines += [f"alter iph dc = {current}", "op"]
        for quantity in OP_QUANTITIES:
            name = f"{quantity}_{current}"
            lines += [f"let {name} = @{nv}[{quantity}]", f"echo {name} = $&{name}"]
        lines += [f"let node_{current} = v(node)", f"echo node_{current} = $&node_{current}"]
    lines += [f"show {device_path(widths, name)} : model" for name in MATCHED]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_bins(log, bins, width, length):
    """Bins that ngspice gave the matched devices, each checked against its bounds."""
    found = re.findall(r"^\s*model\s+\S+?:(\S+)\s*$", log, re.M)
    if len(found) != len(MATCHED):
        raise StudyError(f"ngspice named {len(found)} model bins for the matched devices, not {len(MATCHED)}")
    for name in found:
        if name not in bins:
            raise StudyError(f"ngspice named {name}, which is not a bin of {MODEL}")
        bounds = bins[name]
        inside = (bounds["lmin"] - 1e-12 <= length * 1e-6 <= bounds["lmax"] + 1e-12
                  and bounds["wmin"] - 1e-12 <= width * 1e-6 <= bounds["wmax"] + 1e-12)
        if not inside:
            raise StudyError(f"ngspice named {name} for a {width:g}/{length:g} um finger, outside its bounds")
    return found


# runs

def slope_run(design, variant, widths, corner, runs):
    folder = runs / variant.name / f"logslope-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pixel.spice"
    netlist.write_text(folded_netlist(pixel_netlist(design), widths))
    deck = with_header(render_bench("logslope", design), header(design, corner, netlist.resolve()))
    return run(folder.name, deck, BENCHES["logslope"], runs=folder.parent)


def settle_run(design, variant, widths, corner, runs):
    folder = runs / variant.name / f"settle-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pixel.spice"
    netlist.write_text(folded_netlist(pixel_netlist(design), widths))
    deck = with_header(render_bench("settle", design), header(design, corner, netlist.resolve(), SETTLE_PARAMETERS))
    run(folder.name, deck, ("beta_1p", "beta_10n"), runs=folder.parent)
    try:
        found, _ = settle.figures(folder)
    except settle.SettleError as error:
        raise StudyError(str(error)) from None
    return {key: found[key] for key in ("settle_ns", "out_low_v", "out_high_v")}


def operating_run(design, variant, widths, bins, runs):
    folder = runs / variant.name / "op-tt"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pixel.spice"
    netlist.write_text(folded_netlist(pixel_netlist(design), widths))
    body = operating_deck(design, widths, "studies/log_slope/geometry.py")
    figures = [f"{quantity}_{current}" for current in CURRENTS for quantity in OP_QUANTITIES]
    values = run(folder.name, with_header(body, header(design, "tt", netlist.resolve())), figures, runs=folder.parent)
    try:
        named = read_bins((folder / "stdout.log").read_text(), bins, widths[0], variant.l)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None
    if len(set(named)) != 1:
        raise StudyError(f"{folder}: NV, NH1 and NH2 landed in different bins ({', '.join(named)})")
    return values, named[0]


def sized_design(design, size, runs):
    """The design with VGH stored from its own fit, as rowsa fit and rowsa size pixel --write give it, or the tool's
    message where it refuses."""
    folder = runs / f"fit-{size[0]:g}x{size[1]:g}"
    try:
        corners = {corner: fit_corner(design, corner, runs=folder) for corner in CORNERS}
        path = folder / "fit.toml"
        path.write_text(fit_text(design, corners, "rowsa fit --corners " + " ".join(CORNERS)))
        fit = load_fit(path, design)
        _, _, stored = size_pixel(design, fit, 1.0, RULES["pitch"])
    except RowsaError as error:
        return str(error)
    return dataclasses.replace(design, vgh_r1=stored["vgh_r1"], vgh_r0p1=stored["vgh_r0p1"]), fit


def ladder_run(design, fit, variant, widths, corner, runs):
    folder = runs / variant.name / f"ladder-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pixel.spice"
    netlist.write_text(folded_netlist(pixel_netlist(design), widths))
    cases = ladder_cases(design, fit, list(RATIOS.values()), SIZED_CORNER)
    found = transistor_ladder(design, cases, corner, 16, netlist=netlist, runs=folder)
    return {f"lambda_{name}": value for name, value in found.items()}


# summary

def limits(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the limits ({error})") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for name in ROWS:
        if name not in rows:
            raise StudyError(f"{path}: no row {name}")
        found[name] = (rows[name].get("min"), rows[name].get("max"))
        if found[name] == (None, None):
            raise StudyError(f"{path}: row {name} has neither min nor max")
    return found


def worst(results, corners=CORNERS):
    """Least and greatest of each figure over the corners.

    A missing corner spoils the whole variant. A figure missing at one corner is left out, so it reads as not run.
    """
    if set(results) != set(corners) or any(values is None for values in results.values()):
        return None
    figures = set.intersection(*(set(values) for values in results.values()))
    return {key: (min(values[key] for values in results.values()), max(values[key] for values in results.values()))
            for key in figures}


def misses(spread, bounds):
    """Rows missed by the spread of figures over the corners, each with the figure that misses or "not run"."""
    found = {}
    for row, figure in ROWS.items():
        low, high = bounds[row]
        if figure not in spread:
            found[row] = "not run"
            continue
        least, greatest = spread[figure]
        if low is not None and least < low:
            found[row] = least
        elif high is not None and greatest > high:
            found[row] = greatest
    return found


def best(spreads):
    """Variant whose greatest decade at its worst corner is least, among those whose log slope ran at every corner."""
    ranked = [(spread["slope_max_mv"][1], name) for name, spread in spreads.items()
              if spread is not None and "slope_max_mv" in spread]
    if not ranked:
        return None
    return min(ranked)[1]


# tables

def bin_table(bins):
    keys = [key for key in SUBTHRESHOLD if key not in ("lint", "wint", "binunit", "tnom", "epsrox", "phin", "w0")]
    shared = {key: {values[key] for values in bins.values()} for key in keys}
    same = ", ".join(f"{key} = {min(values):g}" for key, values in shared.items() if len(values) == 1)
    differing = ", ".join(key for key, values in shared.items() if len(values) > 1)
    terms = ", ".join(sorted({f"{prefix}{key}" for values in bins.values() for key in BINNED for prefix in "lwp"
                              if f"{prefix}{key}" in values}))
    lines = [f"{MODEL}: {len(bins)} bins", "",
             "| bin | L (um) | W (um) | nfactor | vth0 | k2 |", "|---|---|---|---|---|---|"]
    for name, values in bins.items():
        lines.append(f"| {name} | {values['lmin'] * 1e6:g} to {values['lmax'] * 1e6:g} | "
                     f"{values['wmin'] * 1e6:g} to {values['wmax'] * 1e6:g} | {values['nfactor']:.4g} | "
                     f"{values['vth0']:.4g} | {values['k2']:.4g} |")
    lines += ["", f"the same in every bin: {same}", f"different from bin to bin: {differing or 'none'}",
              f"size terms (value + l/Leff + w/Weff + p/(Leff Weff), in m): {terms or 'none'}"]
    return "\n".join(lines) + "\n"


def slope_table(results):
    lines = ["| variant | corner | 1-10 pA | 10-100 pA | 100 pA-1 nA | 1-10 nA | least | greatest | dark (pA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, corners in results.items():
        for corner, values in corners.items():
            if values is None or "slope_max_mv" not in values:
                lines.append(f"| {name} | {corner} | failed | | | | | | |")
                continue
            cells = " | ".join(f"{values[key]:.2f}" for key in DECADES)
            lines.append(f"| {name} | {corner} | {cells} | {values['slope_min_mv']:.2f} | {values['slope_max_mv']:.2f} "
                         f"| {values['dark_pa']:.3f} |")
    return "\n".join(lines) + "\n"


def analysis_table(analyses):
    lines = ["| variant | bin | I | Vgs - Vth (V) | crossing (V) | n model | n from gm/Id | n model / local | "
             "gamma' gmbs/gm | gamma' model | gds/gm | predicted slope (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (bin_name, rows) in analyses.items():
        for current, row in rows.items():
            lines.append(f"| {name} | {bin_name} | {current} | {row['vgst']:.3f} | {row['crossing_v']:.3f} | "
                         f"{row['n']:.3f} | {row['n_op']:.3f} | {row['n_local']:.3f} | {row['gamma_op']:.3f} | "
                         f"{row['gamma']:.3f} | {row['eta_op']:.4f} | {row['predicted_mv']:.1f} |")
    return "\n".join(lines) + "\n"


def size_table(sizes):
    lines = ["| variant | tried as | bin | Leff (um) | Weff (um) | nfactor | k2 | vth0 | Voff + VOFFL/Leff (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (about, bin_name, size) in sizes.items():
        lines.append(f"| {name} | {about} | {bin_name} | {size['leff'] * 1e6:.3f} | {size['weff'] * 1e6:.3f} | "
                     f"{size['nfactor']:.4f} | {size['k2']:.4f} | {size['vth0']:.4f} | {size['voff_eff']:.4f} |")
    return "\n".join(lines) + "\n"


def summary_table(variants, shapes, spreads, bounds):
    def least(spread, key, form):
        return form.format(spread[key][0]) if spread and key in spread else "not run"

    def greatest(spread, key, form):
        return form.format(spread[key][1]) if spread and key in spread else "not run"

    lines = ["| variant | W/L (um) | fingers (um) | cell (um) | decades (mV) | lambda r1 | lambda r0p1 | "
             "column out (V) | settle (ns) | rows missed |", "|---|---|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        spread = spreads[variant.name]
        width, height, widths = shapes[variant.name]
        missed = misses(spread, bounds) if spread is not None else {"every row": "a corner failed"}
        text = ", ".join(f"{row} ({value if isinstance(value, str) else f'{value:.4g}'})"
                         for row, value in missed.items())
        lines.append(
            f"| {variant.name} | {variant.w:g}/{variant.l:g} | {len(widths)} x {widths[0]:g} | {width:g} x {height:g} "
            f"| {least(spread, 'slope_min_mv', '{:.2f}')} to {greatest(spread, 'slope_max_mv', '{:.2f}')} "
            f"| {least(spread, 'lambda_r1', '{:.3f}')} to {greatest(spread, 'lambda_r1', '{:.3f}')} "
            f"| {least(spread, 'lambda_r0p1', '{:.3f}')} to {greatest(spread, 'lambda_r0p1', '{:.3f}')} "
            f"| {least(spread, 'out_low_v', '{:.3f}')} to {greatest(spread, 'out_high_v', '{:.3f}')} "
            f"| {greatest(spread, 'settle_ns', '{:.0f}')} | {text or 'none'} |")
    return "\n".join(lines) + "\n"


# the study

def analyse(variant, values, bin_name, bins, widths):
    size = effective(bins[bin_name], widths[0], variant.l)
    rows = {}
    for current in CURRENTS:
        get = {quantity: values[f"{quantity}_{current}"] for quantity in OP_QUANTITIES}
        vgst = get["vgs"] - get["vth"]
        model = subthreshold(bins[bin_name], size, get["vbs"], vgst)
        n_op = get["id"] / (UT * get["gm"])
        gamma_op = get["gmbs"] / get["gm"]
        eta_op = get["gds"] / get["gm"]
        predicted = math.log(10) * UT * n_op / (1 + gamma_op + eta_op) * 1e3
        rows[current] = {**model, "vgst": vgst, "n_op": n_op, "gamma_op": gamma_op, "eta_op": eta_op,
                         "predicted_mv": predicted}
    return size, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--variants", nargs="+", help="names from the study's list (default all)")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs")
    parser.add_argument("--cells", action="store_true",
                        help="print the widest matched devices that fit the cell at each length, and nothing else")
    args = parser.parse_args()

    if args.cells:
        print(scan_table(cell_scan(load_pixel(DESIGN), grid(0.5, 5.0), grid(0.45, 12.5))), end="")
        return

    known = {variant.name: variant for variant in VARIANTS}
    unknown = [name for name in args.variants or () if name not in known]
    if unknown:
        raise SystemExit(f"unknown variant {', '.join(unknown)} (known: {', '.join(known)})")
    variants = [known[name] for name in args.variants] if args.variants else VARIANTS
    runs = Path(args.runs)
    base = load_pixel(DESIGN)
    bounds = limits()
    bins = model_bins(model_file(base.kit))
    print(bin_table(bins))

    designs = {variant.name: design_for(base, variant) for variant in variants}
    shapes = {}
    for variant in variants:
        design = designs[variant.name]
        shapes[variant.name] = (*cell_size(design, variant), fingers(design, variant))

    # the tool's sizing, once per size that fits the pitch
    pitch = RULES["pitch"]
    fitting = sorted({variant.size for variant in variants
                      if max(shapes[variant.name][:2]) <= pitch + 1e-9})
    with ThreadPoolExecutor(args.jobs) as pool:
        sized = dict(zip(fitting, pool.map(lambda size: sized_design(design_for(base, Variant("", *size)), size, runs),
                                           fitting)))

    def one(job):
        variant, corner = job
        design = designs[variant.name]
        widths = shapes[variant.name][2]
        steps = [("log slope", lambda: slope_run(design, variant, widths, corner, runs)),
                 ("settle", lambda: settle_run(design, variant, widths, corner, runs))]
        if not isinstance(sized.get(variant.size, ""), str):
            resized, fit = sized[variant.size]
            steps.append(("ladder", lambda: ladder_run(resized, fit, variant, widths, corner, runs)))
        found = {"width_um": shapes[variant.name][0], "height_um": shapes[variant.name][1]}
        errors = []
        for label, step in steps:
            try:
                found.update(step())
            except RowsaError as error:
                errors.append(f"{variant.name} {corner} {label}: {error}")
        return found, errors

    def operating_point(variant):
        try:
            return operating_run(designs[variant.name], variant, shapes[variant.name][2], bins, runs), None
        except RowsaError as error:
            return None, f"{variant.name} tt operating point: {error}"

    jobs = [(variant, corner) for variant in variants for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(one, jobs))
        operating = list(pool.map(operating_point, variants))

    results = {variant.name: {} for variant in variants}
    failures = []
    for (variant, corner), (found, errors) in zip(jobs, done):
        results[variant.name][corner] = found
        failures += errors
    spreads = {name: worst(corners) for name, corners in results.items()}

    analyses, sizes = {}, {}
    for variant, (found, error) in zip(variants, operating):
        if found is None:
            failures.append(error)
            continue
        values, bin_name = found
        size, rows = analyse(variant, values, bin_name, bins, shapes[variant.name][2])
        analyses[variant.name] = (bin_name, rows)
        sizes[variant.name] = (variant.about, bin_name, size)

    print(slope_table(results))
    print(size_table(sizes))
    print(analysis_table(analyses))

    low, high = nfactor_span(bins)
    print(f"NFACTOR over every bin's range: {low[0]:.3f} ({low[1]} at {low[2]:g}/{low[3]:g} um) to "
          f"{high[0]:.3f} ({high[1]} at {high[2]:g}/{high[3]:g} um)")
    if "committed" in analyses:
        _, bin_name, size = sizes["committed"]
        vbs = operating[variants.index(known["committed"])][0][0]["vbs_1n"]
        for label, slope, band in (("the deep band at 50", 50.0, 1), ("the doubled band at 70", 70.0, 2)):
            needed = nfactor_for(bins[bin_name], size, vbs, slope, band)
            print(f"NFACTOR that puts {label} mV per decade ({bin_name}, committed size, Vbs {vbs:.3f} V): "
                  f"{needed:.3f}")
    print()
    for variant in variants:
        if isinstance(sized.get(variant.size), str):
            print(f"{variant.name}: the tool refused the sizing: {sized[variant.size]}")
        elif variant.size in sized:
            resized, fit = sized[variant.size]
            print(f"{variant.name}: kappa {fit.corner(SIZED_CORNER).kappa:.4f} at {SIZED_CORNER}, "
                  f"VGH {resized.vgh_r1:.4f} V at Gh = Gv and {resized.vgh_r0p1:.4f} V at Gh = 0.1 Gv")
    print()
    print(summary_table(variants, shapes, spreads, bounds))
    for failure in failures:
        print(f"failed: {failure}")

    fitting_names = {variant.name: spreads[variant.name] for variant in variants
                     if max(shapes[variant.name][:2]) <= pitch + 1e-9}
    for label, group in (("in the 20 um cell", fitting_names), ("of all variants", spreads)):
        name = best(group)
        if name is None:
            print(f"best {label}: none with every corner run")
            continue
        spread = group[name]
        print(f"best {label}: {name}, greatest decade {spread['slope_max_mv'][1]:.2f} mV at its worst corner, "
              f"rows missed: {', '.join(misses(spread, bounds)) or 'none'}")

    # a failed run leaves its rows unmeasured, which is never a pass
    if failures:
        raise SystemExit(f"runs failed: {len(failures)}")


if __name__ == "__main__":
    main()
