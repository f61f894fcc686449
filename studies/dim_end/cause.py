#!/usr/bin/env python3
"""What takes the Gh = 0.1 Gv ladder under its floor at 1 pA: the devices' slope factor, the node's leakage or gmin."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from window import AMPS, ROOT, RUNS, StudyError, scan

from rowsa.constants import TEMP_C, UT  # noqa: E402
from rowsa.design import RowsaError, load_pixel  # noqa: E402
from rowsa.ladder import closed_form  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.spice import library, run  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
EXTRACTED = ROOT / "build" / "extracted" / "pixel.spice"
FOLDER = RUNS / "cause"

LEVELS = {"1p": 1e-12, "10p": 1e-11, "100p": 1e-10, "1n": 1e-9, "10n": 1e-8}
LADDER_LEVELS = tuple(AMPS)
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

# gate voltage at which the channel is off, for the drain's leak alone, V
FLOOR_GATE_V = 0.8

# NH's local kappa is read at these channel currents, A, on a gate sweep in this step, V
KAPPA_CURRENTS = (1e-14, 1e-13, 1e-12, 1e-11, 1e-10, 1e-9, 1e-8)
GATE_STEP_V = 0.001
# past AVDD, so that NH reaches 10 nA with its source at the 1 pA node; the device is rated for 5 V
SWEEP_TOP_V = 4.0

# gmin of every run, S, which the doubled-gmin ladder adds once more as resistors
GMIN = 1e-15

# devices whose diffusions sit on the node in the pixel, with the terminal that does
NODE_JUNCTIONS = {"XNV": "source", "XNH1": "drain", "XNH2": "source"}


@dataclasses.dataclass(frozen=True)
class Level:
    name: str
    amps: float
    node_v: float
    figures: dict


# decks

def _header(pixel, corner):
    return "\n".join([f'.lib "{library(pixel.kit)}" {corner}', f".temp {TEMP_C:g}", ".options gmin=1e-15"])


def _fet(name, d, g, s, b, device, extra=""):
    return f"{name} {d} {g} {s} {b} {MODEL} w={device.w:g} l={device.l:g}{extra}"


def node_deck(pixel, corner):
    """Node voltage of a lone pixel at each level, both neighbours on its own node as in the log slope bench."""
    lines = [f"* node voltage of one pixel at each light level", _header(pixel, corner), pixel_netlist(pixel),
             f"Vavdd avdd 0 {pixel.avdd:g}", f"Vgv vgv 0 {pixel.vgv:g}", f"Vgh vgh 0 {pixel.vgh_r0p1:g}",
             "Xp node node node 0 column vgv vgh 0 avdd 0 base pixel", "Ilight node 0 1p",
             ".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0"]
    for name, amps in LEVELS.items():
        lines += [f"alter ilight dc = {amps:g}", "op", f"let node_{name} = v(node)", f"print node_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def probe_deck(pixel, corner, levels, vgh, areas=None):
    """At each node voltage, three separate copies: the pixel's node held by a source, NV alone and NH alone.

    Copy a: every device of the pixel on a node held at the level's voltage, with NH1 and NH2's far ends held at
    the same voltage and each bulk and the emitters' collector on a source of its own, so each branch's current
    is read apart. The AC source on the node gives each branch's conductance at 0 Hz.
    Copy b: NV with its source held, AC on its gate, for gm.
    Copy c: NH saturated (drain on AVDD) at VGH with its source held, AC on its gate, for its current and gm."""
    areas = areas or {}
    nv, nh, nsf = pixel.device("nv"), pixel.device("nh1"), pixel.device("nsf")
    lines = ["* branch currents and conductances at the pixel node", _header(pixel, corner),
             f"Vavdd avdd 0 {pixel.avdd:g}", f"Vgv vgv 0 {pixel.vgv:g}", f"Vgh vgh 0 {vgh:g}",
             "Vnode na 0 dc 2 ac 1", "Vwest wa 0 dc 2", "Vnorth ra 0 dc 2", "Vnv dnv 0 " + f"{pixel.avdd:g}",
             "Vbnv bnv 0 0", "Vbnh1 bnh1 0 0", "Vbnh2 bnh2 0 0", "Vbnsf bnsf 0 0", "Vcol col 0 0",
             _fet("XNV", "dnv", "vgv", "na", "bnv", nv, areas.get("XNV", "")),
             _fet("XNH1", "na", "vgh", "wa", "bnh1", nh, areas.get("XNH1", "")),
             _fet("XNH2", "ra", "vgh", "na", "bnh2", nh, areas.get("XNH2", "")),
             _fet("XNSF", "avdd", "na", "sfa", "bnsf", nsf, areas.get("XNSF", "")),
             "Isf sfa 0 0"]
    lines += [f"XQ{index} col base na sky130_fd_pr__pnp_05v5_W3p40L3p40" for index in range(1, pixel.emitters + 1)]
    # The drain carries a leak to the bulk of about 13 fA at AVDD whatever the gate, so the channel current of
    # copies b and c is the drain current less that of a copy whose gate is at FLOOR_GATE_V.
    lines += ["Vsb nb 0 dc 2", f"Vgb gb 0 dc {pixel.vgv:g} ac 1", f"Vdb db 0 {pixel.avdd:g}",
              _fet("XNVB", "db", "gb", "nb", "0", nv),
              "Vsb0 nb0 0 dc 2", f"Vgb0 gb0 0 {FLOOR_GATE_V:g}", f"Vdb0 db0 0 {pixel.avdd:g}",
              _fet("XNVB0", "db0", "gb0", "nb0", "0", nv),
              "Vsc nc 0 dc 2", f"Vgc gc 0 dc {vgh:g} ac 1", f"Vdc dc 0 {pixel.avdd:g}",
              _fet("XNHC", "dc", "gc", "nc", "0", nh),
              "Vsc0 nc0 0 dc 2", f"Vgc0 gc0 0 {FLOOR_GATE_V:g}", f"Vdc0 dc0 0 {pixel.avdd:g}",
              _fet("XNHC0", "dc0", "gc0", "nc0", "0", nh),
              ".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0"]
    for level in levels:
        for source in ("vnode", "vwest", "vnorth", "vsb", "vsc", "vsb0", "vsc0"):
            lines.append(f"alter {source} dc = {level.node_v:.6f}")
        lines += ["op"]
        # a let lives in the plot of its analysis, so each is printed before the next analysis
        for branch in ("vnv", "vbnv", "vbnh1", "vbnh2", "vbnsf", "vcol", "vwest", "vdb", "vdc", "vdb0", "vdc0"):
            lines += [f"let dc_{branch}_{level.name} = -i({branch})", f"print dc_{branch}_{level.name}"]
        lines += ["ac lin 1 0 0"]
        for branch in ("vnv", "vbnv", "vbnh1", "vbnh2", "vbnsf", "vcol", "vwest", "vnorth", "vdb", "vdc"):
            lines += [f"let ac_{branch}_{level.name} = mag(i({branch}))", f"print ac_{branch}_{level.name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def sweep_deck(pixel, corner, sources_v):
    """NH saturated with its source held, gate swept, at each source voltage; the currents go to a file each."""
    nh = pixel.device("nh1")
    lines = ["* NH gate sweeps at fixed source voltages", _header(pixel, corner), f"Vdd dd 0 {pixel.avdd:g}",
             "Vg g 0 2", "Vs s 0 2", _fet("XNH", "dd", "g", "s", "0", nh),
             ".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0", "set wr_singlescale"]
    for index, source_v in enumerate(sources_v):
        lines += [f"alter vs dc = {source_v:.6f}", f"dc vg {FLOOR_GATE_V:g} {SWEEP_TOP_V:g} {GATE_STEP_V:g}",
                  f"wrdata sweep{index}.txt -i(vdd)"]
    return "\n".join(lines + [".endc", ".end", ""])


# arithmetic

def local_kappa(gates, currents, at):
    """UT d ln(I) / dVg at a current, from a rising sweep."""
    logs = [math.log(value) if value > 0 else -math.inf for value in currents]
    target = math.log(at)
    for index in range(1, len(gates) - 1):
        if logs[index] <= target < logs[index + 1]:
            slope = (logs[index + 1] - logs[index - 1]) / (gates[index + 1] - gates[index - 1])
            return UT * slope
    raise StudyError(f"the sweep never carries {at:g} A")


def read_sweep(path):
    gates, currents = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        try:
            gates.append(float(words[0]))
            currents.append(float(words[1]))
        except ValueError:
            continue
    if len(gates) < 3:
        raise StudyError(f"{path}: no sweep in it")
    return gates, currents


# variants of the pixel for the ladder

def extracted_areas(path=EXTRACTED):
    """ad, as, pd and ps of NV, NH1, NH2 and NSF in the extracted pixel, by schematic name."""
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[5] != MODEL:
            continue
        gate = words[2].split("__")[0]
        drain, source = words[1].split("__")[0], words[3].split("__")[0]
        name = {("VGV", "AVDD", "NODE"): "XNV", ("VGH", "NODE", "WEST"): "XNH1",
                ("VGH", "NORTH", "NODE"): "XNH2", ("NODE", "AVDD", "outbuf"): "XNSF"}.get((gate, drain, source))
        if name:
            found[name] = " " + " ".join(word for word in words[6:] if re.match(r"(ad|as|pd|ps)=", word))
    missing = sorted({"XNV", "XNH1", "XNH2", "XNSF"} - set(found))
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)} with its areas")
    return found


def variant_netlist(pixel, change, areas=None):
    lines = pixel_netlist(pixel).splitlines()
    out = []
    for line in lines:
        words = line.split()
        card = words[0] if words else ""
        if change == "no_pnp" and card.startswith("XQ"):
            continue
        if change == "no_nsf" and card == "XNSF":
            continue
        if change == "areas" and card in areas:
            line += areas[card]
        if change == "gmin_twice" and line.startswith(".ends"):
            out += [f"Rgmin_{card.lower()} NODE AGND {1 / GMIN:g}" for card in NODE_JUNCTIONS]
            out += [f"Rgmin_be{index} NODE BASE {1 / GMIN:g}" for index in range(1, pixel.emitters + 1)]
            out += [f"Rgmin_bc{index} BASE AGND {1 / GMIN:g}" for index in range(1, pixel.emitters + 1)]
        out.append(line)
    return "\n".join(out) + "\n"


CHANGES = {
    "committed": "the schematic pixel as committed",
    "no_pnp": "emitters taken out, the ideal sink alone draws the light",
    "no_nsf": "NSF taken out",
    "areas": "NV, NH1, NH2 and NSF with the extracted junction areas",
    "gmin_twice": "1e-15 S more across every junction on the node and the base",
    "extracted": "the extracted pixel (signoff extract)",
}


# the study

def study(corner, design=DESIGN, extracted=EXTRACTED, label="design"):
    pixel = load_pixel(design)
    folder = FOLDER / label / corner
    folder.mkdir(parents=True, exist_ok=True)

    values = run("node", node_deck(pixel, corner), [f"node_{name}" for name in LEVELS], runs=folder)
    levels = [Level(name, amps, values[f"node_{name}"], {}) for name, amps in LEVELS.items()]

    areas = extracted_areas(extracted)
    probes = {}
    for label, chosen in (("schematic", {}), ("areas", areas)):
        wanted = [f"{kind}_{branch}_{level.name}" for level in levels
                  for kind, branch in (("dc", "vnv"), ("ac", "vnv"), ("ac", "vwest"))]
        probes[label] = run(f"probe-{label}", probe_deck(pixel, corner, levels, pixel.vgh_r0p1, chosen), wanted,
                            runs=folder)

    sweep_folder = folder / "sweep"
    sources = [levels[0].node_v, levels[-1].node_v]
    run("sweep", sweep_deck(pixel, corner, sources), [], runs=folder)
    kappas = []
    for index, source_v in enumerate(sources):
        gates, currents = read_sweep(sweep_folder / f"sweep{index}.txt")
        currents = [value - currents[0] for value in currents]
        kappas.append([local_kappa(gates, currents, amps) for amps in KAPPA_CURRENTS])

    ladders = {}
    for change in CHANGES:
        if change == "extracted":
            netlist = extracted
        else:
            netlist = folder / f"pixel-{change}.spice"
            netlist.write_text(variant_netlist(pixel, change, areas))
        table = scan(pixel, [pixel.vgh_r0p1, pixel.vgh_r0p1 + 1e-4], corner, LADDER_LEVELS, f"cause/{label}/{corner}/{change}",
                     netlist=netlist)
        ladders[change] = {level: values[0] for level, values in table.items()}

    return pixel, levels, probes, sources, kappas, ladders


def report(corner, pixel, levels, probes, sources, kappas, ladders):
    out = [f"Dim end of the ladder, {corner}, schematic unless named, VGV {pixel.vgv:g} V and VGH {pixel.vgh_r0p1:g} V", ""]

    out += ["Single devices at the node voltage of each level (copies b and c of the probe deck, copy a for Gh and Gv)",
            "",
            "| level | node (V) | NV n_s | NV kappa | NH current / NV | NH kappa | Gh/Gv at Vds 0 | lambda, closed form "
            "| lambda, ladder |",
            "|---|---|---|---|---|---|---|---|---|"]
    probe = probes["schematic"]
    for level in levels:
        gv = probe[f"ac_vnv_{level.name}"]
        gh = probe[f"ac_vwest_{level.name}"]
        nv_gm = probe[f"ac_vdb_{level.name}"]
        nh_current = probe[f"dc_vdc_{level.name}"] - probe[f"dc_vdc0_{level.name}"]
        nh_gm = probe[f"ac_vdc_{level.name}"]
        nv_current = probe[f"dc_vdb_{level.name}"] - probe[f"dc_vdb0_{level.name}"]
        ratio = gh / gv
        ladder = ladders["committed"].get(level.name)
        out.append(f"| {level.name} | {level.node_v:.4f} | {nv_current / (gv * UT):.3f} | {nv_gm * UT / nv_current:.3f} | "
                   f"{nh_current / nv_current:.4f} | {nh_gm * UT / nh_current:.3f} | {ratio:.4f} | "
                   f"{closed_form(ratio):.4f} | {'' if ladder is None else f'{ladder:.4f}'} |")

    out += ["", "NH's local kappa (UT dln I/dVg, saturated) against its own current, at the source voltages of the "
            "1 pA and 10 nA nodes", "",
            "| NH current (A) | " + " | ".join(f"source {value:.4f} V" for value in sources) + " |",
            "|---|" + "---|" * len(sources)]
    for index, amps in enumerate(KAPPA_CURRENTS):
        out.append(f"| {amps:g} | " + " | ".join(f"{column[index]:.3f}" for column in kappas) + " |")

    out += ["", "Conductances at the node against Gv (copy a), S; the junctions with the extracted areas", "",
            "| level | Gv | Gh (NH1) | emitters | NV, NH1, NH2 and NSF bulks, schematic | the same, extracted areas "
            "| DC into the emitters (A) |",
            "|---|---|---|---|---|---|---|"]
    for level in levels:
        name = level.name
        gv = probe[f"ac_vnv_{name}"]
        bulks = sum(probe.get(f"ac_{b}_{name}", 0.0) for b in ("vbnv", "vbnh1", "vbnh2", "vbnsf"))
        bulks_areas = sum(probes["areas"].get(f"ac_{b}_{name}", 0.0) for b in ("vbnv", "vbnh1", "vbnh2", "vbnsf"))
        out.append(f"| {name} | {gv:.3e} | {probe[f'ac_vwest_{name}'] / gv:.4f} Gv | "
                   f"{probe.get(f'ac_vcol_{name}', 0.0) / gv:.2e} Gv | {bulks / gv:.2e} Gv | {bulks_areas / gv:.2e} Gv | "
                   f"{probe.get(f'dc_vcol_{name}', 0.0):.3e} |")

    out += ["", "Ladder at Gh = 0.1 Gv with each change (16 nodes, small-signal, the sign-off's deck)", "",
            "| pixel | " + " | ".join(LADDER_LEVELS) + " |", "|---|" + "---|" * len(LADDER_LEVELS)]
    for change, table in ladders.items():
        out.append(f"| {CHANGES[change]} | " + " | ".join(f"{table[level]:.4f}" for level in LADDER_LEVELS) + " |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="the extracted pixel of that design")
    parser.add_argument("--label", default="design", help="folder of the runs under build/runs/dim_end/cause")
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        print(f"cause: {args.extracted}: no such file, run make layout and signoff extract signoff/pixel.toml first",
              file=sys.stderr)
        return 1
    try:
        print(report(args.corner, *study(args.corner, args.design, args.extracted, args.label)), end="")
    except (StudyError, RowsaError) as error:
        print(f"cause: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
