import importlib.util
from pathlib import Path

import pytest

from rowsa import settle

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("keeper_study", ROOT / "studies" / "keeper" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CORNERS = ["tt", "ss", "ff"]
PLATE = (2.0, 2.0)
LARGE = (5.0, 5.0)


DIM_CASES = [name for name in settle.CASE_NAMES if name.startswith("1p_")]


def figures(settle=200.0, after_1p=-0.3, after_10n=0.2, kick=-2.0, low=0.7, high=1.1):
    found = {"settle_ns": settle, "kick_mv": kick, "out_low_v": low, "out_high_v": high}
    found.update({f"out_2us_{name}_mv": 0.0 for name in DIM_CASES})
    found.update({"out_2us_1p_after_1p_mv": after_1p, "out_2us_1p_after_10n_mv": after_10n})
    return found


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
    assert study.summarise(lone, CORNERS)[2] == set()

    window = grid({(PLATE, 400.0): figures(), (PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    assert study.summarise(window, CORNERS)[2] == {(PLATE, 500.0)}


def test_choice_at_the_grid_edge_is_refused():
    edge = grid({(PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    assert study.summarise(edge, CORNERS)[2] == set()


@pytest.mark.parametrize("name", DIM_CASES)
def test_every_dim_case_counts_in_the_dim_error(name):
    found = figures(after_1p=-0.10, after_10n=0.20)
    found[f"out_2us_{name}_mv"] = 0.60
    assert study.dim_error(found) == 0.60

    results = grid({(PLATE, 600.0): found})
    _, passing, _ = study.summarise(results, CORNERS)
    assert not passing


def node(supply_na, node_ff, node_ns):
    return {"supply_na": supply_na, "node_ff": node_ff, "node_ns": node_ns}


def test_power_and_time_constant_by_hand():
    # 600 nA from 3.3 V is 1.98 uW; 81 fF on 38.6 pS (1 pA over kT/q) is 2.10 ms
    power_uw, tau_ms = study.cost({"tt": node(600.0, 81.0, 0.0386)})
    assert power_uw == pytest.approx(1.98)
    assert tau_ms == pytest.approx(2.098, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_cost_is_the_worst_corner_in_either_order(order):
    corners = [("tt", node(600.0, 81.0, 0.040)), ("ff", node(610.0, 75.0, 0.050)), ("ss", node(590.0, 88.0, 0.035))]
    power_uw, tau_ms = study.cost(dict(corners[::order]))
    assert power_uw == pytest.approx(3.3 * 0.610)
    assert tau_ms == pytest.approx(88.0 / 0.035 * 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_least_power_times_time_constant_wins(order):
    # the large plate at a fifth of the current is slower by less than five times, so it wins
    costs = {(PLATE, 600.0): (1.98, 2.1), (LARGE, 100.0): (0.33, 4.0)}
    eligible = [(PLATE, 600.0), (LARGE, 100.0)][::order]
    assert study.choose(set(eligible), costs) == (LARGE, 100.0)

    costs[LARGE, 100.0] = (0.33, 12.7)
    assert study.choose(set(eligible), costs) == (PLATE, 600.0)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_cost_goes_to_the_smaller_plate(order):
    costs = {(PLATE, 500.0): (1.0, 2.0), (LARGE, 500.0): (2.0, 1.0)}
    eligible = [(PLATE, 500.0), (LARGE, 500.0)][::order]
    assert study.choose(set(eligible), costs) == (PLATE, 500.0)


def test_choice_without_figures_fails():
    with pytest.raises(KeyError):
        study.choose({(PLATE, 500.0)}, {})
    assert study.choose(set(), {}) is None


def test_node_deck_reads_power_with_the_row_off():
    assert "alter vsel dc = 0" in study.NODE_DECK
    assert "alter icolumn dc = 0" in study.NODE_DECK
    # the keeper's reference has its own supply, so AVDD carries the pixel alone
    assert "Ikeeper bias vkeep" in study.NODE_DECK


def test_failed_run_holds_nothing():
    results = grid({(PLATE, 400.0): figures(), (PLATE, 500.0): figures(), (PLATE, 600.0): figures()})
    results[4] = (PLATE, 500.0, "ss", {"error": ["no waveform"]})
    worst, passing, choice = study.summarise(results, CORNERS)
    assert worst[PLATE, 500.0] is None
    assert (PLATE, 500.0) not in passing
    assert choice == set()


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
