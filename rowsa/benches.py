"""Testbench decks for the sign-off command."""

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
}


def render_bench(name, pixel):
    return render(f"{name}.sp.j2", pixel=pixel)
