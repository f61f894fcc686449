#!/usr/bin/env python3
"""NH1 and NH2 each split into a narrow device on VGV and a wide one switched by VGH, on the schematic ladder."""

import argparse
import dataclasses
import sys

from window import AMPS, ROOT, RUNS, StudyError, limits, margin

from rowsa.design import RowsaError, load_pixel  # noqa: E402
from rowsa.ladder import BENCH_NODES, transistor_ladder  # noqa: E402
from rowsa.netlist import pixel_netlist  # noqa: E402

DESIGN = ROOT / "design" / "pixel.toml"
FOLDER = RUNS / "split"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

# VGH of the wide part: on at VGV for Gh = Gv, and at AGND for Gh = 0.1 Gv
OFF_V = 0.0


@dataclasses.dataclass(frozen=True)
class Split:
    name: str
    narrow: tuple      # (W, L) of each device in series, um
    wide: tuple        # (W, L), um
    about: str


# NV is 2/4 (W/L 0.5), so the narrow part needs W/L 0.05 and the wide part the other 0.45. The three-device
# stack draws 1/15 of NV instead, because a 0.42 um channel carries more than its width says.
SPLITS = (
    Split("long", ((0.42, 8.4),), (1.8, 4.0), "narrow 0.42/8.4, wide 1.8/4"),
    Split("stack", ((0.42, 4.2), (0.42, 4.2)), (1.8, 4.0), "narrow two 0.42/4.2 in series, wide 1.8/4"),
    Split("long-0.5", ((0.5, 10.0),), (1.8, 4.0), "narrow 0.5/10, wide 1.8/4"),
    Split("stack-3", ((0.42, 4.2),) * 3, (1.8, 4.0), "narrow three 0.42/4.2 in series, wide 1.8/4"),
)


def coupling(prefix, drain, source, split):
    """Cards of one coupling, narrow part on VGV and wide part on VGH, from drain to source."""
    cards = []
    nodes = [drain] + [f"{prefix}_s{index}" for index in range(1, len(split.narrow))] + [source]
    for index, (w, l) in enumerate(split.narrow):
        cards.append(f"X{prefix}N{index + 1} {nodes[index]} VGV {nodes[index + 1]} AGND {MODEL} w={w:g} l={l:g}")
    w, l = split.wide
    cards.append(f"X{prefix}W {drain} VGH {source} AGND {MODEL} w={w:g} l={l:g}")
    return cards


def split_netlist(pixel, split):
    out = []
    found = set()
    for line in pixel_netlist(pixel).splitlines():
        card = line.split()[0] if line.split() else ""
        if card == "XNH1":
            out += coupling("NH1", "NODE", "WEST", split)
            found.add(card)
        elif card == "XNH2":
            out += coupling("NH2", "NORTH", "NODE", split)
            found.add(card)
        else:
            out.append(line)
    if found != {"XNH1", "XNH2"}:
        raise StudyError(f"the pixel netlist lacks {', '.join(sorted({'XNH1', 'XNH2'} - found))}")
    return "\n".join(out) + "\n"


def study(corners, splits):
    pixel = load_pixel(DESIGN)
    bounds = limits()
    cases = [{"name": "r1", "label": "wide part on", "ratio": 1.0, "vgh": pixel.vgv, "source": "split"},
             {"name": "r0p1", "label": "wide part off", "ratio": 0.1, "vgh": OFF_V, "source": "split"}]
    rows = []
    for split in splits:
        for corner in corners:
            folder = FOLDER / split.name / corner
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "pixel.spice"
            netlist.write_text(split_netlist(pixel, split))
            figures = {}
            for level, amps in AMPS.items():
                figures[level] = transistor_ladder(pixel, cases, corner, BENCH_NODES, netlist=netlist,
                                                   runs=folder / level, background=amps)
            least = {ratio: min(margin(figures[level][ratio], *bounds[ratio][:2]) for level in bounds[ratio][2])
                     for ratio in ("r1", "r0p1")}
            rows.append((split, corner, figures, least))
            cells = " | ".join(f"{figures[level][ratio]:.4f}" for ratio in ("r1", "r0p1") for level in AMPS)
            print(f"| {split.about} | {corner} | {cells} | {least['r1'] * 100:+.1f}% | {least['r0p1'] * 100:+.1f}% |",
                  flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=("tt", "ss", "ff"), default=["tt", "ss", "ff"])
    parser.add_argument("--splits", nargs="+", choices=[split.name for split in SPLITS],
                        default=[split.name for split in SPLITS])
    args = parser.parse_args(argv)
    chosen = [split for split in SPLITS if split.name in args.splits]
    levels = " | ".join(f"{ratio} {level}" for ratio in ("r1", "r0p1") for level in AMPS)
    print(f"Split couplings, schematic ladder, runs under {FOLDER}")
    print(f"| split | corner | {levels} | least margin r1 | least margin r0p1 |")
    print("|---|---|" + "---|" * (2 * len(AMPS) + 2))
    try:
        study(args.corners, chosen)
    except (StudyError, RowsaError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
