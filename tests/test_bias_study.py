import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from rowsa.netlist import pixel_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("bias_study", ROOT / "studies" / "log_slope" / "bias.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CORNERS = ["tt", "ss", "ff"]


# NV's drain on its own port

def test_schematic_drain_split(pixel):
    text, instance = study.split_drain(pixel_netlist(pixel))
    assert instance == "xnv"
    assert ".subckt pixel NODE WEST NORTH SEL OUT VGV VGH VKEEP AVDD AGND BASE NVDRAIN" in text
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [card[1] for card in cards if card[0] == "XNV"] == ["NVDRAIN"]
    # NSF keeps AVDD
    assert [card[1] for card in cards if card[0] == "XNSF"] == ["AVDD"]


def test_extracted_drain_split():
    text, instance = study.split_drain((CASES / "extracted_nv.spice").read_text())
    assert instance == "x12"
    assert "X12 NVDRAIN VGV__label3xt0 NODE__label0xt10" in text
    assert "X3 AVDD__label6xt0" in text


@pytest.mark.parametrize("case", ["extracted_no_nv.spice", "extracted_two_nv.spice", "extracted_nv_off_avdd.spice"])
def test_drain_split_refuses(case):
    with pytest.raises(study.StudyError):
        study.split_drain((CASES / case).read_text())


def test_drain_split_needs_the_cell():
    text = (CASES / "extracted_nv.spice").read_text().replace(".subckt pixel", ".subckt other")
    with pytest.raises(study.StudyError, match="subckt pixel"):
        study.split_drain(text)


# decades and their extremes

def test_decades_from_nodes():
    nodes = {"1p": 2115.0, "10p": 2040.0, "100p": 1950.0, "1n": 1858.0, "10n": 1766.0}
    assert study.decades(nodes) == pytest.approx((75.0, 90.0, 92.0, 92.0))


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_either_order(order):
    values = [(60.0, 71.5, 69.0, 70.5), (52.0, 66.0, 70.4, 69.9), (49.9, 55.0, 60.0, 65.0)][::order]
    greatest, least = study.extremes(dict(zip(CORNERS, values)), CORNERS)
    assert greatest == (71.5, "tt" if order == 1 else "ff")
    assert least == (49.9, "ff" if order == 1 else "tt")


def test_extremes_missing_corner_fails():
    with pytest.raises(study.StudyError, match="ff"):
        study.extremes({"tt": (60.0,) * 4, "ss": (61.0,) * 4}, CORNERS)


@pytest.mark.parametrize("garbled", [(60.0, 61.0, 62.0), (60.0, math.nan, 62.0, 63.0)])
def test_extremes_garbled_fails(garbled):
    with pytest.raises(study.StudyError):
        study.extremes({"tt": garbled, "ss": (61.0,) * 4, "ff": (62.0,) * 4}, CORNERS)


def test_agreement_either_side():
    bench = (77.40, 89.77, 92.37, 91.56)
    assert study.agree((77.50, 89.77, 92.37, 91.56), bench) == pytest.approx(0.10)
    with pytest.raises(study.StudyError):
        study.agree((77.40, 89.77, 92.37, 91.45), bench)
    with pytest.raises(study.StudyError):
        study.agree((77.40, 89.77, 92.37), bench)


# NV alone: where its decades turn steeper than the limit

def kinked_sweep(knee_a, below_mv, above_mv):
    """Source voltage against current with one slope under the knee and another over it."""
    current = np.logspace(-15, -7, 801)[::-1]
    decades = np.log10(current / knee_a)
    voltage = 2.0 - np.where(decades < 0, below_mv, above_mv) * decades / 1e3
    return voltage, current


def test_knee_found():
    centres, slopes = study.decade_slopes(*kinked_sweep(2e-12, 47.0, 94.0))
    assert slopes[0] == pytest.approx(47.0, abs=0.01)
    assert slopes[-1] == pytest.approx(94.0, abs=0.01)
    kind, current = study.first_steeper(centres, slopes, 70.0)
    assert kind == "at"
    # the decade centred on the knee is half and half, 70.5 mV
    assert math.log10(current / 2e-12) == pytest.approx(-0.011, abs=0.002)


@pytest.mark.parametrize("slopes, kind", [
    ([69.9, 70.0, 70.1], "at"),
    ([69.9, 70.0, 70.0], "above"),
    ([70.1, 69.0, 68.0], "below"),
    ([60.0, 80.0, 60.0], "at"),
])
def test_first_steeper_either_side(slopes, kind):
    centres = [1e-12, 1e-11, 1e-10]
    assert study.first_steeper(centres, slopes, 70.0)[0] == kind


def test_first_steeper_takes_the_lowest_crossing():
    kind, current = study.first_steeper([1e-12, 1e-11, 1e-10, 1e-9], [60.0, 80.0, 60.0, 90.0], 70.0)
    assert kind == "at" and 1e-12 < current < 1e-11


def test_first_steeper_refuses_falling_centres():
    with pytest.raises(study.StudyError):
        study.first_steeper([1e-9, 1e-10, 1e-11, 1e-12], [90.0, 60.0, 80.0, 60.0], 70.0)


@pytest.mark.parametrize("sweep", [
    (np.linspace(1, 2, 5), np.array([1e-9, 1e-10, 0.0, 1e-12, 1e-13])),
    (np.linspace(1, 2, 5), np.array([1e-9, 1e-10, math.nan, 1e-12, 1e-13])),
    (np.linspace(1, 2, 5), np.array([1e-9, 1e-10, 1e-8, 1e-12, 1e-13])),
    (np.linspace(1, 2, 2), np.array([1e-9, 1e-10])),
    (np.linspace(1, 2, 5), np.array([1e-9, 9e-10, 8e-10, 7e-10, 6e-11])),
])
def test_garbled_sweep_fails(sweep):
    with pytest.raises(study.StudyError):
        study.decade_slopes(*sweep)


# rows that a bias can move

def variant(pixel, out_low, out_high, settles, lambdas_r1):
    runs = {}
    for corner, low, high, settle_ns, space in zip(CORNERS, out_low, out_high, settles, lambdas_r1):
        runs.setdefault("settle", {})[corner, "extracted"] = {"settle_ns": settle_ns, "out_low_v": low,
                                                               "out_high_v": high}
        runs.setdefault("ladder", {})[corner, "extracted"] = {"lambda_r1": space, "lambda_r0p1": 0.40}
        runs.setdefault("logslope", {})[corner, "extracted"] = dict(zip(study.SLOPES, (60.0, 65.0, 69.0, 68.0)))
    return {"pixel": pixel, **runs}


@pytest.mark.parametrize("order", [1, -1])
def test_rows_worst_corner_either_order(pixel, order):
    bounds, _ = study.limits()
    flip = slice(None, None, order)
    found = study.rows_of(variant(pixel, [0.61, 0.40, 0.70][flip], [1.10, 1.40, 1.20][flip], [199, 2000, 150][flip],
                                  [0.78, 1.06, 1.30][flip]), bounds, CORNERS)
    assert found["column_out_low"] == 0.40
    assert found["column_out_high"] == 1.40
    assert found["settle"] == 2000
    # 1.30 is past 1.2988, so it is the one shown
    assert found["lambda_ratio_1"] == 1.30
    assert study.unmet(found, bounds) == ["lambda_ratio_1"]


def test_rows_just_past(pixel):
    bounds, _ = study.limits()
    found = study.rows_of(variant(pixel, [0.399, 0.5, 0.5], [1.401, 1.0, 1.0], [2001, 100, 100], [1.0] * 3),
                          bounds, CORNERS)
    assert study.unmet(found, bounds) == ["settle", "column_out_low", "column_out_high"]


def test_failed_run_leaves_its_rows_unmet(pixel):
    bounds, _ = study.limits()
    runs = variant(pixel, [0.6] * 3, [1.1] * 3, [200] * 3, [1.0] * 3)
    runs["ladder"]["ss", "extracted"] = {"error": "ladder: ngspice failed"}
    del runs["settle"]["ff", "extracted"]
    found = study.rows_of(runs, bounds, CORNERS)
    assert study.unmet(found, bounds) == ["lambda_ratio_1", "lambda_ratio_0p1", "settle", "column_out_low",
                                          "column_out_high"]


def test_limits_read_from_the_lock():
    bounds, parameters = study.limits()
    assert bounds["log_slope_max"] == (-math.inf, 70)
    assert bounds["column_out_low"] == (0.4, math.inf)
    assert parameters == {"cload": "1p", "icol": "2u"}


def test_limits_missing_row_fails():
    with pytest.raises(study.StudyError, match="log_slope_max"):
        study.limits(CASES / "limits_no_slope_max.toml")
