import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("keeper_study", ROOT / "studies" / "keeper" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CORNERS = ["tt", "ss", "ff"]
PLATE = (2.0, 2.0)
LARGE = (5.0, 5.0)


def figures(settle=200.0, after_1p=-0.3, after_10n=0.2, kick=-2.0, low=0.7, high=1.1):
    return {"settle_ns": settle, "out_2us_1p_after_1p_mv": after_1p, "out_2us_1p_after_10n_mv": after_10n,
            "kick_mv": kick, "out_low_v": low, "out_high_v": high}


def grid(point_figures):
    """Results at every corner, with the given figures at tt and quiet ones elsewhere."""
    results = []
    for (plate, keeper), at_tt in point_figures.items():
        for corner in CORNERS:
            results.append((plate, keeper, corner, at_tt if corner == "tt" else figures()))
    return results


def test_the_margins_by_hand():
    assert study.SETTLE_MARGIN_NS == pytest.approx(1400)
    assert study.BAND_MARGIN_MV == pytest.approx(0.53)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_corners_in_either_order(order):
    first = figures(settle=180, after_1p=-0.40, after_10n=0.10, kick=-3.5, low=0.66, high=1.02)
    second = figures(settle=250, after_1p=-0.20, after_10n=0.45, kick=+3.9, low=0.74, high=1.12)
    third = figures()
    runs = [("tt", first), ("ss", second), ("ff", third)][::order]
    worst, _, _ = study.summarise([(PLATE, 600.0, corner, found) for corner, found in runs], CORNERS)
    assert worst[PLATE, 600.0] == (250, 0.45, 3.9, 0.66, 1.12)


@pytest.mark.parametrize("order", [1, -1])
def test_dim_error_keeps_its_sign(order):
    values = [-0.51, 0.50][::order]
    assert study.dim_error(figures(after_1p=values[0], after_10n=values[1])) == -0.51


@pytest.mark.parametrize("settle, error, holds", [
    (1400.0, 0.53, True),
    (1400.5, 0.20, False),
    (300.0, 0.535, False),
    (300.0, -0.535, False),
])
def test_margins_either_side(settle, error, holds):
    results = grid({(PLATE, 600.0): figures(settle=settle, after_1p=error, after_10n=0.0)})
    _, passing, _ = study.summarise(results, CORNERS)
    assert ((PLATE, 600.0) in passing) is holds


def test_choice_needs_both_neighbours():
    bad = figures(after_1p=-0.9)
    lone = grid({(PLATE, 400.0): bad, (PLATE, 500.0): figures(), (PLATE, 600.0): bad})
    assert study.summarise(lone, CORNERS)[2] is None

    window = grid({(PLATE, 400.0): figures(), (PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    assert study.summarise(window, CORNERS)[2] == (PLATE, 500.0)


def test_choice_at_the_grid_edge_is_refused():
    edge = grid({(PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    assert study.summarise(edge, CORNERS)[2] is None


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_plate_wins(order):
    points = {}
    for plate in (LARGE, PLATE)[::order]:
        for keeper in (400.0, 500.0, 600.0):
            points[plate, keeper] = figures()
    assert study.summarise(grid(points), CORNERS)[2] == (PLATE, 500.0)


def test_failed_run_holds_nothing():
    results = grid({(PLATE, 400.0): figures(), (PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    results[4] = (PLATE, 500.0, "ss", {"error": ["no waveform"]})
    worst, passing, choice = study.summarise(results, CORNERS)
    assert worst[PLATE, 500.0] is None
    assert (PLATE, 500.0) not in passing
    assert choice is None


def test_missing_corner_holds_nothing():
    results = [run for run in grid({(PLATE, 500.0): figures()}) if run[2] != "ff"]
    worst, passing, _ = study.summarise(results, CORNERS)
    assert worst[PLATE, 500.0] is None
    assert not passing


def test_missing_figure_fails():
    garbled = figures()
    del garbled["out_2us_1p_after_10n_mv"]
    with pytest.raises(KeyError):
        study.summarise(grid({(PLATE, 500.0): garbled}), CORNERS)
