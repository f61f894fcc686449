#!/usr/bin/env python3
"""Log slope of the pixel node against NV's body connection, with the kit's model read at NV's operating point."""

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

from rowsa.benches import BENCHES, render_bench  # noqa: E402
from rowsa.constants import CHARGE, TEMP_C, UT, kelvin, thermal_voltage  # noqa: E402
from rowsa.design import RowsaError, load_pixel, pdk_root  # noqa: E402
from rowsa.fit import BACKGROUND_A, load_fit  # noqa: E402
from rowsa.layout.pixel import RULES, Pixel, geometry  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.render import number  # noqa: E402
from rowsa.settle import SettleError, read_table  # noqa: E402
from rowsa.spice import library, run  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
RUNS = ROOT / "build" / "runs" / "log_slope_topology"

CORNERS = ("tt", "ss", "ff")
CURRENTS = ("1p", "10p", "100p", "1n", "10n")
AMPS = {"1p": 1e-12, "10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}
DECADES = tuple(zip(CURRENTS, CURRENTS[1:]))
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
PROBED = ("id", "gm", "gmbs", "gds", "vth", "vgs", "vds", "vbs", "vgsteff")

# ladder nodes around the impulse, and the neighbour rise below which a ladder counts as uncoupled
LADDER_NODES = (6, 7, 8, 9, 10)
LADDER_RATIOS = ("lambda_r1", "lambda_r0p1")
COUPLING_FLOOR = 1e-4
# the bench prints five digits
SPACE_AGREEMENT = 1e-4

# column bias of the settle rows, A
COLUMN_A = 2e-6

# lone NV source sweep, V
SWEEP_START = 0.2
SWEEP_STOP = 3.2
SWEEP_STEP = 0.002
# decades of channel current tabulated from the sweep, A
SWEEP_CURRENTS = tuple(10.0 ** exponent for exponent in range(-18, -5))

# base photocurrent steps of the detector run: 20 a decade from 0.316 pA to 3.16 nA
LIGHT_STEPS = 101
LIGHT_FIRST_EXPONENT = -13.5
LIGHT_PER_DECADE = 20

# deep n-well rules of the kit's Magic deck, um
DNWELL_TO_NWELL = 4.5      # nwell.7, to an n-well it does not surround
DNWELL_SPACE = 6.3         # dnwell.3
DNWELL_WIDTH = 3.0         # dnwell.2
RING_OUTSIDE = 0.4         # nwell.5a
RING_INSIDE = 1.03         # nwell.5a
NDIFF_TO_NWELL = 0.34      # diff/tap.9
PTAP_TO_NWELL = 0.13       # diff/tap.11

# BSIM4 constants, SI
EPS0 = 8.854187817e-12
EPSSUB = 11.7 * EPS0


class StudyError(Exception):
    """A run or an input that cannot give the study's figures."""


@dataclasses.dataclass(frozen=True)
class Variant:
    name: str
    body: str
    label: str
    rail_v: float | None = None
    pocket: bool = True


VARIANTS = (
    Variant("agnd", "AGND", "body on AGND (committed)", pocket=False),
    Variant("node", "NODE", "body on NODE, isolated p-well"),
    Variant("rail-1.0", "VBN", "body on its own rail at -1.0 V", -1.0),
    Variant("rail+0.5", "VBN", "body on its own rail at 0.5 V", 0.5),
    Variant("rail+1.0", "VBN", "body on its own rail at 1.0 V", 1.0),
    Variant("rail+1.5", "VBN", "body on its own rail at 1.5 V", 1.5),
)


# netlists and decks

def variant_netlist(pixel, variant):
    """The pixel's schematic with NV's body moved."""
    lines = pixel_netlist(pixel).splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["XNV"]]
    if len(found) != 1:
        raise StudyError(f"the pixel netlist holds {len(found)} XNV cards, not one")
    index = found[0]
    words = lines[index].split()
    if len(words) < 6 or words[4] != "AGND" or words[5] != MODEL:
        raise StudyError(f"XNV is not a {MODEL} with its body on AGND: {lines[index]!r}")
    if variant.body == "AGND":
        return "\n".join(lines) + "\n"

    words[4] = variant.body
    lines[index] = " ".join(words)
    if variant.body == "VBN":
        subckt = [position for position, line in enumerate(lines) if line.lower().startswith(".subckt pixel ")]
        if len(subckt) != 1:
            raise StudyError("the pixel netlist holds no single .subckt pixel line")
        lines[subckt[0]] += " VBN"
    return "\n".join(lines) + "\n"


def with_rail(bench, variant):
    """Every pixel instance of a bench gets NV's body rail, and the bench its source."""
    if variant.body != "VBN":
        return bench
    lines = bench.splitlines()
    count = 0
    for index, line in enumerate(lines):
        if re.match(r"^x\S+\s.*\spixel\s*$", line, re.IGNORECASE):
            lines[index] = re.sub(r"\s+pixel\s*$", " vbn pixel", line)
            count += 1
    if not count:
        raise StudyError("the bench has no pixel instance to give the body rail")
    supply = [index for index, line in enumerate(lines) if line.lower().startswith("vavdd")]
    at = supply[0] + 1 if supply else 1
    lines.insert(at, f"Vvbn vbn 0 {variant.rail_v}")
    return "\n".join(lines) + "\n"


def deck(bench, netlist, corner, pixel, variant):
    """The bench with the kit's library for one corner and the variant's cell in front, title first."""
    title, rest = bench.split("\n", 1)
    head = (f'.lib "{library(pixel.kit)}" {corner}\n.param vdd={number(pixel.avdd)} background={number(BACKGROUND_A)}\n'
            f'.temp {TEMP_C:g}\n')
    return with_rail(f"{title}\n{head}{netlist}{rest}", variant)


def ladder_probed(bench):
    """The ladder bench with the rises around the impulse printed, so the study can see the coupling.

    The log is taken of |decay|, which leaves every decay between 0 and 1 as it was and stops an uncoupled
    ladder, whose decay is noise of either sign, from failing the run before its rises are printed.
    """
    lines = []
    replaced = 0
    for line in bench.splitlines():
        if line.strip() == "let space = -1 / ln(decay)":
            line = "let space = -1 / ln(abs(decay) + 1e-300)"
            replaced += 1
        match = re.match(r'^set (lambda_\w+) = "\$&space"$', line.strip())
        if match:
            lines += [f"echo {match.group(1)}_rise{node} = $&rise{node}" for node in LADDER_NODES]
        lines.append(line)
    if replaced != len(LADDER_RATIOS):
        raise StudyError(f"the ladder bench has {replaced} space constants, not {len(LADDER_RATIOS)}")
    return "\n".join(lines) + "\n"


def ladder_figures():
    return list(LADDER_RATIOS) + [f"{ratio}_rise{node}" for ratio in LADDER_RATIOS for node in LADDER_NODES]


def space_constant(figures, ratio):
    """lambda/L from the rises around the impulse as the bench takes it, or None for an uncoupled ladder."""
    rises = {node: figures[f"{ratio}_rise{node}"] for node in LADDER_NODES}
    impulse = rises[8]
    if not impulse > 0:
        raise StudyError(f"{ratio}: the impulse node rose by {impulse} A")
    if min(rises[node] for node in (6, 7, 9, 10)) < COUPLING_FLOOR * impulse:
        return None
    decay = (rises[9] / rises[8] + rises[10] / rises[9] + rises[7] / rises[8] + rises[6] / rises[7]) / 4
    if not 0 < decay < 1:
        raise StudyError(f"{ratio}: mean decay {decay} is outside 0 to 1")
    space = -1 / math.log(decay)
    if abs(space - figures[ratio]) > SPACE_AGREEMENT * space:
        raise StudyError(f"{ratio}: {space:.5f} from the rises, {figures[ratio]} printed by the bench")
    return space


def nv_path(instance="xdut"):
    return f"@m.{instance}.xnv.m{MODEL}"


def probe_bench(pixel):
    parts = [
        "* NV's operating point at each current of the log slope bench (topology study)",
        ".options gmin=1e-15",
        "Vavdd avdd 0 {vdd}",
        f"Vgv vgv 0 {number(pixel.vgv)}",
        f"Vgh vgh 0 {number(pixel.vgh_r1)}",
        "Vsel sel 0 0",
        "xdut node node node sel out vgv vgh 0 avdd 0 base pixel",
        "Iph node 0 0",
        ".control",
    ]
    for current in CURRENTS:
        parts += [f"alter iph dc = {current}", "op", f"echo node_{current} = $&v(node)"]
        for name in PROBED:
            parts += [f"let nv_{name} = {nv_path()}[{name}]", f"echo nv_{name}_{current} = $&nv_{name}"]
    parts += [f"let nv_leff = {nv_path()}[leff]", "echo nv_leff = $&nv_leff",
              f"let nv_weff = {nv_path()}[weff]", "echo nv_weff = $&nv_weff",
              f"showmod m.xdut.xnv.m{MODEL} : voff", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def probe_figures():
    return [f"node_{current}" for current in CURRENTS] + [
        f"nv_{name}_{current}" for current in CURRENTS for name in PROBED] + ["nv_leff", "nv_weff"]


def column_bench(pixel):
    nk = pixel.device("nk")
    return "\n".join([
        "* column output of one selected pixel at 1 pA and 10 nA, operating points (topology study)",
        ".options gmin=1e-15",
        "Vavdd avdd 0 {vdd}",
        f"Vgv vgv 0 {number(pixel.vgv)}",
        f"Vgh vgh 0 {number(pixel.vgh_r1)}",
        "Vsel sel 0 {vdd}",
        f"Ikeep avdd vkeep {number(pixel.keeper_na)}n",
        f"XNKR vkeep vkeep 0 0 {MODEL} w={number(nk.w)} l={number(nk.l)}",
        "xdut node node node sel out vgv vgh vkeep avdd 0 base pixel",
        f"Icol out 0 {number(COLUMN_A)}",
        "Iph node 0 1p",
        ".control",
        "op",
        "echo out_1p_v = $&v(out)",
        "alter iph dc = 10n",
        "op",
        "echo out_10n_v = $&v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def light_bench(pixel):
    parts = [
        "* node voltage against base photocurrent, the detector as drawn (topology study)",
        ".options gmin=1e-15",
        "Vavdd avdd 0 {vdd}",
        f"Vgv vgv 0 {number(pixel.vgv)}",
        f"Vgh vgh 0 {number(pixel.vgh_r1)}",
        "Vsel sel 0 0",
        "xdut node node node sel out vgv vgh 0 avdd 0 base pixel",
        "Ilight base 0 0",
        ".control",
    ]
    for step in range(LIGHT_STEPS):
        base = 10.0 ** (LIGHT_FIRST_EXPONENT + step / LIGHT_PER_DECADE)
        parts += [f"alter ilight dc = {base:.6e}", "op", f"echo light_ib_{step} = {base:.6e}",
                  f"echo light_node_{step} = $&v(node)", f"let nv_id = {nv_path()}[id]",
                  f"echo light_id_{step} = $&nv_id"]
    parts += [".endc", ".end"]
    return "\n".join(parts) + "\n"


def light_figures():
    return [f"light_{kind}_{step}" for step in range(LIGHT_STEPS) for kind in ("ib", "node", "id")]


def sweep_deck(pixel, corner, body):
    nv = pixel.device("nv")
    bulk = "s" if body == "NODE" else "0"
    device = f"@m.xnv.m{MODEL}"
    names = ("id", "gm", "gmbs", "gds", "vth", "vgsteff")
    parts = [
        f"* source sweep of one NV at VGV, body on {'its source' if body == 'NODE' else 'AGND'} (topology study)",
        f'.lib "{library(pixel.kit)}" {corner}',
        f".temp {TEMP_C:g}",
        ".options gmin=1e-15",
        f"Vd d 0 {number(pixel.avdd)}",
        f"Vg g 0 {number(pixel.vgv)}",
        "Vs s 0 2",
        f"XNV d g s {bulk} {MODEL} w={number(nv.w)} l={number(nv.l)}",
        ".save " + " ".join(f"{device}[{name}]" for name in names),
        ".control",
        f"dc vs {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}",
    ]
    parts += [f"let {name} = {device}[{name}]" for name in names]
    parts += ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(names),
              "let points = length(id)", "echo points = $&points", ".endc", ".end"]
    return "\n".join(parts) + "\n"


# readings

def model_bin(log_text):
    """The bin that ngspice chose for NV, from the showmod lines of a run."""
    found = set(re.findall(r"\b(nhv_model\.\d+)\b", log_text))
    if len(found) != 1:
        raise StudyError(f"expected one nhv_model bin in the run's output, found {sorted(found) or 'none'}")
    return found.pop()


CARD_KEYS = ("toxe", "epsrox", "ndep", "phin", "nfactor", "lnfactor", "wnfactor", "pnfactor", "voff", "voffl",
             "minv", "cit", "cdsc", "cdscb", "cdscd", "k1", "k2", "lk2", "wk2", "pk2", "k3b", "eta0", "etab", "dsub",
             "tnom", "binunit", "lmin", "lmax", "wmin", "wmax")
# BSIM4 takes these as 0 when a card leaves them out
OPTIONAL_KEYS = ("lnfactor", "wnfactor", "pnfactor", "lk2", "wk2", "pk2", "phin")


def model_card(text, name):
    """The plain-number parameters of one .model card of the kit."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"^\.model\s+{re.escape(name)}\s", line)]
    if len(start) != 1:
        raise StudyError(f"{name}: {len(start)} .model cards in the library, not one")
    card = {}
    for line in lines[start[0] + 1:]:
        if not line.startswith("+"):
            break
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
            card[key.lower()] = value
    values = {}
    for key in CARD_KEYS:
        if key not in card:
            if key not in OPTIONAL_KEYS:
                raise StudyError(f"{name}: no {key}")
            values[key] = 0.0
            continue
        try:
            values[key] = float(card[key])
        except ValueError:
            raise StudyError(f"{name}: {key} = {card[key]} is not a plain number") from None
    return values


def binned(card, key, leff, weff):
    """A binned parameter at the device's effective size (binunit 2 bins in metres)."""
    if card["binunit"] == 1:
        leff, weff = leff * 1e6, weff * 1e6
    return (card[key] + card.get(f"l{key}", 0.0) / leff + card.get(f"w{key}", 0.0) / weff
            + card.get(f"p{key}", 0.0) / (leff * weff))


def hand_model(card, leff, weff, source_bulk_v, temp_c=TEMP_C):
    """BSIM4's weak-inversion factors of NV at one source-bulk voltage, from the card alone."""
    tnom = kelvin(card["tnom"])
    thermal_nom = thermal_voltage(tnom)
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal_nom))
    phi = thermal_nom * math.log(card["ndep"] / intrinsic) + card["phin"] + 0.4
    oxide = card["epsrox"] * EPS0 / card["toxe"]
    doping = card["ndep"] * 1e6

    def depletion(vsb):
        return EPSSUB / math.sqrt(2 * EPSSUB * (phi + vsb) / (CHARGE * doping))

    nfactor = binned(card, "nfactor", leff, weff)
    k2 = binned(card, "k2", leff, weff)
    voff = card["voff"] + card["voffl"] / leff
    mstar = 0.5 + math.atan(card["minv"]) / math.pi
    thermal = thermal_voltage(kelvin(temp_c))

    slope = 1 + (nfactor * depletion(source_bulk_v) + card["cdsc"] + card["cit"]) / oxide
    body = card["k1"] / (2 * math.sqrt(phi + source_bulk_v)) + k2 + card["k3b"] * card["toxe"] * phi / weff
    ratio = oxide / depletion(0.0)
    # Vgsteff's denominator changes term where m* equals the exponential, this far from Vth
    transition = (voff + slope * thermal * math.log(slope * ratio / mstar)) / (1 - mstar)
    xdep0 = math.sqrt(2 * EPSSUB * phi / (CHARGE * doping))
    characteristic = math.sqrt(EPSSUB / (card["epsrox"] * EPS0) * xdep0 * card["toxe"])
    dibl = 0.5 / (math.cosh(min(card["dsub"] * leff / characteristic, 700.0)) - 1) * card["eta0"]
    return {
        "phi": phi, "oxide": oxide, "nfactor": nfactor, "k2": k2, "voff": voff, "mstar": mstar,
        "cit_term": card["cit"] / oxide, "depletion_term": nfactor * depletion(source_bulk_v) / oxide,
        "n": slope, "body": body, "ratio": ratio, "transition": transition, "dibl": dibl,
    }


def source_slope(current, gm, gmbs, gds, tied, thermal=UT):
    """n_s = I / (dI/dVS UT); a body that rides on the source takes gmbs out of dI/dVS."""
    if current <= 0 or gm <= 0:
        raise StudyError(f"current {current} A and gm {gm} S must be positive")
    return current / ((gm + gds + (0.0 if tied else gmbs)) * thermal)


def factors(figures, suffix, tied):
    """Gate slope factor, body ratio, drain ratio and source slope factor at one operating point."""
    current, gm, gmbs, gds = (figures[f"nv_{name}{suffix}"] for name in ("id", "gm", "gmbs", "gds"))
    if current <= 0 or gm <= 0:
        raise StudyError(f"NV at {suffix}: current {current} A and gm {gm} S must be positive")
    return {
        "n_g": current / (gm * UT),
        "gamma": gmbs / gm,
        "eta": gds / gm,
        "n_s": source_slope(current, gm, gmbs, gds, tied),
    }


def slopes(figures):
    """mV per decade of each decade, from the node voltages."""
    return {f"{low}_{high}": 1000 * (figures[f"node_{low}"] - figures[f"node_{high}"]) for low, high in DECADES}


def greatest(by_corner):
    """(mV, corner, decade) of the greatest decade over the corners."""
    if not by_corner:
        raise StudyError("no corner to take the greatest decade from")
    best = None
    for corner, decades in by_corner.items():
        if not decades:
            raise StudyError(f"{corner}: no decade")
        for decade, value in decades.items():
            if not math.isfinite(value):
                raise StudyError(f"{corner}: {decade}: {value} is not a number")
            if best is None or value > best[0]:
                best = (value, corner, decade)
    return best


def least(by_corner):
    """(mV, corner, decade) of the least decade over the corners."""
    flipped = {corner: {decade: -value for decade, value in decades.items()} for corner, decades in by_corner.items()}
    value, corner, decade = greatest(flipped)
    return -value, corner, decade


def spread(values):
    """Least and greatest of one figure over the corners."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise StudyError(f"cannot take the range of {values}")
    return min(values), max(values)


def sweep_table(columns, gate_v, tied, thermal=UT):
    """Factors of the lone NV at each of SWEEP_CURRENTS that the sweep reaches, interpolated in log current.

    The sweep must reach every current of the log slope bench.
    """
    needed = ("v-sweep", "id", "gm", "gmbs", "gds", "vth")
    missing = [name for name in needed if name not in columns]
    if missing:
        raise StudyError(f"the sweep has no {', '.join(missing)} column")
    source = columns["v-sweep"]
    logs = []
    for voltage, current in zip(source, columns["id"]):
        if current <= 0:
            raise StudyError(f"the sweep's current at {voltage} V is {current} A, not positive")
        logs.append(math.log10(current))
    if any(later >= earlier for earlier, later in zip(logs, logs[1:])):
        raise StudyError("the sweep's current does not fall at every step of the source")

    for current in CURRENTS:
        if not logs[-1] <= math.log10(AMPS[current]) <= logs[0]:
            raise StudyError(f"the sweep does not reach {current}A ({10 ** logs[-1]:g} to {10 ** logs[0]:g} A)")

    rows = []
    for target in SWEEP_CURRENTS:
        level = math.log10(target)
        if not logs[-1] <= level <= logs[0]:
            continue
        step = next(index for index in range(len(logs) - 1) if logs[index] >= level >= logs[index + 1])
        part = (logs[step] - level) / (logs[step] - logs[step + 1])

        def at(name):
            return columns[name][step] + part * (columns[name][step + 1] - columns[name][step])

        gm, gmbs, gds = at("gm"), at("gmbs"), at("gds")
        vgs_minus_vth = gate_v - at("v-sweep") - at("vth")
        local = (source[step + 1] - source[step]) / (logs[step] - logs[step + 1])
        rows.append({
            "current": target, "source_v": at("v-sweep"), "vgst": vgs_minus_vth,
            "n_g": target / (gm * thermal), "gamma": gmbs / gm, "eta": gds / gm,
            "n_s": source_slope(target, gm, gmbs, gds, tied, thermal), "local_mv": 1000 * local,
        })
    return rows


def transition(columns, gate_v, tied, level, thermal=UT):
    """VGS - Vth and current where n_s first reaches level, coming up from the deep end of the sweep."""
    needed = ("v-sweep", "id", "gm", "gmbs", "gds", "vth")
    missing = [name for name in needed if name not in columns]
    if missing:
        raise StudyError(f"the sweep has no {', '.join(missing)} column")
    points = []
    for index in range(len(columns["v-sweep"])):
        current, gm, gmbs, gds = (columns[name][index] for name in ("id", "gm", "gmbs", "gds"))
        # far below the tabulated currents the drain is no longer saturated and the model's floor shows
        if not SWEEP_CURRENTS[0] <= current <= SWEEP_CURRENTS[-1]:
            continue
        vgst = gate_v - columns["v-sweep"][index] - columns["vth"][index]
        points.append((vgst, math.log10(current), source_slope(current, gm, gmbs, gds, tied, thermal)))
    points.sort()
    if not points or points[0][2] >= level:
        raise StudyError(f"the sweep starts at n_s {points[0][2] if points else 'nothing'}, not below {level:.4f}")
    for low, high in zip(points, points[1:]):
        if low[2] < level <= high[2]:
            part = (level - low[2]) / (high[2] - low[2])
            return low[0] + part * (high[0] - low[0]), 10 ** (low[1] + part * (high[1] - low[1]))
    raise StudyError(f"n_s never reaches {level:.4f} in the sweep")


def light_table(figures):
    """Node voltage and base photocurrent at each emitter current of the decades, from the base sweep."""
    points = []
    for step in range(LIGHT_STEPS):
        base, node, emitter = (figures[f"light_{kind}_{step}"] for kind in ("ib", "node", "id"))
        if base <= 0 or emitter <= 0:
            raise StudyError(f"step {step}: base {base} A and NV current {emitter} A must be positive")
        points.append((math.log10(emitter), math.log10(base), node))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise StudyError("NV's current does not rise at every step of the light")
    rows = {}
    for current in CURRENTS:
        level = math.log10(AMPS[current])
        if not points[0][0] <= level <= points[-1][0]:
            raise StudyError(f"the light does not reach {current}A of NV current "
                             f"({10 ** points[0][0]:g} to {10 ** points[-1][0]:g} A)")
        step = next(index for index in range(len(points) - 1) if points[index][0] <= level <= points[index + 1][0])
        low, high = points[step], points[step + 1]
        part = (level - low[0]) / (high[0] - low[0])
        rows[current] = {"base_a": 10 ** (low[1] + part * (high[1] - low[1])),
                         "node_v": low[2] + part * (high[2] - low[2])}
    return rows


def pocket_estimate(design):
    """Where NV's isolated p-well would land in the drawn cell, and what it does to the cell's height."""
    drawing = Pixel(design)
    canvas = drawing.draw()
    gates = [box for kind, net, box in drawing.nets if kind == "poly" and net == "gate:nv"]
    if len(gates) != 1:
        raise StudyError(f"the drawing has {len(gates)} NV gates, not one")
    gate = gates[0]
    diffusions = [box for layer, box in canvas.shapes if layer == "mvndiff"]
    nv = [box for box in diffusions if box.x1 <= gate.x1 and gate.x2 <= box.x2 and box.y1 >= gate.y1]
    if len(nv) != 1:
        raise StudyError(f"{len(nv)} diffusions under NV's gate, not one")
    nv = nv[0]
    wells = [box for layer, box in canvas.shapes if layer == "nwell"]
    if len(wells) != 1:
        raise StudyError(f"the drawing has {len(wells)} n-wells, not one")
    base = wells[0]
    left = [box for box in diffusions if box is not nv and box.y2 > nv.y1 and box.x2 <= nv.x1]
    below = [box for box in diffusions if box.y2 <= nv.y1]

    tap = RULES["tap_contacted"]
    # p-well inside the ring: NV with a body tap butted on its source side
    pwell = (nv.x1 - tap - PTAP_TO_NWELL, nv.y1 - NDIFF_TO_NWELL, nv.x2 + NDIFF_TO_NWELL, nv.y2 + NDIFF_TO_NWELL)
    ring_reach = RING_INSIDE + RING_OUTSIDE
    shift = max(0.0, (max(box.x2 for box in left) + NDIFF_TO_NWELL) - (pwell[0] - ring_reach)) if left else 0.0
    deep = (pwell[0] - RING_INSIDE + shift, pwell[1] - RING_INSIDE, pwell[2] + RING_INSIDE + shift,
            pwell[3] + RING_INSIDE)
    ring = (deep[0] - RING_OUTSIDE, deep[1] - RING_OUTSIDE, deep[2] + RING_OUTSIDE, deep[3] + RING_OUTSIDE)
    growth = max(0.0, deep[3] + DNWELL_TO_NWELL - base.y1)

    drawn = geometry(design)
    top = base.y2 + RULES["hvi_space"] - RULES["hvi_grow"] + RULES["edge_to_mv"] - RULES["top_trim"]
    height = max(drawn.height_um, top + growth)
    width = drawn.width_um
    below_clear = ring[1] - max(box.y2 for box in below) if below else math.inf
    # the pocket repeats at the pitch, so its ring faces the east neighbour's first row A diffusion
    row_a = [box for box in diffusions if box.y2 > nv.y1]
    east_clear = width + min(box.x1 for box in row_a) - ring[2]
    neighbour_space = width - (deep[2] - deep[0])
    return {
        "pwell_um2": (pwell[2] - pwell[0]) * (pwell[3] - pwell[1]),
        "pwell_perimeter_um": 2 * ((pwell[2] - pwell[0]) + (pwell[3] - pwell[1])),
        "dnwell_um": (deep[2] - deep[0], deep[3] - deep[1]),
        "ring_um2": (ring[2] - ring[0]) * (ring[3] - ring[1]),
        "shift_um": shift,
        "growth_um": growth,
        "width_um": width,
        "height_um": height,
        "fill_pct": 100 * drawn.exposed_um2 / (width * height),
        "clear_below_um": below_clear,
        "clear_east_um": east_clear,
        "neighbour_space_um": neighbour_space,
        "holds_rules": (below_clear >= NDIFF_TO_NWELL and east_clear >= NDIFF_TO_NWELL
                        and neighbour_space >= DNWELL_SPACE
                        and min(deep[2] - deep[0], deep[3] - deep[1]) >= DNWELL_WIDTH),
    }


def limits(path=LIMITS):
    """Limits of the rows that the study reads, by row name."""
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the limits ({error})") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    wanted = ("log_slope_min", "log_slope_max", "lambda_ratio_1", "lambda_ratio_0p1", "pitch_x", "pitch_y",
              "column_out_low", "column_out_high", "fill_factor")
    missing = [name for name in wanted if name not in rows]
    if missing:
        raise StudyError(f"{path}: no row {', '.join(missing)}")
    return {name: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf)) for name in wanted}


def misses(figures, bounds):
    """Rows whose figure falls outside its limits; a figure that is missing or not a number misses."""
    missed = []
    for row, (low, high) in bounds.items():
        if row not in figures:
            continue
        value = figures[row]
        if value is None or not math.isfinite(value) or not low <= value <= high:
            missed.append(row)
    return missed


# runs

def simulate(jobs):
    """Run (name, deck, figures) jobs two at a time; returns figures by name."""
    def one(job):
        name, text, wanted = job
        try:
            return name, run(name, text, wanted, runs=RUNS)
        except RowsaError as error:
            raise StudyError(str(error)) from None

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--variants", nargs="+", default=[variant.name for variant in VARIANTS],
                        choices=[variant.name for variant in VARIANTS])
    parser.add_argument("--design", default=str(DESIGN))
    args = parser.parse_args(argv)

    try:
        pixel = load_pixel(args.design)
        fit = load_fit(FIT, pixel)
    except RowsaError as error:
        raise SystemExit(f"topology study: {error}")
    bounds = limits()
    # the committed variant always runs, since the model analysis reads its operating points
    variants = [variant for variant in VARIANTS if variant.name in args.variants or variant.body == "AGND"]
    pocket = pocket_estimate(pixel)
    drawn = geometry(pixel)

    # decks
    jobs = []
    netlists = {variant.name: variant_netlist(pixel, variant) for variant in variants}
    benches = {"logslope": (render_bench("logslope", pixel), BENCHES["logslope"]),
               "ladder": (ladder_probed(render_bench("ladder", pixel, fit)), ladder_figures()),
               "column": (column_bench(pixel), ("out_1p_v", "out_10n_v")),
               "probe": (probe_bench(pixel), probe_figures())}
    for variant in variants:
        for corner in args.corners:
            for bench, (text, wanted) in benches.items():
                jobs.append((f"{variant.name}-{bench}-{corner}",
                             deck(text, netlists[variant.name], corner, pixel, variant), wanted))
    committed = variant_netlist(pixel, VARIANTS[0])
    for corner in args.corners:
        jobs.append((f"light-{corner}", deck(light_bench(pixel), committed, corner, pixel, VARIANTS[0]),
                     light_figures()))
        for body in ("AGND", "NODE"):
            jobs.append((f"sweep-{body.lower()}-{corner}", sweep_deck(pixel, corner, body), ["points"]))

    try:
        results = simulate(jobs)
        card_text = (pdk_root() / pixel.kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
        report(pixel, variants, args.corners, results, bounds, pocket, drawn, card_text)
    except (StudyError, SettleError, OSError) as error:
        raise SystemExit(f"topology study: {error}")


def report(pixel, variants, corners, results, bounds, pocket, drawn, card_text):
    try:
        source = Path(pixel.path).resolve().relative_to(ROOT)
    except ValueError:
        source = pixel.path
    print(f"# Log slope against NV's body connection (generated by studies/log_slope/topology.py from {source})\n")
    print(f"Schematic runs, gmin 1e-15, {TEMP_C:g} C, folders under {RUNS.relative_to(ROOT)}.\n")

    # per-decade figures
    summary = {}
    print("| Variant | Corner | 1p-10p | 10p-100p | 100p-1n | 1n-10n | dark (pA) |")
    print("|---|---|---|---|---|---|---|")
    for variant in variants:
        by_corner = {}
        for corner in corners:
            figures = results[f"{variant.name}-logslope-{corner}"]
            by_corner[corner] = {f"{low}_{high}": figures[f"slope_{low}_{high}_mv"] for low, high in DECADES}
            decades = " | ".join(f"{value:.2f}" for value in by_corner[corner].values())
            print(f"| {variant.label} | {corner} | {decades} | {figures['dark_pa']:.3f} |")
        summary[variant.name] = by_corner
    print()

    # other rows
    print("| Variant | Worst decade (mV) | Least decade (mV) | lambda at Gh = Gv | lambda at Gh = 0.1 Gv "
          "| Column out (V) | Pitch x, y (um) | Fill (%) | Rows missed |")
    print("|---|---|---|---|---|---|---|---|---|")
    for variant in variants:
        worst = greatest(summary[variant.name])
        lowest = least(summary[variant.name])
        ladder = [results[f"{variant.name}-ladder-{corner}"] for corner in corners]
        column = [results[f"{variant.name}-column-{corner}"] for corner in corners]
        spaces = {ratio: [space_constant(figures, ratio) for figures in ladder] for ratio in LADDER_RATIOS}
        out_low = min(figures["out_10n_v"] for figures in column)
        out_high = max(figures["out_1p_v"] for figures in column)
        if variant.pocket:
            width, height, fill = pocket["width_um"], pocket["height_um"], pocket["fill_pct"]
        else:
            width, height, fill = drawn.width_um, drawn.height_um, drawn.fill_pct
        figures = {"log_slope_max": worst[0], "log_slope_min": lowest[0], "pitch_x": width, "pitch_y": height,
                   "fill_factor": fill, "column_out_low": out_low, "column_out_high": out_high}
        missed = misses(figures, bounds)
        texts = []
        for ratio, row in zip(LADDER_RATIOS, ("lambda_ratio_1", "lambda_ratio_0p1")):
            values = spaces[ratio]
            if any(value is None for value in values):
                texts.append("uncoupled")
                missed.append(row)
                continue
            low, high = spread(values)
            texts.append(f"{low:.4f} to {high:.4f}")
            if misses({row: low}, bounds) or misses({row: high}, bounds):
                missed.append(row)
        print(f"| {variant.label} | {worst[0]:.2f} ({worst[1]}, {worst[2]}) | {lowest[0]:.2f} ({lowest[1]}, "
              f"{lowest[2]}) | {texts[0]} | {texts[1]} | {out_low:.3f} to "
              f"{out_high:.3f} | {width:.2f}, {height:.2f} | {fill:.1f} | {', '.join(missed) or 'none'} |")
    print()

    # NV at the bench's currents
    print("NV at each current of the log slope bench: n_g = I/(gm UT), gamma' = gmbs/gm, eta = gds/gm, "
          "n_s = I/((gm + gmbs + gds) UT), or I/((gm + gds) UT) with the body on the source\n")
    print("| Variant | Corner | Current | Node (V) | VGS - Vth (V) | VSB (V) | VDS (V) | n_g | gamma' | eta | n_s "
          "| n_s UT ln10 (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for variant in variants:
        for corner in corners:
            figures = results[f"{variant.name}-probe-{corner}"]
            for current in CURRENTS:
                suffix = f"_{current}"
                found = factors(figures, suffix, variant.body == "NODE")
                vgst = figures[f"nv_vgs{suffix}"] - figures[f"nv_vth{suffix}"]
                print(f"| {variant.label} | {corner} | {current}A | {figures[f'node{suffix}']:.4f} | {vgst:.4f} | "
                      f"{-figures[f'nv_vbs{suffix}']:.4f} | {figures[f'nv_vds{suffix}']:.4f} | {found['n_g']:.4f} | "
                      f"{found['gamma']:.4f} | {found['eta']:.5f} | {found['n_s']:.4f} | "
                      f"{1000 * found['n_s'] * UT * math.log(10):.2f} |")
    print()

    # the card behind it
    probe = results[f"agnd-probe-{corners[0]}"]
    log = (RUNS / f"agnd-probe-{corners[0]}" / "stdout.log").read_text()
    name = model_bin(log)
    card = model_card(card_text, name)
    leff, weff = probe["nv_leff"], probe["nv_weff"]
    print(f"NV bins to {name} (L {card['lmin'] * 1e6:g} to {card['lmax'] * 1e6:g} um, W {card['wmin'] * 1e6:g} "
          f"to {card['wmax'] * 1e6:g} um); Leff {leff * 1e6:.4f} um, Weff {weff * 1e6:.4f} um at {corners[0]}")
    print(f"card: nfactor {card['nfactor']:g} (binned {binned(card, 'nfactor', leff, weff):.4f}), voff {card['voff']:g},"
          f" voffl {card['voffl']:g}, minv {card['minv']:g}, cit {card['cit']:g}, cdsc {card['cdsc']:g}, "
          f"cdscb {card['cdscb']:g}, cdscd {card['cdscd']:g}, k1 {card['k1']:g}, k2 {card['k2']:g} "
          f"(binned {binned(card, 'k2', leff, weff):.4f}), eta0 {card['eta0']:g}, etab {card['etab']:g}, "
          f"dsub {card['dsub']:g}, toxe {card['toxe']:g}, ndep {card['ndep']:g}\n")
    print(f"Hand figures from the card at {corners[0]}, at the 1 pA point of the committed pixel and at the 1 nA "
          "point of each variant\n")
    print("| Body | VSB (V) | n | of which nfactor Cdep/Coxe | cit/Coxe | gamma' | m* | voff' (V) "
          "| deep n/(1+gamma') | upper n/(m*(1+gamma')) | transition VGS - Vth (V) | DIBL eta |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    points = [(variants[0].label, -probe["nv_vbs_1p"], False)]
    points += [(variant.label, -results[f"{variant.name}-probe-{corners[0]}"]["nv_vbs_1n"], variant.body == "NODE")
               for variant in variants]
    for label, vsb, tied in points:
        hand = hand_model(card, leff, weff, vsb)
        body = 0.0 if tied else hand["body"]
        deep = hand["n"] / (1 + body)
        upper = hand["n"] / (hand["mstar"] * (1 + body))
        print(f"| {label} | {vsb:.3f} | {hand['n']:.4f} | {hand['depletion_term']:.4f} | {hand['cit_term']:.4f} | "
              f"{body:.4f} | {hand['mstar']:.2f} | {hand['voff']:.4f} | {deep:.4f} | {upper:.4f} | "
              f"{hand['transition']:.3f} | {hand['dibl']:.2e} |")
    print()

    # lone NV from deep subthreshold to threshold
    for body in ("AGND", "NODE"):
        for corner in corners:
            columns = read_table(RUNS / f"sweep-{body.lower()}-{corner}" / "sweep.txt")
            rows = sweep_table(columns, pixel.vgv, body == "NODE")
            print(f"Lone NV {pixel.device('nv').w:g}/{pixel.device('nv').l:g} um, gate at VGV, drain at AVDD, "
                  f"body on {'its source' if body == 'NODE' else 'AGND'}, {corner}\n")
            print("| Current (A) | Source (V) | VGS - Vth (V) | n_g | gamma' | eta | n_s | mV per decade |")
            print("|---|---|---|---|---|---|---|---|")
            for row in rows:
                print(f"| {row['current']:.0e} | {row['source_v']:.4f} | {row['vgst']:.4f} | {row['n_g']:.4f} | "
                      f"{row['gamma']:.4f} | {row['eta']:.5f} | {row['n_s']:.4f} | {row['local_mv']:.2f} |")
            probe = results[f"agnd-probe-{corner}"]
            tied = body == "NODE"
            vsb = 0.0 if tied else -probe["nv_vbs_1p"]
            hand = hand_model(card, probe["nv_leff"], probe["nv_weff"], vsb)
            acting = 0.0 if tied else hand["body"]
            deep = hand["n"] / (1 + acting)
            upper = deep / hand["mstar"]
            level = (deep + upper) / 2
            vgst, current = transition(columns, pixel.vgv, tied, level)
            print(f"\nhand: n_s {deep:.4f} deep and {upper:.4f} near threshold at VSB {vsb:.3f} V, step at "
                  f"VGS - Vth {hand['transition']:.3f} V; the sweep passes n_s {level:.4f} at VGS - Vth {vgst:.3f} V "
                  f"and {current:.2e} A\n")

    # light from the base
    print("Light drawn from BASE, committed pixel: node voltage at each NV current and the base photocurrent "
          "that gives it\n")
    print("| Corner | Decade | mV per decade of NV current | Base photocurrent (A) | Decades of light "
          "| mV per decade of light |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        rows = light_table(results[f"light-{corner}"])
        for low, high in DECADES:
            drop = 1000 * (rows[low]["node_v"] - rows[high]["node_v"])
            light = math.log10(rows[high]["base_a"] / rows[low]["base_a"])
            print(f"| {corner} | {low}-{high} | {drop:.2f} | {rows[low]['base_a']:.3e} to {rows[high]['base_a']:.3e} "
                  f"| {light:.3f} | {drop / light:.2f} |")
    print()

    print(f"Pocket for NV's isolated p-well at the {RULES['pitch']:g} um pitch: deep n-well "
          f"{pocket['dnwell_um'][0]:.2f} x {pocket['dnwell_um'][1]:.2f} um, ring {pocket['ring_um2']:.1f} um2, "
          f"p-well {pocket['pwell_um2']:.2f} um2; NV moves {pocket['shift_um']:.2f} um east, the cell grows "
          f"{pocket['growth_um']:.2f} um for the {DNWELL_TO_NWELL} um from the deep n-well to the detector's n-well, "
          f"to {pocket['width_um']:.2f} x {pocket['height_um']:.2f} um, fill {pocket['fill_pct']:.1f}% "
          f"(drawn now {drawn.width_um:.2f} x {drawn.height_um:.2f} um, fill {drawn.fill_pct:.1f}%); "
          f"{pocket['clear_below_um']:.2f} um clear of the follower row, {pocket['clear_east_um']:.2f} um of the "
          f"east neighbour's row, {pocket['neighbour_space_um']:.2f} um to the next pocket, kit rules "
          f"{'held' if pocket['holds_rules'] else 'broken'}")


if __name__ == "__main__":
    main()
