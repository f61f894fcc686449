"""rowsa size pixel: biases, sizes and predicted figures of the pixel from the device fit."""

import math
import re
from dataclasses import dataclass

from .design import RowsaError, load_pixel
from .fit import SIZED_CORNER
from .ladder import (NODES, PREDICTED_A, RATIOS, LadderError, bias_for, continuum, gate_bias_in_reach, light_name,
                     predictions, ratio_for)
from .layout.canvas import LayoutError
from .render import write_atomic

# the top of the log slope rows, and the weak-inversion bound NV must keep there at ss
TOP_CURRENT_A = 10e-9
WEAK_FRACTION = 0.1
WEAK_CORNER = "ss"

# the assignment's 4 decades in 300 mV, printed beside the prediction only
ASSIGNMENT_SLOPE_MV = 75.0

DECADE_NAMES = ("1 to 10 pA", "10 to 100 pA", "100 pA to 1 nA", "1 to 10 nA")

# A space constant longer than the longest ladder can't be measured by rowsa ladder, and one of a tenth of
# a node asks for a Gh/Gv of 5e-5, far under anything the fit can bias for.
LAMBDA_NODES = (0.1, float(NODES[1]))

# The layout keeps four emitter columns and only pads a wider cell, so past twice the specified 20 um
# the pitch only lowers the fill.
PITCH_MAX_UM = 40.0


class SizeError(RowsaError):
    pass


@dataclass(frozen=True)
class CornerSizing:
    corner: str
    kappa: float
    requested_mv: float
    ratio_mv: dict
    light: dict
    top_share: float
    least_nv_w_over_l: float
    slope_mv: tuple


def check_gate_bias(pixel, corner, delta_v, what):
    try:
        gate_bias_in_reach(pixel, corner, delta_v, what)
    except LadderError as error:
        raise SizeError(str(error)) from None


def size_corner(pixel, corner, space_constant):
    requested = ratio_for(space_constant)
    requested_v = bias_for(pixel, corner, requested)
    check_gate_bias(pixel, corner, requested_v, f"lambda/L {space_constant:g}")
    ratio_v = {}
    for name, ratio in RATIOS.items():
        ratio_v[name] = bias_for(pixel, corner, ratio)
        check_gate_bias(pixel, corner, ratio_v[name], f"Gh/Gv {ratio:g}")

    light = {level: predictions(pixel, corner, level) for level in PREDICTED_A}

    nv = pixel.device("nv")
    per_square = corner.specific_a / (nv.w / nv.l)
    top_share = TOP_CURRENT_A / corner.specific_a
    least = TOP_CURRENT_A / (WEAK_FRACTION * per_square)
    return CornerSizing(corner.corner, corner.kappa, requested_v * 1e3, {k: v * 1e3 for k, v in ratio_v.items()},
                        light, top_share, least, corner.slope_mv)


def check_options(space_constant, pitch_um):
    low, high = LAMBDA_NODES
    if not low <= space_constant <= high:
        raise SizeError(f"--lambda-nodes {space_constant:g} is outside {low:g} to {high:g} nodes")
    if not 0 < pitch_um <= PITCH_MAX_UM:
        raise SizeError(f"--pitch-um {pitch_um:g} must be more than 0 and at most {PITCH_MAX_UM:g} um")


def cell_at(pixel, pitch_um):
    """The drawing at a pitch, which must hold the cell the layout writer draws for the design."""
    from .layout.pixel import geometry

    # at its own pitch a fault is the design file's, and it is reported as such
    geometry(pixel)
    try:
        shape = geometry(pixel, pitch_um)
    except LayoutError as error:
        reason = str(error).removeprefix(f"{pixel.path}: ")
        raise SizeError(f"--pitch-um {pitch_um:g}: the cell can't be drawn at this pitch ({reason})") from None
    if shape.width_um > pitch_um + 1e-9 or shape.height_um > pitch_um + 1e-9:
        raise SizeError(f"--pitch-um {pitch_um:g}: the devices need a {shape.width_um:g} x {shape.height_um:g} "
                        f"um cell, over the {pitch_um:g} um pitch")
    return shape


def size_pixel(pixel, fit, space_constant, pitch_um, corners=None):
    check_options(space_constant, pitch_um)
    corners = corners or tuple(fit.corners)
    sizing = {name: size_corner(pixel, fit.corner(name), space_constant) for name in corners}

    weak = sizing.get(WEAK_CORNER) or size_corner(pixel, fit.corner(WEAK_CORNER), space_constant)
    if weak.top_share > WEAK_FRACTION:
        nv = pixel.device("nv")
        raise SizeError(f"NV at {nv.w:g}/{nv.l:g} um carries {TOP_CURRENT_A:.3g} A at {weak.top_share:.3f} of its "
                        f"specific current at {WEAK_CORNER}, above the weak-inversion limit of {WEAK_FRACTION} "
                        f"(W/L must be at least {weak.least_nv_w_over_l:.3g})")

    shape = cell_at(pixel, pitch_um)

    sized = fit.corner(SIZED_CORNER)
    stored = {
        "vgv": pixel.vgv,
        "vgh_r1": round(pixel.vgv + bias_for(pixel, sized, RATIOS["r1"]), 4),
        "vgh_r0p1": round(pixel.vgv + bias_for(pixel, sized, RATIOS["r0p1"]), 4),
    }
    return sizing, shape, stored


def table(pixel, fit, space_constant, sizing, shape, stored):
    corners = list(sizing)

    def row(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    def each(form):
        return [form(sizing[name]) for name in corners]

    lines = [
        f"rowsa size pixel: {pixel.path} with {fit.path}, lambda/L {space_constant:g} nodes, "
        f"{shape.pitch_um:g} um pitch",
        "",
        row("", corners),
        "|---|" + "---|" * len(corners),
        row("kappa, fitted", each(lambda s: f"{s.kappa:.4f}")),
        row(f"VGH - VGV for lambda/L {space_constant:g}, predicted (mV)", each(lambda s: f"{s.requested_mv:.1f}")),
        row("VGH - VGV at Gh = Gv, predicted (mV)", each(lambda s: f"{s.ratio_mv['r1']:.1f}")),
        row("VGH - VGV at Gh = 0.1 Gv, predicted (mV)", each(lambda s: f"{s.ratio_mv['r0p1']:.1f}")),
    ]
    for name, spoken in (("r1", "Gh = Gv"), ("r0p1", "Gh = 0.1 Gv")):
        for level in PREDICTED_A:
            where = f"at the stored VGH for {spoken} and {light_name(level)}"
            lines.append(row(f"Gh/Gv {where}, predicted (S/S)",
                             each(lambda s: f"{s.light[level][name][0]:.4f}")))
            lines.append(row(f"lambda/L {where}, predicted (nodes)",
                             each(lambda s: f"{s.light[level][name][1]:.4f}")))
    middle = PREDICTED_A[len(PREDICTED_A) // 2]
    lines += [
        row(f"sqrt(Gh/Gv) at the same biases and {light_name(middle)}, predicted by the assignment (nodes)",
            each(lambda s: f"{continuum(s.light[middle]['r1'][0]):.4f}, "
                           f"{continuum(s.light[middle]['r0p1'][0]):.4f}")),
        row(f"NV at {TOP_CURRENT_A:.0e} A, share of the specific current, predicted (A/A)",
            each(lambda s: f"{s.top_share:.4f}")),
        row("least NV W/L for a share of 0.1, predicted (um/um)", each(lambda s: f"{s.least_nv_w_over_l:.3f}")),
    ]
    for index, name in enumerate(DECADE_NAMES):
        lines.append(row(f"log slope {name}, predicted (mV/decade)", each(lambda s: f"{s.slope_mv[index]:.1f}")))
    lines.append(row("log slope, assignment (4 decades in 300 mV) (mV/decade)",
                     [f"{ASSIGNMENT_SLOPE_MV:.1f}"] * len(corners)))

    sizes = ", ".join(f"{name.upper()} {pixel.device(name).w:g}/{pixel.device(name).l:g}"
                      for name in ("nv", "nh1", "nh2", "nsf", "nsel"))
    lines += [
        "",
        f"devices (W/L um): {sizes}",
        f"cell: {shape.width_um:g} x {shape.height_um:g} um, {shape.emitters} emitters, "
        f"{shape.exposed_um2:.2f} of {shape.emitter_um2:.2f} um2 exposed, predicted fill {shape.fill_pct:.2f}%",
        f"stored biases (sized at {SIZED_CORNER}): VGV {stored['vgv']:.4f} V, VGH {stored['vgh_r1']:.4f} V "
        f"at Gh = Gv, {stored['vgh_r0p1']:.4f} V at Gh = 0.1 Gv",
    ]
    return "\n".join(lines) + "\n"


def write_biases(path, stored):
    """Put the biases into the [bias] table of the design file and leave every other line as it is."""
    text = open(path, encoding="utf-8").read()
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "[bias]")
    except StopIteration:
        raise SizeError(f"{path}: has no [bias] table to write into") from None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lstrip().startswith("[")),
               len(lines))
    # comments and blank lines just above the next header belong to that table
    tail = end
    while tail > start + 1 and (not lines[tail - 1].strip() or lines[tail - 1].lstrip().startswith("#")):
        tail -= 1

    def key(line):
        match = re.match(r"\s*(\w+)\s*=", line)
        return match.group(1) if match else None

    # a stored key is rewritten on its own line, and a new one goes after the last of them
    body = lines[start + 1:tail]
    last = None
    for index, line in enumerate(body):
        if key(line) in stored:
            body[index] = f"{key(line)} = {stored[key(line)]:.4f}"
            last = index
    missing = [f"{name} = {value:.4f}" for name, value in stored.items() if name not in map(key, body)]
    at = len(body) if last is None else last + 1
    body[at:at] = missing
    following = lines[tail:end]
    if end < len(lines) and (not following or following[0].strip()):
        following = [""] + following
    lines[start + 1:end] = body + following
    write_atomic(path, "\n".join(lines) + "\n")
    load_pixel(path)
