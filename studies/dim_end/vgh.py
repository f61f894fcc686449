#!/usr/bin/env python3
"""VGH that centres each ratio's space constant over 1 pA, 100 pA and 10 nA, at every corner together."""

import argparse
import sys
from pathlib import Path

from window import ROOT, RUNS, StudyError, interpolate, limits, scan, steps, window

from rowsa.design import RowsaError, load_pixel  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def study(design, netlist, ratios, corners, span, step, label):
    pixel = load_pixel(design)
    bounds = limits()
    stored = {"r1": pixel.vgh_r1, "r0p1": pixel.vgh_r0p1}
    results = {}
    for ratio in ratios:
        low, high, levels = bounds[ratio]
        vghs = steps(stored[ratio] - span, stored[ratio] + span, step)
        table = {}
        for corner in corners:
            for level, values in scan(pixel, vghs, corner, levels, f"vgh/{label}/{ratio}", netlist=netlist).items():
                table[f"{corner} {level}"] = values
        first, last, best, least = window(vghs, table, low, high)
        results[ratio] = (vghs, table, first, last, best, least)
    return stored, results


def report(stored, results):
    out = []
    for ratio, (vghs, table, first, last, best, least) in results.items():
        span = "none" if first is None else f"{first:.4f} to {last:.4f} V ({(last - first) * 1e3:.1f} mV wide)"
        out += [f"Gh/Gv {'1' if ratio == 'r1' else '0.1'}: every corner and level holds for VGH {span}; "
                f"the widest least margin is {least * 100:+.1f}% at {best:.4f} V", ""]
        keys = list(table)
        out += ["| VGH (V) | " + " | ".join(keys) + " |", "|---|" + "---|" * len(keys)]
        chosen = sorted({stored[ratio], best, *vghs[::5]})
        for vgh in chosen:
            if vghs[0] <= vgh <= vghs[-1]:
                mark = " (stored)" if vgh == stored[ratio] else " (best)" if vgh == best else ""
                out.append(f"| {vgh:.4f}{mark} | " + " | ".join(f"{interpolate(vghs, table[key], vgh):.4f}" for key in keys)
                           + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", type=Path, default=ROOT / "design" / "pixel.toml")
    parser.add_argument("--netlist", type=Path, help="pixel netlist, such as build/extracted/pixel.spice; "
                                                      "the design's schematic by default")
    parser.add_argument("--ratios", nargs="+", choices=("r1", "r0p1"), default=["r1", "r0p1"])
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--span", type=float, default=0.03, help="either side of the stored VGH, V")
    parser.add_argument("--step", type=float, default=0.001, help="V")
    parser.add_argument("--label", default="design", help="folder of the runs under build/runs/dim_end/vgh")
    args = parser.parse_args(argv)
    if not 0 < args.step <= args.span <= 0.5:
        parser.error("--step and --span must satisfy 0 < step <= span <= 0.5 V")
    if args.netlist is not None and not args.netlist.is_file():
        parser.error(f"--netlist {args.netlist}: no such file")
    print(f"VGH scan of {args.design} on {args.netlist or 'its schematic'}, runs under {RUNS / 'vgh' / args.label}\n")
    try:
        print(report(*study(args.design, args.netlist, args.ratios, args.corners, args.span, args.step, args.label)))
    except (StudyError, RowsaError) as error:
        print(f"vgh: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
