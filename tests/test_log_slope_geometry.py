import importlib.util
import math
from pathlib import Path

import pytest

from rowsa.constants import UT
from rowsa.netlist import pixel_netlist

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("geometry_study", ROOT / "studies" / "log_slope" / "geometry.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

BINS = ROOT / "tests" / "cases" / "slope_bins.spice"
CORNERS = ["tt", "ss", "ff"]


@pytest.fixture(scope="module")
def bins():
    return study.model_bins(BINS)


# the kit's bins

def test_bins_read(bins):
    assert list(bins) == ["nhv_model.1", "nhv_model.2"]
    assert bins["nhv_model.1"]["lmin"] == pytest.approx(2e-6)
    assert bins["nhv_model.2"]["lmax"] == pytest.approx(8e-6)
    assert bins["nhv_model.2"]["nfactor"] == pytest.approx(0.99)
    # a process shift is read at its typical value
    assert bins["nhv_model.1"]["lint"] == pytest.approx(5e-8)
    assert "lnfactor" not in bins["nhv_model.2"]


@pytest.mark.parametrize("change, message", [
    (("wmax = 3E-6 version", "version"), "has no wmax"),
    (("nfactor = 0.99", "nfactor = 0.9x9"), "cannot read nfactor"),
    (("nfactor = 0.99", "nfactor = {0.99*sw_nfactor}"), "cannot read nfactor"),
    (("binunit = 2", "binunit = 1"), "bins in microns"),
    (("sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1", "sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1"),
     "no .subckt"),
    (("nmos", "pmos"), "holds no .model card"),
])
def test_bins_refused(tmp_path, change, message):
    broken = tmp_path / "models.spice"
    broken.write_text(BINS.read_text().replace(*change))
    with pytest.raises(study.StudyError, match=message):
        study.model_bins(broken)


def test_bins_missing_file(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.model_bins(tmp_path / "absent.spice")


def test_kit_bins_are_found(pixel):
    bins = study.model_bins(study.model_file(pixel.kit))
    assert len(bins) >= 50
    assert all(values["minv"] == 0 for values in bins.values())


def test_binned_parameter_by_hand(bins):
    # Leff = 1.1 - 2 x 0.05 = 1 um and Weff = 2.05 - 2 x 0.025 = 2 um
    size = study.effective(bins["nhv_model.1"], 2.05, 1.1)
    assert size["leff"] == pytest.approx(1e-6)
    assert size["weff"] == pytest.approx(2e-6)
    assert size["nfactor"] == pytest.approx(1.0 + 0.1 + 0.1 + 0.05)
    assert size["voff_eff"] == pytest.approx(-0.20613 - 0.4257949)
    assert study.effective(bins["nhv_model.2"], 2.05, 1.1)["nfactor"] == pytest.approx(0.99)


# the subthreshold arithmetic

def test_subthreshold_factor_doubles_between_the_crossing_and_threshold(bins):
    values = bins["nhv_model.2"]
    size = study.effective(values, 2.0, 4.0)
    crossing = study.subthreshold(values, size, -1.9, -0.3)["crossing_v"]

    deep = study.subthreshold(values, size, -1.9, crossing - 0.4)
    at = study.subthreshold(values, size, -1.9, crossing)
    above = study.subthreshold(values, size, -1.9, crossing + 0.3)
    assert deep["local"] == pytest.approx(1.0, abs=0.01)
    assert at["local"] == pytest.approx(0.75, abs=0.01)
    assert above["local"] == pytest.approx(0.5, abs=0.02)
    assert above["n_local"] == pytest.approx(2 * above["n"], rel=0.04)


def test_subthreshold_factor_by_hand(bins):
    values = bins["nhv_model.2"]
    size = study.effective(values, 2.0, 4.0)
    found = study.subthreshold(values, size, -2.0, -0.3)
    phi = found["phi"]
    xdep = math.sqrt(2 * study.EPS_SI * (phi + 2.0) / (study.CHARGE * 1.7e23))
    coxe = 3.9 * study.EPS0 / 1.16e-8
    assert found["n"] == pytest.approx(1 + (0.99 * study.EPS_SI / xdep - 8e-4) / coxe, rel=1e-9)
    assert 0.80 < phi < 0.84
    assert UT == pytest.approx(0.02586, abs=1e-5)


def test_subthreshold_refuses_cdsc(bins):
    values = dict(bins["nhv_model.2"], cdsc=1e-4)
    with pytest.raises(study.StudyError, match="CDSC"):
        study.subthreshold(values, study.effective(values, 2.0, 4.0), -2.0, -0.3)


# netlists

def test_folded_netlist_repeats_instances(pixel):
    text = study.folded_netlist(pixel_netlist(pixel), [2.0, 1.5])
    for name in ("XNV", "XNH1", "XNH2"):
        cards = [line for line in text.splitlines() if line.startswith(f"{name}_")]
        assert [card.split()[0] for card in cards] == [f"{name}_1", f"{name}_2"]
        assert [card.split()[-2] for card in cards] == ["w=2", "w=1.5"]
        assert all(card.endswith(f"l={pixel.device(name[1:].lower()).l:g}") for card in cards)
    assert "m=" not in text
    assert not any(line.startswith("XNV ") for line in text.splitlines())


def test_one_finger_keeps_the_netlist(pixel):
    netlist = pixel_netlist(pixel)
    assert study.folded_netlist(netlist, [2.0]) == netlist


def test_folded_netlist_without_a_device(pixel):
    netlist = "\n".join(line for line in pixel_netlist(pixel).splitlines() if not line.startswith("XNH2 "))
    with pytest.raises(study.StudyError, match="0 XNH2 cards"):
        study.folded_netlist(netlist, [1.0, 1.0])


def test_writer_folding_and_cell(pixel):
    design = study.design_for(pixel, study.Variant("x", 4.0, 2.45, study.DRAWN))
    assert study.fingers(design, study.Variant("x", 4.0, 2.45, study.DRAWN)) == [2.0, 2.0]
    assert study.fingers(design, study.Variant("x", 4.0, 2.45)) == [4.0]
    assert study.cell_size(design, study.Variant("x", 4.0, 2.45)) == (20.0, 20.0)
    assert study.cell_size(design, study.Variant("x", 4.0, 2.45, 0.8))[0] > 20.0


def test_operating_deck_sets_gmin(pixel):
    deck = study.operating_deck(pixel, [2.0], "test")
    assert ".options gmin=1e-15" in deck.splitlines()
    assert deck.count("\nop\n") == len(study.CURRENTS)


# bins named by ngspice

LOG = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x.xnv.msky130_fd_pr
      model x.xnv:nhv_model.{nv}
      model             ?????????
      model x.xnh1:nhv_model.{nh1}
      model x.xnh2:nhv_model.{nh2}
"""


def test_bins_named_by_ngspice(bins):
    assert study.read_bins(LOG.format(nv=1, nh1=1, nh2=1), bins, 2.0, 4.0) == ["nhv_model.1"] * 3
    # 4 um sits on the border of both bins
    assert study.read_bins(LOG.format(nv=2, nh1=2, nh2=2), bins, 2.0, 4.0) == ["nhv_model.2"] * 3


@pytest.mark.parametrize("log, message", [
    (LOG.format(nv=1, nh1=1, nh2=2), "outside its bounds"),
    (LOG.format(nv=1, nh1=1, nh2=9), "not a bin"),
    (LOG.format(nv=1, nh1=1, nh2=1).replace("      model x.xnh2:nhv_model.1\n", ""), "2 model bins"),
    ("", "0 model bins"),
])
def test_bins_named_wrongly(bins, log, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_bins(log, bins, 2.0, 3.0)


def test_committed_bin_in_ngspice(pixel, tmp_path):
    variant = study.Variant("committed", 2.0, 4.0)
    bins = study.model_bins(study.model_file(pixel.kit))
    values, name = study.operating_run(pixel, variant, [2.0], bins, tmp_path)
    assert name == "nhv_model.38"
    assert 1.0 < values["id_1n"] / (UT * values["gm_1n"]) < 2.5


# corners, rows and the choice

def figures(least, greatest, **others):
    return {"slope_min_mv": least, "slope_max_mv": greatest, **others}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    found = [("tt", figures(55.0, 69.0, settle_ns=200.0)), ("ss", figures(52.0, 71.0, settle_ns=250.0)),
             ("ff", figures(58.0, 68.0, settle_ns=190.0))][::order]
    spread = study.worst(dict(found))
    assert spread["slope_min_mv"] == (52.0, 58.0)
    assert spread["slope_max_mv"] == (68.0, 71.0)
    assert spread["settle_ns"] == (190.0, 250.0)


def test_worst_needs_every_corner():
    assert study.worst({"tt": figures(55, 60), "ss": figures(55, 60)}) is None
    assert study.worst({"tt": figures(55, 60), "ss": figures(55, 60), "ff": None}) is None


def test_figure_missing_at_one_corner_reads_not_run():
    spread = study.worst({"tt": figures(55, 60, settle_ns=1.0), "ss": figures(55, 60), "ff": figures(55, 60)})
    assert "settle_ns" not in spread
    bounds = study.limits()
    assert study.misses(spread, bounds)["settle"] == "not run"


def passing():
    return {"slope_min_mv": (50.0, 60.0), "slope_max_mv": (60.0, 70.0), "width_um": (20.0, 20.0),
            "height_um": (20.0, 20.0), "lambda_r1": (0.7793, 1.2988), "lambda_r0p1": (0.3026, 0.5044),
            "settle_ns": (100.0, 2000.0), "out_low_v": (0.4, 1.0), "out_high_v": (1.0, 1.4)}


def test_rows_held_at_their_limits():
    assert study.misses(passing(), study.limits()) == {}


@pytest.mark.parametrize("figure, spread, row", [
    ("slope_max_mv", (60.0, 70.01), "log_slope_max"),
    ("slope_min_mv", (49.99, 60.0), "log_slope_min"),
    ("width_um", (20.005, 20.005), "pitch_x"),
    ("height_um", (20.005, 20.005), "pitch_y"),
    ("lambda_r1", (0.7792, 1.0), "lambda_ratio_1"),
    ("lambda_r1", (1.0, 1.2989), "lambda_ratio_1"),
    ("lambda_r0p1", (0.3025, 0.4), "lambda_ratio_0p1"),
    ("lambda_r0p1", (0.4, 0.5045), "lambda_ratio_0p1"),
    ("settle_ns", (100.0, 2000.5), "settle"),
    ("out_low_v", (0.399, 1.0), "column_out_low"),
    ("out_high_v", (1.0, 1.401), "column_out_high"),
])
def test_rows_just_past_their_limits(figure, spread, row):
    found = dict(passing(), **{figure: spread})
    missed = study.misses(found, study.limits())
    assert list(missed) == [row]


@pytest.mark.parametrize("order", [1, -1])
def test_best_in_either_order(order):
    spreads = [("a", {"slope_max_mv": (88.0, 91.5)}), ("b", {"slope_max_mv": (89.0, 90.2)}),
               ("c", None), ("d", {"settle_ns": (1.0, 2.0)})][::order]
    assert study.best(dict(spreads)) == "b"


def test_best_of_nothing():
    assert study.best({"c": None}) is None


def test_limits_refused(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text(study.LIMITS.read_text().replace('name = "settle"', 'name = "settled"'))
    with pytest.raises(study.StudyError, match="no row settle"):
        study.limits(broken)
    broken.write_text("[[spec]\n")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.limits(broken)


def test_cell_scan(pixel):
    found = study.cell_scan(pixel, [2.45, 4.45, 4.5], [1.0, 2.0, 4.0, 4.05])
    assert found == {2.45: 4.0, 4.45: 2.0, 4.5: None}
    table = study.scan_table(found)
    assert "largest gate: 4/2.45 um" in table
    assert "| 4.5 | none | | |" in table


def test_grid_ends_on_its_stop():
    assert study.grid(0.5, 0.65) == [0.5, 0.55, 0.6, 0.65]


@pytest.mark.parametrize("slope, band", [(50.0, 1), (70.0, 2)])
def test_nfactor_for_round_trip(bins, slope, band):
    values = bins["nhv_model.2"]
    size = study.effective(values, 2.0, 4.0)
    needed = study.nfactor_for(values, size, -1.9, slope, band)
    model = study.subthreshold(values, dict(size, nfactor=needed), -1.9, -1.0)
    assert band * math.log(10) * UT * model["n"] / (1 + model["gamma"]) * 1e3 == pytest.approx(slope)


def test_nfactor_span(bins):
    low, high = study.nfactor_span(bins)
    # nhv_model.1 adds 1e-7 / Leff, 2e-7 / Weff and 1e-13 / (Leff Weff); nhv_model.2 holds 0.99 everywhere
    assert low[:2] == (pytest.approx(0.99), "nhv_model.2")
    leff, weff = 2e-6 - 1e-7, 1e-6 - 5e-8
    assert high[0] == pytest.approx(1 + 1e-7 / leff + 2e-7 / weff + 1e-13 / (leff * weff))
    assert high[1:] == ("nhv_model.1", pytest.approx(1.0), pytest.approx(2.0))
