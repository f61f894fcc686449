"""Space constant of the diffusive ladder: closed form, NumPy solve and the transistor ladder."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .constants import TEMP_C, UT
from .design import RowsaError
from .fit import BACKGROUND_A, SIZED_CORNER, WINDOW_A
from .grid import COLUMNS, LIT, ROWS, neighbour_ratios
from .grid import solve as solve_grid
from .netlist import pixel_netlist
from .render import number, render
from .spice import RUNS, library, run

# the two ratios Gh/Gv of the specification, by the figure names of the ladder bench
RATIOS = {"r1": 1.0, "r0p1": 0.1}

# nodes of the ladder bench
BENCH_NODES = 16

# the numpy solve must meet the closed form this closely at the centre of the ladder
AGREEMENT = 0.005

# Ladder lengths of rowsa ladder. Six nodes are the fewest that give two neighbour ratios either side of the
# centre. 64 nodes, four times the widest array, still meet the closed form at Gh/Gv 100, and one corner
# runs in under 10 s.
NODES = (6, 64)


class LadderError(RowsaError):
    pass


def _check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise LadderError(f"Gh/Gv must be a positive number, got {ratio!r}")


# backgrounds of rowsa ladder, a decade past each end of the specification's 1 pA to 10 nA
BACKGROUNDS_A = (1e-13, 1e-7)

# the backgrounds of the specification's ladder rows, where the predictions are printed
PREDICTED_A = (1e-12, 1e-10, 1e-8)

# a prediction further than this from its measured figure goes on the pending list
PREDICTION_TOLERANCE = 0.25

# ngspice runs of rowsa ladder at once, as many as rowsa fit starts
RUNS_AT_ONCE = 3


def _check_background(background):
    if isinstance(background, bool) or not isinstance(background, (int, float)) or not math.isfinite(background) \
            or background <= 0:
        raise LadderError(f"the background must be a positive current in A, got {background!r}")
    low, high = BACKGROUNDS_A
    if not low * (1 - 1e-9) <= background <= high * (1 + 1e-9):
        raise LadderError(f"--background {background:g} A is outside {low:g} to {high:g} A")


def _check_nodes(nodes):
    if nodes < NODES[0]:
        raise LadderError(f"a ladder of {nodes} nodes is too short to read a decay either side of its centre")


def decay(ratio):
    """r of the infinite ladder, from r + 1/r = 2 + Gv/Gh."""
    _check_ratio(ratio)
    b = 2 + 1 / ratio
    return (b - math.sqrt(b * b - 4)) / 2


def closed_form(ratio):
    return -1 / math.log(decay(ratio))


def continuum(ratio):
    """The assignment's approximation lambda/L = sqrt(Gh/Gv), for comparison only."""
    _check_ratio(ratio)
    return math.sqrt(ratio)


def ratio_for(space_constant):
    """Gh/Gv that gives a space constant in nodes on the infinite ladder."""
    if isinstance(space_constant, bool) or not isinstance(space_constant, (int, float)) \
            or not math.isfinite(space_constant) or space_constant <= 0:
        raise LadderError(f"lambda/L must be a positive number of nodes, got {space_constant!r}")
    r = math.exp(-1 / space_constant)
    return 1 / (r + 1 / r - 2)


def centre(nodes):
    """Node (counted from 1) that carries the impulse."""
    return nodes // 2


def solve(nodes, ratio, impulse=None):
    """Rise of each node's NV current for a unit impulse, on the linear ladder with open ends.

    The ladder is the linear grid of one row, with Gv = 1, so only Gh/Gv matters.
    """
    _check_ratio(ratio)
    _check_nodes(nodes)
    impulse = centre(nodes) if impulse is None else impulse
    return solve_grid(1, nodes, ratio, lit=(0, impulse - 1))[0]


def side_decays(rises, middle, span=2):
    """Mean ratio of neighbouring rises on each side of the impulse at node middle (from 1)."""
    rises = [float(value) for value in rises]
    first, last = middle - span, middle + span
    if first < 1 or last > len(rises):
        raise LadderError(f"nodes {first} to {last} are needed around node {middle}, "
                          f"but the ladder has {len(rises)}")
    used = rises[first - 1:last]
    if not all(math.isfinite(value) and value > 0 for value in used):
        raise LadderError(f"the rises at nodes {first} to {last} are not all positive: {used}")
    index = middle - 1
    right = [rises[index + step + 1] / rises[index + step] for step in range(span)]
    left = [rises[index - step - 1] / rises[index - step] for step in range(span)]
    for side, ratios in (("east", right), ("west", left)):
        if not all(0 < value < 1 for value in ratios):
            raise LadderError(f"the rises do not decay {side} of node {middle}: ratios {ratios}")
    return sum(left) / span, sum(right) / span


def space_constant(rises, middle, span=2):
    """lambda/L = -1/ln of the mean neighbour ratio over both sides, as the ladder bench takes it."""
    left, right = side_decays(rises, middle, span)
    return -1 / math.log((left + right) / 2)


def numpy_constant(nodes, ratio):
    return space_constant(solve(nodes, ratio), centre(nodes))


def agrees(nodes, ratio):
    """The numpy solve and the closed form, and whether they meet within AGREEMENT."""
    solved = numpy_constant(nodes, ratio)
    closed = closed_form(ratio)
    return solved, closed, abs(solved / closed - 1) <= AGREEMENT


# from the fit and the stored biases

def light_name(current):
    """A light level as a designer says it, such as 100 pA."""
    for unit, scale in (("nA", 1e-9), ("pA", 1e-12)):
        if current >= scale * (1 - 1e-9):
            return f"{current / scale:.3g} {unit}"
    return f"{current:g} A"


def bias_for(pixel, corner_fit, ratio, coupling="nh1"):
    """VGH - VGV for a ratio Gh/Gv, from the fitted kappa and the design's W/L."""
    _check_ratio(ratio)
    nv = pixel.device("nv")
    nh = pixel.device(coupling)
    return UT / corner_fit.kappa * math.log(ratio * (nv.w / nv.l) / (nh.w / nh.l))


def light_ratio(pixel, corner_fit, vgh, light, coupling="nh1"):
    """Gh/Gv at a light level: the coupling's conductance at Vds = 0 over NV's source conductance."""
    nh = pixel.device(coupling)
    return corner_fit.coupling(vgh, light, nh.w / nh.l)


def predictions(pixel, corner_fit, light):
    """Predicted Gh/Gv and lambda/L of the ladder bench at each stored bias and one light level."""
    biases = {"r1": pixel.vgh_r1, "r0p1": pixel.vgh_r0p1}
    ratios = {name: light_ratio(pixel, corner_fit, vgh, light) for name, vgh in biases.items()}
    return {name: (ratio, closed_form(ratio)) for name, ratio in ratios.items()}


def grid_predictions(pixel, corner_fit, vgh, light, rows=ROWS, columns=COLUMNS, lit=LIT):
    """Gh/Gv of NH1 and NH2 at one VGH and light level, and the neighbour ratios the linear grid gives."""
    horizontal = light_ratio(pixel, corner_fit, vgh, light, "nh1")
    vertical = light_ratio(pixel, corner_fit, vgh, light, "nh2")
    return horizontal, vertical, neighbour_ratios(solve_grid(rows, columns, horizontal, lit, vertical), lit)


def missed(measured, predicted):
    """Whether a measured figure lies more than PREDICTION_TOLERANCE off its prediction."""
    return abs(measured / predicted - 1) > PREDICTION_TOLERANCE


def gate_bias_in_reach(pixel, corner, delta_v, what):
    """The fitted law is used only across the decade either side of the background it was fitted at."""
    factor = math.exp(corner.kappa * delta_v / UT)
    low, high = WINDOW_A[0] / BACKGROUND_A, WINDOW_A[1] / BACKGROUND_A
    if not low * (1 - 1e-9) <= factor <= high * (1 + 1e-9):
        raise LadderError(f"{what} needs VGH - VGV = {delta_v * 1e3:.1f} mV at {corner.corner}, which moves NH's "
                        f"current per square by {factor:.3g} times, outside {low:g} to {high:g} (the fit covers "
                        f"{WINDOW_A[0]:.3g} to {WINDOW_A[1]:.3g} A about NV's {BACKGROUND_A:.3g} A)")
    vgh = pixel.vgv + delta_v
    if not 0 <= vgh <= pixel.avdd:
        raise LadderError(f"{what} needs VGH = {vgh:.4f} V at {corner.corner}, outside 0 to AVDD ({pixel.avdd} V)")



# the transistor ladder

def _case_name(ratio, index):
    for name, value in RATIOS.items():
        if math.isclose(ratio, value, rel_tol=1e-9):
            return name
    return f"c{index}"


def ladder_cases(pixel, fit, ratios, sized_corner):
    """One case a ratio, at the stored VGH for the specification's ratios and from the fit otherwise.

    A ratio biased from the fit must stay inside the fit's window and keep VGH on the supply."""
    stored = {"r1": pixel.vgh_r1, "r0p1": pixel.vgh_r0p1}
    cases = []
    for index, ratio in enumerate(ratios):
        _check_ratio(ratio)
        name = _case_name(ratio, index)
        if name in stored:
            vgh, source = stored[name], "stored"
        else:
            corner = fit.corner(sized_corner)
            delta = bias_for(pixel, corner, ratio)
            gate_bias_in_reach(pixel, corner, delta, f"--ratio {ratio:g}")
            vgh, source = pixel.vgv + delta, f"fit at {sized_corner}"
        cases.append({"name": name, "label": f"Gh/Gv = {ratio:g}", "ratio": ratio, "vgh": round(vgh, 4),
                      "source": source})
    return cases


def ladder_deck(pixel, cases, nodes=BENCH_NODES, header=None, predicted=None, generator="rowsa bench ladder"):
    return render("ladder.sp.j2", pixel=pixel, cases=cases, nodes=nodes, header=header, predicted=predicted,
                  generator=generator)


def bench_ladder(pixel, fit):
    """The sign-off deck: both ratios of the specification at their stored VGH, predictions beside.

    signoff sets the background of each row, so the deck prints the prediction of every light level of the rows
    for every fitted corner, and the reader takes the line of the run.
    """
    # the stored biases were sized at this corner, so a fit without it did not make them
    fit.corner(SIZED_CORNER)
    cases = ladder_cases(pixel, fit, list(RATIOS.values()), SIZED_CORNER)
    predicted = []
    for light in PREDICTED_A:
        for name, corner in fit.corners.items():
            parts = []
            for case in cases:
                ratio = light_ratio(pixel, corner, case["vgh"], light)
                parts.append(f"lambda_{case['name']} {closed_form(ratio):.4f} at Gh/Gv {ratio:.4f}")
            predicted.append(f"{light_name(light)} at {name}: {' and '.join(parts)}")
    return ladder_deck(pixel, cases, predicted=predicted)


def ladder_header(pixel, corner, netlist, background=BACKGROUND_A):
    return "\n".join([
        f'.lib "{library(pixel.kit)}" {corner}',
        f".temp {TEMP_C:g}",
        f".param vdd = {pixel.avdd:g}",
        f".param background = {number(background)}",
        f'.include "{netlist}"',
    ])


def transistor_ladder(pixel, cases, corner, nodes, netlist=None, runs=None, background=BACKGROUND_A):
    """lambda/L of each case from the ladder deck in ngspice at one corner and uniform light."""
    runs = Path(runs or RUNS)
    name = f"ladder-{corner}-{number(background)}"
    folder = runs / name
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "pixel.spice"
        netlist.write_text(pixel_netlist(pixel))
    elif not Path(netlist).is_file():
        raise LadderError(f"{netlist}: no such netlist")
    header = ladder_header(pixel, corner, Path(netlist).resolve(), background)
    deck = ladder_deck(pixel, cases, nodes=nodes, header=header, generator="rowsa ladder")
    values = run(name, deck, [f"lambda_{case['name']}" for case in cases], runs=runs)
    return {case["name"]: values[f"lambda_{case['name']}"] for case in cases}


def ladder_table(pixel, fit, nodes, ratios, corners, sized_corner, netlist=None, runs=None,
                 backgrounds=PREDICTED_A):
    """The four ways side by side at each background, and whether every numpy solve meets its closed form."""
    _check_nodes(nodes)
    if nodes > NODES[1]:
        raise LadderError(f"a ladder of {nodes} nodes is longer than rowsa ladder runs (--nodes {NODES[0]} to "
                          f"{NODES[1]})")
    if netlist is not None and not Path(netlist).is_file():
        raise LadderError(f"{netlist}: no such netlist")
    backgrounds = tuple(dict.fromkeys(backgrounds))
    for background in backgrounds:
        _check_background(background)
    cases = ladder_cases(pixel, fit, ratios, sized_corner)
    fits = {corner: fit.corner(corner) for corner in corners}
    jobs = [(corner, background) for corner in corners for background in backgrounds]
    with ThreadPoolExecutor(max_workers=min(len(jobs), RUNS_AT_ONCE)) as pool:
        futures = {job: pool.submit(transistor_ladder, pixel, cases, job[0], nodes, netlist, runs, job[1])
                   for job in jobs}
    measured = {job: future.result() for job, future in futures.items()}

    source = netlist or f"the schematic pixel of {pixel.path}"
    lines = [
        f"rowsa ladder: {nodes} nodes, impulse at node {centre(nodes)}, "
        f"background {', '.join(number(background) for background in backgrounds)} A, {source}, fit {fit.path}",
        "",
        "| Gh/Gv asked (S/S) | corner | VGH (V) | background (A) | Gh/Gv at VGH and background, predicted (S/S) "
        "| lambda/L closed form, predicted (nodes) | lambda/L sqrt(Gh/Gv), predicted (nodes) "
        "| lambda/L NumPy solve, predicted (nodes) | lambda/L transistor ladder in ngspice, measured (nodes) "
        "| measured off the closed form (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses = []
    for case in cases:
        for corner in corners:
            for background in backgrounds:
                figure = measured[(corner, background)][case["name"]]
                start = f"| {case['ratio']:g} | {corner} | {case['vgh']:.4f} {case['source']} | {number(background)} |"
                if not PREDICTED_A[0] * (1 - 1e-9) <= background <= PREDICTED_A[-1] * (1 + 1e-9):
                    lines.append(f"{start} not fitted | - | - | - | {figure:.4f} | - |")
                    continue
                ratio = light_ratio(pixel, fits[corner], case["vgh"], background)
                solved, closed, close = agrees(nodes, ratio)
                if not close:
                    misses.append(f"Gh/Gv {case['ratio']:g} at {corner} and {number(background)} A: numpy "
                                  f"{solved:.4f} against closed form {closed:.4f}")
                off = f"{(figure / closed - 1) * 100:+.1f}" + (" miss" if missed(figure, closed) else "")
                lines.append(f"{start} {ratio:.4f} | {closed:.4f} | {continuum(ratio):.4f} | {solved:.4f} | "
                             f"{figure:.4f} | {off} |")
    return "\n".join(lines) + "\n", misses
