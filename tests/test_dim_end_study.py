import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "dim_end"
sys.path.insert(0, str(STUDY))


def load(name):
    spec = importlib.util.spec_from_file_location(f"dim_end_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


window = load("window")
cause = load("cause")
split = load("split")
nh_size = load("nh_size")

from rowsa.design import load_pixel  # noqa: E402

PIXEL = load_pixel(ROOT / "design" / "pixel.toml")


# limits

def test_limits_of_both_ratios():
    bounds = window.limits()
    assert bounds["r1"] == (0.7793, 1.2988, ("1p", "100p", "10n"))
    assert bounds["r0p1"] == (0.3026, 0.5044, ("1p", "100p", "10n"))


def test_missing_limits_refused(tmp_path):
    with pytest.raises(window.StudyError, match="no such file"):
        window.limits(tmp_path / "none.toml")


def test_garbled_limits_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(window.StudyError, match="not TOML"):
        window.limits(path)


def test_limits_without_the_light_row_refused(tmp_path):
    text = (ROOT / "signoff" / "pixel.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "lambda_ratio_0p1_light"', 'name = "other"'))
    with pytest.raises(window.StudyError, match="no row lambda_ratio_0p1_light"):
        window.limits(path)


def test_limits_with_an_unknown_background_refused(tmp_path):
    text = (ROOT / "signoff" / "pixel.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('background = ["1p", "10n"]', 'background = ["1p", "3n"]', 1))
    with pytest.raises(window.StudyError, match="3n"):
        window.limits(path)


# margins and the window

@pytest.mark.parametrize("value, sign", [(0.3026, 0), (0.3025, -1), (0.5044, 0), (0.5045, -1), (0.40, 1)])
def test_margin_at_each_bound(value, sign):
    result = window.margin(value, 0.3026, 0.5044)
    assert (result > 1e-12) - (result < -1e-12) == sign


@pytest.mark.parametrize("value", [math.nan, 0.0, -0.3])
def test_margin_refuses_no_lambda(value):
    with pytest.raises(window.StudyError):
        window.margin(value, 0.3026, 0.5044)


def test_window_of_two_straight_lines():
    vghs = [2.90, 2.91, 2.92]
    table = {"1p": [0.28, 0.32, 0.36], "10n": [0.44, 0.48, 0.52]}
    first, last, best, least = window.window(vghs, table, 0.3, 0.5)
    assert first == pytest.approx(2.905, abs=2e-4)
    assert last == pytest.approx(2.915, abs=2e-4)
    # the two lines are 0.16 apart, so both margins are 0.05 at 1p = 0.315
    assert least == pytest.approx(0.05, abs=1e-3)
    assert best == pytest.approx(2.90875, abs=2e-4)
    assert first < best < last


def test_window_empty_when_the_levels_spread_too_far():
    first, last, best, least = window.window([2.90, 2.91], {"1p": [0.20, 0.25], "10n": [0.55, 0.60]}, 0.3, 0.5)
    assert first is None and last is None
    assert least < 0


@pytest.mark.parametrize("vghs, table", [
    ([2.9], {"1p": [0.4]}),
    ([2.91, 2.90], {"1p": [0.4, 0.4]}),
    ([2.90, 2.91], {}),
    ([2.90, 2.91], {"1p": [0.4]}),
    ([2.90, 2.91], {"1p": [0.4, math.nan]}),
])
def test_window_refuses_a_broken_scan(vghs, table):
    with pytest.raises(window.StudyError):
        window.window(vghs, table, 0.3, 0.5)


def test_interpolate_outside_refused():
    with pytest.raises(window.StudyError, match="outside"):
        window.interpolate([1.0, 2.0], [0.0, 1.0], 2.5)


# cause study

def test_local_kappa_of_an_exponential():
    gates = [index * 0.001 for index in range(400)]
    currents = [1e-15 * math.exp(gate / (1.5 * 0.025852)) for gate in gates]
    assert cause.local_kappa(gates, currents, 1e-13) == pytest.approx(cause.UT / (1.5 * 0.025852), rel=1e-3)


def test_local_kappa_refuses_a_current_out_of_the_sweep():
    with pytest.raises(cause.StudyError, match="never carries"):
        cause.local_kappa([0.0, 0.1, 0.2], [1e-15, 2e-15, 3e-15], 1e-9)


def test_empty_sweep_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("garbled\n")
    with pytest.raises(cause.StudyError, match="no sweep"):
        cause.read_sweep(path)


def test_extracted_areas_need_every_device(tmp_path):
    path = tmp_path / "pixel.spice"
    path.write_text(".subckt pixel NODE\n"
                    "X1 AVDD VGV NODE AGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=4\n.ends\n")
    with pytest.raises(cause.StudyError, match="XNH1, XNH2, XNSF"):
        cause.extracted_areas(path)


def test_variants_of_the_pixel():
    areas = {"XNV": " ad=1 as=1 pd=1 ps=1"}
    assert "XQ1" not in cause.variant_netlist(PIXEL, "no_pnp")
    assert "XNSF" not in cause.variant_netlist(PIXEL, "no_nsf")
    assert "w=2 l=4 ad=1 as=1 pd=1 ps=1" in cause.variant_netlist(PIXEL, "areas", areas)
    doubled = cause.variant_netlist(PIXEL, "gmin_twice")
    assert doubled.count(" 1e+15\n") == 3 + 2 * PIXEL.emitters
    assert cause.variant_netlist(PIXEL, "committed").count("\nXQ") == PIXEL.emitters


# split couplings

def test_split_netlist_replaces_both_couplings():
    text = split.split_netlist(PIXEL, split.SPLITS[1])
    assert "XNH1 " not in text and "XNH2 " not in text
    assert "XNH1N1 NODE VGV NH1_s1 AGND" in text and "XNH1N2 NH1_s1 VGV WEST AGND" in text
    assert "XNH2W NORTH VGH NODE AGND sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=4" in text


def test_each_split_sets_a_tenth_at_vgv():
    nv = PIXEL.device("nv")
    for one in split.SPLITS:
        series = sum(l / w for w, l in one.narrow)
        assert 0.06 <= (1 / series) / (nv.w / nv.l) <= 0.106
        assert (1 / series + one.wide[0] / one.wide[1]) / (nv.w / nv.l) == pytest.approx(1.0, rel=0.06)


# NH sizes

def test_resized_couplings_keep_nv():
    variant = nh_size.resized(PIXEL, 2.0, 2.0)
    assert (variant.device("nh1").l, variant.device("nh2").l, variant.device("nv").l) == (2.0, 2.0, PIXEL.device("nv").l)
