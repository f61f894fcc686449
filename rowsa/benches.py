"""Testbench decks for the sign-off command."""

from .design import RowsaError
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
}

# the corner whose fit sets the stored biases
SIZED_CORNER = "tt"

LADDER_NODES = 16


def ladder_cases(pixel):
    return [
        {"name": "r1", "label": "Gh = Gv", "vgh": pixel.vgh_r1},
        {"name": "r0p1", "label": "Gh = 0.1 Gv", "vgh": pixel.vgh_r0p1},
    ]


def ladder_deck(pixel, cases, nodes=LADDER_NODES, header=None, predicted=None, generator="rowsa bench ladder"):
    from .ladder import BACKGROUND_A, IMPULSE_A

    return render("ladder.sp.j2", pixel=pixel, cases=cases, nodes=nodes, header=header, predicted=predicted,
                  generator=generator, background=BACKGROUND_A, impulse=IMPULSE_A)


def predicted_line(pixel, fit):
    from .ladder import conductance_ratio, predictions

    corner = fit.corner(SIZED_CORNER)
    predicted = predictions(pixel, corner)
    ratios = {name: conductance_ratio(pixel, corner, case["vgh"]) for name, case in
              ((case["name"], case) for case in ladder_cases(pixel))}
    parts = [f"{predicted[name]:.4f} at Gh/Gv {ratios[name]:.4f}" for name in ("r1", "r0p1")]
    return f"lambda/L {' and '.join(parts)} (fit at {SIZED_CORNER}, stored biases)"


def render_bench(name, pixel, fit=None):
    if name == "ladder":
        if fit is None:
            raise RowsaError("the ladder bench prints the tool's predictions, so it needs the fit")
        return ladder_deck(pixel, ladder_cases(pixel), predicted=predicted_line(pixel, fit))
    return render(f"{name}.sp.j2", pixel=pixel)
