#!/usr/bin/env python3
"""Runs the review2 probes on the rendered pixel and prints their figures."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowsa.design import load_pixel  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402
from rowsa.render import number  # noqa: E402
from rowsa.spice import library, run as spice_run  # noqa: E402

RUNS = ROOT / "build" / "runs"
DESIGN = ROOT / "design" / "pixel.toml"
RESULT = re.compile(r"^(\w+) = (\S+)$")
DECKS = ["beta", "column", "kick", "network"]
TRACES = ["s1p", "b1p", "s10n", "b10n"]
EDGE = 1e-6


def folder(deck, corner):
    return RUNS / f"review2-{deck}-{corner}"


def results(path):
    found = {}
    for line in path.read_text().splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def waves(path):
    data = np.loadtxt(path, ndmin=2)
    time = data[:, 0]
    values = data[:, 1::2].T
    names = [f"{kind}_{trace}" for kind in ("node", "base", "out") for trace in TRACES]
    return time, dict(zip(names, values))


def tau(time, error, start, stop):
    keep = (time >= EDGE + start) & (time <= EDGE + stop)
    slope = np.polyfit(time[keep], np.log(np.abs(error[keep])), 1)[0]
    return -1.0 / slope


def last_above(time, error, bound):
    above = np.nonzero(np.abs(error) > bound)[0]
    return time[above[-1]] - EDGE if len(above) else 0.0


# fit windows after the edge (s), main decay on the node and slow mode on the base
WINDOWS = {
    "1p": {"wait": 5e-3, "fast": (0.3e-3, 2e-3), "slow": (10e-3, 30e-3)},
    "10n": {"wait": 5e-6, "fast": (0.2e-6, 1e-6), "slow": (10e-6, 40e-6)},
}


def settling(where):
    _, final = waves(where / "final.txt")
    short_time, short = waves(where / "short.txt")
    long_time, long = waves(where / "long.txt")
    found = {}
    for trace in TRACES:
        level = trace[1:]
        window = WINDOWS[level]
        time, wave = (long_time, long) if level == "1p" else (short_time, short)
        error = {name: wave[name] - final[name][0] for name in wave}
        for kind in ("node", "base", "out"):
            name = f"{kind}_{trace}"
            sample = np.interp(EDGE + 2e-6, short_time, short[name]) - final[name][0]
            found[f"{name}_err_mv_2us"] = f"{sample * 1e3:.3f}"
            waited = np.interp(EDGE + window["wait"], time, error[name])
            found[f"{name}_err_mv_wait"] = f"{waited * 1e3:.3f}"
        found[f"node_{trace}_tau_us"] = f"{tau(time, error[f'node_{trace}'], *window['fast']) * 1e6:.2f}"
        # the base of a sink-lit pixel has no drive and never reaches its operating point
        if trace.startswith("b"):
            found[f"base_{trace}_tau_us"] = f"{tau(time, error[f'base_{trace}'], *window['slow']) * 1e6:.1f}"
        out = error[f"out_{trace}"]
        found[f"out_{trace}_within_1mv_us"] = f"{last_above(time, out, 1e-3) * 1e6:.1f}"
        found[f"out_{trace}_within_0p3mv_us"] = f"{last_above(time, out, 0.3e-3) * 1e6:.1f}"
    return found


def design(pixel):
    return (f"* supply and biases from {DESIGN.relative_to(ROOT)}\n"
            f".param avdd = {number(pixel.avdd)} vgv = {number(pixel.vgv)} vgh = {number(pixel.vgh_r1)}\n")


def detector(pixel, netlist):
    # the emitter lines of the rendered pixel, so that the probe holds the pixel's own devices
    emitters = [line for line in netlist.splitlines() if line.startswith("XQ")]
    if len(emitters) != pixel.emitters:
        raise SystemExit(f"pixel netlist holds {len(emitters)} emitters, design file asks for {pixel.emitters}")
    return (f"* the {pixel.emitters} emitters of the pixel in one floating base\n"
            ".subckt detector AGND BASE NODE\n" + "\n".join(emitters) + "\n.ends detector\n")


def run(deck, corner):
    where = folder(deck, corner)
    where.mkdir(parents=True, exist_ok=True)

    pixel = load_pixel(DESIGN)
    kit = library(pixel.kit)
    (where / "kit.spice").write_text(f".lib {kit} {corner}\n")
    netlist = pixel_netlist(pixel)
    (where / "pixel.spice").write_text(netlist)
    (where / "design.spice").write_text(design(pixel))
    (where / "detector.spice").write_text(detector(pixel, netlist))

    # base drive for 1 pA and 10 nA of emitter current, from this corner's beta probe
    if deck != "beta":
        beta = results(folder("beta", corner) / "results.txt")
        (where / "drive.spice").write_text(
            f".param ib1p = {beta['ib_1p']} ib10n = {beta['ib_10n']}\n")

    (where / "row.spice").write_text((HERE / "row.spice").read_text())
    spice_run(where.name, (HERE / f"{deck}.sp").read_text(), [], runs=RUNS)

    found = results(where / "stdout.log")
    if deck in ("kick", "network"):
        found.update(settling(where))
    (where / "results.txt").write_text(
        "".join(f"{name} = {value}\n" for name, value in found.items()))
    return found


def report(deck, corner, found):
    print(f"# {deck} {corner}  ({folder(deck, corner).relative_to(ROOT)})")
    for name, value in found.items():
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=DECKS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reuse", action="store_true",
                        help="recompute figures from the waveforms already in build/runs")
    args = parser.parse_args()

    if args.reuse:
        for deck in args.decks:
            where = folder(deck, args.corner)
            found = results(where / "stdout.log")
            if deck in ("kick", "network"):
                found.update(settling(where))
            report(deck, args.corner, found)
        return 0

    # the base drive needs beta first; then at most three ngspice runs at once
    if "beta" in args.decks or not (folder("beta", args.corner) / "results.txt").exists():
        report("beta", args.corner, run("beta", args.corner))
    others = [deck for deck in args.decks if deck != "beta"]
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = pool.map(lambda deck: run(deck, args.corner), others)
        for deck, found in zip(others, done):
            report(deck, args.corner, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
