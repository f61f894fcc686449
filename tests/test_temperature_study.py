import importlib.util
import math
from pathlib import Path

import pytest

from rowsa.ladder import closed_form

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("temperature_study", ROOT / "studies" / "temperature" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

NAMES = ["lambda_r1", "lambda_r0p1", "lambda_ptat", "nv_centre_a"]
GOOD = "lambda_r1 = 1.07424\nlambda_r0p1 = 0.408345\nlambda_ptat = 0.408345\nnv_centre_a = 1.0005E-10\n"


# prediction

def test_prediction_at_minus_40_by_hand(pixel, fit):
    # kT/q = 8.617333e-5 V/K x 233.15 K = 20.0913 mV
    # Gh/Gv = exp(0.528665 x -112.7 mV / 20.0913 mV) = exp(-2.96549) = 0.0515353
    # r + 1/r = 2 + 1 / 0.0515353 = 21.40417, so r = 0.0468223 and lambda/L = -1/ln r = 0.326648
    ratio, space = study.predicted(pixel, fit.corner("tt").kappa, 2.8873, -40.0)
    assert ratio == pytest.approx(0.0515353, rel=1e-5)
    assert space == pytest.approx(0.326648, rel=1e-5)


def test_prediction_at_the_fit_temperature_is_the_tools(pixel, fit):
    _, space = study.predicted(pixel, fit.corner("tt").kappa, pixel.vgh_r0p1, 27.0)
    assert space == pytest.approx(0.4034, abs=1e-4)


def test_equal_gates_hold_at_every_temperature(pixel, fit):
    for celsius in (-40.0, 27.0, 85.0):
        ratio, space = study.predicted(pixel, fit.corner("ff").kappa, pixel.vgh_r1, celsius)
        assert ratio == pytest.approx(1.0)
        assert space == pytest.approx(closed_form(1.0))


def test_offsets_for_a_tenth_by_hand(pixel, fit):
    # UT / kappa x ln 0.1 at 233.15, 300.15 and 358.15 K, and k/q / kappa x ln 0.1 per kelvin
    kappa = fit.corner("tt").kappa
    assert study.offset_for(pixel, kappa, 0.1, -40.0) == pytest.approx(-0.0875071, rel=1e-5)
    assert study.offset_for(pixel, kappa, 0.1, 27.0) == pytest.approx(-0.1126539, rel=1e-5)
    assert study.offset_for(pixel, kappa, 0.1, 85.0) == pytest.approx(-0.1344228, rel=1e-5)
    assert study.offset_tempco(pixel, kappa, 0.1) == pytest.approx(-0.375325e-3, rel=1e-5)


def test_ptat_bias_scales_the_stored_offset(pixel):
    # -112.7 mV x 233.15 / 300.15 = -87.54 mV, and x 358.15 / 300.15 = -134.48 mV
    assert study.ptat_vgh(pixel, 27.0) == pytest.approx(pixel.vgh_r0p1)
    assert study.ptat_vgh(pixel, -40.0) == pytest.approx(2.9125)
    assert study.ptat_vgh(pixel, 85.0) == pytest.approx(2.8655)


def test_kappa_read_from_an_ideal_ladder(pixel):
    # a ladder that follows the gate law exactly gives back the kappa it was made with
    ut = 8.617333262e-5 * 358.15
    ratio = math.exp(0.55 * (pixel.vgh_r0p1 - pixel.vgh_r1) / ut)
    assert study.kappa_read(pixel, 85.0, closed_form(1.0), closed_form(ratio)) == pytest.approx(0.55, rel=1e-9)


# figures from ngspice

def test_figures_read():
    found = study.read_figures(GOOD, NAMES)
    assert found["lambda_r1"] == pytest.approx(1.07424)
    assert found["nv_centre_a"] == pytest.approx(100.05e-12)


@pytest.mark.parametrize("text", [
    GOOD.replace("lambda_ptat = 0.408345\n", ""),
    GOOD.replace("nv_centre_a = 1.0005E-10\n", "nv_centre_a =\n"),
    GOOD.replace("0.408345\nlambda_ptat", "0.4o8345\nlambda_ptat"),
    GOOD.replace("1.07424", "nan"),
    GOOD.replace("1.07424", "inf"),
    GOOD + "lambda_r1 = 1.1\n",
    "",
], ids=["missing", "empty", "garbled", "nan", "inf", "twice", "no output"])
def test_bad_figures_stop_the_study(text):
    with pytest.raises(study.StudyError):
        study.read_figures(text, NAMES)


# worst corner

def row(corner, measured, predicted=0.4034, celsius=85.0, case="r0p1"):
    return study.Row(celsius, corner, case, 2.8873, 0.1, predicted, measured)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_miss_either_way(order):
    rows = [row("tt", 0.4100), row("ss", 0.3900), row("ff", 0.4150)][::order]
    assert study.worst(rows).corner == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_is_the_same_either_way(order):
    rows = [row("tt", 1.25, predicted=1.0), row("ff", 0.75, predicted=1.0)][::order]
    assert abs(rows[0].error) == abs(rows[1].error)
    assert study.worst(rows).corner == "ff"


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


# the held offset

@pytest.mark.parametrize("order", [1, -1])
def test_held_vgh_on_an_exponential_ladder(order):
    # Gh/Gv = exp(20 (VGH - 3)) gives back the VGH of the target exactly, whatever order the grid is in
    vghs = [2.85, 2.86, 2.87, 2.88, 2.89]
    spaces = [closed_form(math.exp(20 * (vgh - 3.0))) for vgh in vghs]
    target = closed_form(math.exp(20 * (2.8737 - 3.0)))
    assert study.held_vgh(vghs[::order], spaces[::order], target) == pytest.approx(2.8737, abs=1e-9)


def test_held_vgh_outside_the_grid_fails():
    vghs = [2.86, 2.87, 2.88]
    spaces = [closed_form(math.exp(20 * (vgh - 3.0))) for vgh in vghs]
    with pytest.raises(study.StudyError):
        study.held_vgh(vghs, spaces, closed_form(0.5))
