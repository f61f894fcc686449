"""Testbench decks for the sign-off command."""

import itertools

from . import grid, settle
from .array import Shape, array_ports
from .design import RowsaError
from .fit import SIZED_CORNER
from .ladder import RATIOS, bench_ladder, grid_predictions
from .render import render

# figures each deck prints, by bench name
BENCHES = {
    "logslope": (
        "slope_1p_10p_mv",
        "slope_10p_100p_mv",
        "slope_100p_1n_mv",
        "slope_1n_10n_mv",
        "slope_min_mv",
        "slope_max_mv",
        "dark_pa",
    ),
    "ladder": ("lambda_r1", "lambda_r0p1"),
    "fpn": ("out_mv", "node_v", "emitter_na"),
    "settle": ("beta_1p", "beta_10n", *settle.FIGURES),
    "grid": tuple(f"{name}_{case}" for case in ("r1", "r0p1") for name in ("centre_uv", "x", "y", "west", "north")),
}

# figures that a bench's post script prints, not its deck
POSTED = {
    "settle": settle.FIGURES,
}

# benches that read the fit
FITTED = ("ladder", "fpn", "grid")

# emitter current of the fixed-pattern bench at its iph of 1n
FPN_EMITTER_A = 1e-9

# background of the grid bench, as emitter current at the fitted gain, and its impulse as a share of the base current
GRID_EMITTER_A = 1e-9
GRID_IMPULSE_SHARE = 0.01
# solver tolerances of the grid bench
GRID_TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"

# voltage scale over which the idle column's sink falls to zero at 0 V
IDLE_SINK_V = 0.1

# operating points of the base drive search, and its largest miss of the emitter current
SEARCHES = 10
SEARCH_TOLERANCE = 1e-3
# log step under which the drive search keeps its last slope
SECANT_STEP = 1e-2


def bench_fpn(pixel, fit):
    """One selected pixel at the base current that gives 1 nA at the fitted gain."""
    base, gain = fit.corner(SIZED_CORNER).detector(FPN_EMITTER_A)
    return render("fpn.sp.j2", pixel=pixel, nk=pixel.device("nk"), fit=fit, corner=SIZED_CORNER, base=base,
                  gain=gain)


def _port_group(net):
    """The edge ports by side, the globals together and the bases by row."""
    if net.startswith("base"):
        return net.split("_")[0]
    return net.rstrip("0123456789") if net[-1].isdigit() and net != "0" else "globals"


def bench_grid(pixel, fit, share=GRID_IMPULSE_SHARE):
    """The array under uniform light with and without an impulse, read row by row, predictions beside."""
    rows, columns, lit = grid.ROWS, grid.COLUMNS, grid.LIT
    stored = {"r1": pixel.vgh_r1, "r0p1": pixel.vgh_r0p1}
    cases = [{"name": name, "label": "Gh = Gv" if ratio == 1 else f"Gh = {ratio:g} Gv", "vgh": stored[name]}
             for name, ratio in RATIOS.items()]
    predicted = []
    for case in cases:
        for corner in fit.corners:
            horizontal, vertical, ratios = grid_predictions(pixel, fit.corner(corner), case["vgh"], GRID_EMITTER_A,
                                                            rows, columns, lit)
            figures = " ".join(f"{name} {value:.4f}" for name, value in ratios.items())
            predicted.append(f"{case['name']} at {corner}: {figures} at Gh/Gv {horizontal:.4f} (NH1) "
                             f"and {vertical:.4f} (NH2)")

    # the array's ports as nets of the deck, a line for each group
    shape = Shape(rows, columns)
    nets = ["0" if port == "AGND" else port.lower() for port in array_ports(shape)]
    ports = [list(members) for _, members in itertools.groupby(nets, _port_group)]

    neighbours = [(name, (lit[0] + step[0], lit[1] + step[1])) for name, step in grid.NEIGHBOURS.items()]
    base, gain = fit.corner(SIZED_CORNER).detector(GRID_EMITTER_A)
    return render("grid.sp.j2", pixel=pixel, nk=pixel.device("nk"), fit=fit, corner=SIZED_CORNER, base=base,
                  gain=gain, share=share, impulse=base * share, rows=rows, columns=columns, lit=lit, cases=cases,
                  array=shape.name, ports=ports, neighbours=neighbours, predicted=predicted, tolerances=GRID_TOLERANCES)


def bench_settle(pixel):
    """The settle deck, with the select edges and files that rowsa.settle reads."""
    timing = {
        "previous_fall": settle.PREVIOUS_FALL_S,
        "measured_rise": settle.MEASURED_RISE_S,
        "edge": settle.EDGE_S,
        "step": settle.STEP_S,
        "stop": settle.MEASURED_RISE_S + settle.EDGE_S + settle.WINDOW_S,
    }
    cases = []
    for measured, previous in settle.CASES:
        name = settle.case_name(measured, previous)
        idle = previous == settle.IDLE
        if idle:
            # the idle column's other pixel sits at the measured level on a row that is never selected
            label = f"{settle.SPOKEN[measured]} read from an idle column"
            other = {"row": "idle", "level": measured}
        else:
            label = f"{settle.SPOKEN[measured]} read after a {settle.SPOKEN[previous]} row"
            other = {"row": "previous", "level": previous}
        cases.append({
            "name": name,
            "label": label,
            "idle": idle,
            "pixels": [
                {"name": f"previous_{name}", **other, "target": settle.LEVELS[other["level"]]},
                {"name": f"measured_{name}", "row": "measured", "level": measured, "target": settle.LEVELS[measured]},
            ],
        })
    pixels = [one for case in cases for one in case["pixels"]]
    levels = [{"name": name} for name in settle.LEVELS]
    return render("settle.sp.j2", pixel=pixel, nk=pixel.device("nk"), keeper_a=pixel.keeper_na * 1e-9,
                  timing=timing, cases=cases, pixels=pixels, levels=levels, sink_v=IDLE_SINK_V, searches=SEARCHES,
                  tolerance=SEARCH_TOLERANCE, secant_step=SECANT_STEP, waveforms=settle.WAVEFORMS, finals=settle.FINALS)


def render_bench(name, pixel, fit=None):
    if name == "ladder":
        if fit is None:
            raise RowsaError("the ladder bench prints the tool's predictions, so it needs the fit")
        return bench_ladder(pixel, fit)
    if name == "fpn":
        if fit is None:
            raise RowsaError("the fpn bench draws its light at the fitted detector gain, so it needs the fit")
        return bench_fpn(pixel, fit)
    if name == "settle":
        return bench_settle(pixel)
    if name == "grid":
        if fit is None:
            raise RowsaError("the grid bench draws its light at the fitted detector gain and prints the "
                             "tool's predictions, so it needs the fit")
        return bench_grid(pixel, fit)
    return render(f"{name}.sp.j2", pixel=pixel)
