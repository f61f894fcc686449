#!/usr/bin/env python3
"""Space constant window against the size of NH1 and NH2, NV kept at its design size, schematic."""

import argparse
import dataclasses
import sys

from window import ROOT, RUNS, StudyError, interpolate, limits, margin, scan, steps, window

from rowsa.design import Device, RowsaError, load_pixel  # noqa: E402
from rowsa.fit import load_fit  # noqa: E402
from rowsa.ladder import bias_for  # noqa: E402
from rowsa.layout.pixel import geometry  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"

# NH1 and NH2 together, W and L in um
SIZES = {
    "committed": (2.0, 4.0),
    "longest": (2.0, 4.45),
    "short-3": (1.5, 3.0),
    "short-2": (1.0, 2.0),
    "short-1.6": (0.8, 1.6),
    "short-1.2": (0.6, 1.2),
    "square-2": (2.0, 2.0),
    "l-2.2": (2.0, 2.2),
    "l-2.45": (2.0, 2.45),
    "l-3": (2.0, 3.0),
    "short-2.5": (1.25, 2.5),
    "short-2.4": (1.2, 2.4),
    "short-2.8": (1.4, 2.8),
    "short-3.5": (1.75, 3.5),
    "narrow-1": (1.0, 4.0),
    "narrow-0.5": (0.5, 4.0),
    "narrow-0.42": (0.42, 4.0),
    "narrow-short": (0.42, 2.0),
    "wide-4": (4.0, 4.0),
    "wide-2.45": (4.0, 2.45),
}
RATIOS = {"r1": 1.0, "r0p1": 0.1}

# VGH is scanned this far either side of the fit's bias, in this step, V
SPAN_V = 0.12
STEP_V = 0.002


def resized(pixel, w, l):
    devices = dict(pixel.devices)
    for name in ("nh1", "nh2"):
        devices[name] = Device(name, w, l)
    return dataclasses.replace(pixel, devices=devices)


def study(names, corner):
    pixel = load_pixel(DESIGN)
    fit = load_fit(FIT)
    bounds = limits()
    rows = []
    for name in names:
        variant = resized(pixel, *SIZES[name])
        cell = geometry(variant, 20)
        for ratio, target in RATIOS.items():
            low, high, levels = bounds[ratio]
            centre = round(pixel.vgv + bias_for(variant, fit.corner("tt"), target), 4)
            vghs = steps(centre - SPAN_V, centre + SPAN_V, STEP_V)
            table = scan(variant, vghs, corner, levels, f"nh_size/{name}-{ratio}")
            first, last, best, least = window(vghs, table, low, high)
            at_best = {level: interpolate(vghs, values, best) for level, values in table.items()}
            at_fit = min(margin(interpolate(vghs, values, centre), low, high) for values in table.values())
            rows.append((name, ratio, cell, first, last, best, least, at_best, centre, at_fit))
            _print(rows[-1])
    return rows


def _print(row):
    name, ratio, cell, first, last, best, least, at_best, centre, at_fit = row
    w, l = SIZES[name]
    span = "none" if first is None else f"{first:.4f} to {last:.4f} V ({(last - first) * 1e3:.1f} mV)"
    figures = " ".join(f"{level} {value:.4f}" for level, value in at_best.items())
    print(f"| {name} | {w:g}/{l:g} | {cell.width_um:.2f} x {cell.height_um:.2f} | {ratio} | {span} | "
          f"{best:.4f} | {least * 100:+.1f}% | {figures} | {centre:.4f} | {at_fit * 100:+.1f}% |", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variants", nargs="+", choices=SIZES, default=list(SIZES))
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), default="tt")
    args = parser.parse_args(argv)
    print(f"NH1 and NH2 sizes, schematic at {args.corner}, runs under {RUNS / 'nh_size'}")
    print("| variant | W/L (um) | cell (um) | ratio | VGH that holds every level | best VGH | least margin | "
          "lambda at best | VGH from the fit | least margin there |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    try:
        study(args.variants, args.corner)
    except (StudyError, RowsaError) as error:
        print(f"nh_size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
