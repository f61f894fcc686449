import importlib.util
import math
from pathlib import Path

import pytest

from rowsa.benches import render_bench
from rowsa.constants import UT
from rowsa.design import load_pixel
from rowsa.fit import load_fit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("topology_study", ROOT / "studies" / "log_slope" / "topology.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PIXEL = load_pixel(ROOT / "design" / "pixel.toml")
VARIANTS = {variant.name: variant for variant in study.VARIANTS}


# picking the worst and least decade

def decades(values):
    return dict(zip(("1p_10p", "10p_100p", "100p_1n", "1n_10n"), values))


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_decade_over_corners_in_either_order(order):
    runs = [("tt", decades([76.2, 89.6, 92.37, 91.55])), ("ss", decades([76.3, 89.7, 92.41, 91.5]))][::order]
    assert study.greatest(dict(runs)) == (92.41, "ss", "100p_1n")


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_decade_within_a_corner_in_either_order(order):
    values = [60.0, 71.0, 65.0, 69.0][::order]
    value, corner, decade = study.greatest({"tt": decades(values)})
    assert (value, corner) == (71.0, "tt")
    assert decade == ("10p_100p" if order == 1 else "100p_1n")


@pytest.mark.parametrize("order", [1, -1])
def test_least_decade_in_either_order(order):
    runs = [("tt", decades([76.2, 89.6, 92.4, 91.5])), ("ff", decades([76.1, 89.6, 92.3, 91.5]))][::order]
    assert study.least(dict(runs)) == (76.1, "ff", "1p_10p")


@pytest.mark.parametrize("by_corner", [{}, {"tt": {}}, {"tt": decades([70.0, math.nan, 60.0, 61.0])}])
def test_greatest_refuses_nothing_or_not_a_number(by_corner):
    with pytest.raises(study.StudyError):
        study.greatest(by_corner)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_either_order(order):
    assert study.spread([1.066, 1.0665, 1.0658][::order]) == (1.0658, 1.0665)


def test_spread_refuses_nan():
    with pytest.raises(study.StudyError):
        study.spread([1.0, math.nan])


# limits

BOUNDS = study.limits()


@pytest.mark.parametrize("row, holds, misses", [
    ("log_slope_max", 70.0, 70.01),
    ("log_slope_min", 50.0, 49.99),
    ("pitch_x", 20.0, 20.01),
    ("pitch_y", 20.0, 20.01),
    ("fill_factor", 20.0, 19.99),
    ("column_out_low", 0.4, 0.399),
    ("column_out_high", 1.4, 1.401),
    ("lambda_ratio_1", 1.2988, 1.2989),
    ("lambda_ratio_0p1", 0.3026, 0.3025),
])
def test_each_row_just_either_side(row, holds, misses):
    assert study.misses({row: holds}, BOUNDS) == []
    assert study.misses({row: misses}, BOUNDS) == [row]


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_a_figure_that_is_not_a_number_misses(value):
    assert study.misses({"log_slope_max": value}, BOUNDS) == ["log_slope_max"]


@pytest.mark.parametrize("name", ["topology_limits_no_pitch.toml", "topology_limits_garbled.toml", "no_such.toml"])
def test_limits_that_cannot_be_read_fail(name):
    with pytest.raises(study.StudyError):
        study.limits(CASES / name)


# ladder coupling

def rises(ratio, decay, impulse=1e-9, printed=None):
    figures = {f"{ratio}_rise8": impulse}
    figures[f"{ratio}_rise7"] = figures[f"{ratio}_rise9"] = impulse * decay
    figures[f"{ratio}_rise6"] = figures[f"{ratio}_rise10"] = impulse * decay ** 2
    figures[ratio] = -1 / math.log(decay) if printed is None else printed
    return figures


def test_space_constant_from_the_rises():
    assert study.space_constant(rises("lambda_r1", 0.3820), "lambda_r1") == pytest.approx(-1 / math.log(0.3820))


def test_neighbours_just_under_the_floor_are_uncoupled():
    floor = study.COUPLING_FLOOR
    # rise6 is decay squared of the impulse, so it sits at the floor for decay = sqrt(floor)
    above = rises("lambda_r0p1", math.sqrt(floor) * 1.001)
    below = rises("lambda_r0p1", math.sqrt(floor) * 0.999)
    assert study.space_constant(above, "lambda_r0p1") is not None
    assert study.space_constant(below, "lambda_r0p1") is None


def test_space_constant_disagreeing_with_the_bench_fails():
    with pytest.raises(study.StudyError):
        study.space_constant(rises("lambda_r1", 0.3820, printed=1.05), "lambda_r1")


@pytest.mark.parametrize("impulse", [0.0, -1e-9, math.nan])
def test_impulse_that_did_not_rise_fails(impulse):
    with pytest.raises(study.StudyError):
        study.space_constant(rises("lambda_r1", 0.38, impulse=impulse), "lambda_r1")


def test_ladder_probe_prints_the_rises_of_both_ratios():
    bench = render_bench("ladder", PIXEL, load_fit(ROOT / "design" / "fit.toml", PIXEL))
    probed = study.ladder_probed(bench)
    for ratio in study.LADDER_RATIOS:
        for node in study.LADDER_NODES:
            assert f"echo {ratio}_rise{node} = $&rise{node}" in probed
    assert "let space = -1 / ln(decay)" not in probed
    assert probed.count("let space = -1 / ln(abs(decay) + 1e-300)") == 2


def test_ladder_probe_refuses_a_bench_without_its_space_constants():
    with pytest.raises(study.StudyError):
        study.ladder_probed("* title\n.control\nlet decay = 0.5\n.endc\n.end\n")


# netlists and decks

def test_committed_variant_keeps_the_netlist():
    assert study.variant_netlist(PIXEL, VARIANTS["agnd"]).split() == study.pixel_netlist(PIXEL).split()


def test_body_on_the_node():
    lines = study.variant_netlist(PIXEL, VARIANTS["node"]).splitlines()
    assert [line for line in lines if line.startswith("XNV ")][0].split()[1:5] == ["AVDD", "VGV", "NODE", "NODE"]


def test_body_on_its_own_rail_adds_a_port():
    lines = study.variant_netlist(PIXEL, VARIANTS["rail+1.0"]).splitlines()
    assert [line for line in lines if line.startswith(".subckt pixel")][0].split()[-1] == "VBN"
    assert [line for line in lines if line.startswith("XNV ")][0].split()[4] == "VBN"


@pytest.mark.parametrize("netlist", [
    ".subckt pixel NODE AVDD AGND\nXNH1 NODE VGH WEST AGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4\n.ends pixel\n",
    ".subckt pixel NODE AVDD AGND\nXNV AVDD VGV NODE NODE sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4\n.ends pixel\n",
    ".subckt pixel NODE AVDD AGND\nXNV AVDD VGV NODE AGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4\n"
    "XNV AVDD VGV NODE AGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4\n.ends pixel\n",
])
def test_netlist_without_one_plain_nv_fails(monkeypatch, netlist):
    monkeypatch.setattr(study, "pixel_netlist", lambda pixel: netlist)
    with pytest.raises(study.StudyError):
        study.variant_netlist(PIXEL, VARIANTS["node"])


def test_rail_reaches_every_pixel_instance():
    bench = "* title\nVavdd1 avdd1 0 3.3\nXp1 n1 n1 n1 sel col vgv vgh 0 avdd1 0 b1 pixel\n" \
            "Xp2 n2 n1 n2 sel col vgv vgh 0 avdd1 0 b2 pixel\n.end\n"
    railed = study.with_rail(bench, VARIANTS["rail-1.0"])
    assert railed.count(" vbn pixel") == 2
    assert "Vvbn vbn 0 -1.0" in railed


def test_rail_without_a_pixel_instance_fails():
    with pytest.raises(study.StudyError):
        study.with_rail("* title\nVavdd avdd 0 3.3\n.end\n", VARIANTS["rail+0.5"])


# the kit's card

def test_card_reads_plain_numbers():
    card = study.model_card((CASES / "topology_card.spice").read_text(), "made_model.1")
    assert card["nfactor"] == 1.0
    assert card["lk2"] == 2e-8
    assert card["voffl"] == -4e-7


@pytest.mark.parametrize("name", ["made_model.2", "made_model.3", "made_model.9"])
def test_card_with_an_expression_or_a_missing_key_or_no_card_fails(name):
    with pytest.raises(study.StudyError):
        study.model_card((CASES / "topology_card.spice").read_text(), name)


def test_bin_of_a_run():
    assert study.model_bin(" BSIM4v5 models\n      model      xdut.xnv:nhv_model.38\n") == "nhv_model.38"


@pytest.mark.parametrize("text", ["no model here", "xnv:nhv_model.37 and xnh1:nhv_model.38"])
def test_bin_missing_or_doubled_fails(text):
    with pytest.raises(study.StudyError):
        study.model_bin(text)


def test_hand_model_by_hand():
    card = study.model_card((CASES / "topology_card.spice").read_text(), "made_model.1")
    leff, weff = 3.847e-6, 1.957e-6
    hand = study.hand_model(card, leff, weff, 0.0)
    oxide = 3.9 * study.EPS0 / 1.16e-8
    depletion = study.EPSSUB / math.sqrt(2 * study.EPSSUB * hand["phi"] / (study.CHARGE * 1.7e23))
    assert hand["mstar"] == 0.5
    assert hand["n"] == pytest.approx(1 + (depletion - 8e-4) / oxide)
    assert hand["body"] == pytest.approx(0.88325 / (2 * math.sqrt(hand["phi"])) - 0.04 + 2e-8 / leff)
    assert hand["voff"] == pytest.approx(-0.2 - 4e-7 / leff)
    expected = 2 * (hand["voff"] + hand["n"] * UT * math.log(2 * hand["n"] * oxide / depletion))
    assert hand["transition"] == pytest.approx(expected)


# sweeps

def exponential_sweep(slope_mv, top=1e-6, start=0.2, stop=3.2, step=0.002, tied=False, gamma=0.2):
    """A device whose current falls by one decade every slope_mv of source, with consistent gm and gmbs."""
    count = int(round((stop - start) / step)) + 1
    source = [start + index * step for index in range(count)]
    current = [top * 10 ** (-(voltage - start) * 1000 / slope_mv) for voltage in source]
    n_s = slope_mv / 1000 / (UT * math.log(10))
    total = [value / (n_s * UT) for value in current]
    share = 0.0 if tied else gamma
    return {
        "v-sweep": source, "id": current,
        "gm": [value / (1 + share) for value in total],
        "gmbs": [value * gamma / (1 + share) for value in total],
        "gds": [0.0] * count,
        "vth": [1.0] * count,
    }


@pytest.mark.parametrize("tied", [False, True])
def test_sweep_table_gives_back_the_slope(tied):
    rows = study.sweep_table(exponential_sweep(92.0, tied=tied), 3.0, tied)
    middle = [row for row in rows if row["current"] == 1e-9][0]
    assert middle["local_mv"] == pytest.approx(92.0, rel=1e-6)
    assert middle["n_s"] * UT * math.log(10) * 1000 == pytest.approx(92.0, rel=1e-6)


def test_sweep_missing_a_column_fails():
    columns = exponential_sweep(92.0)
    del columns["gmbs"]
    with pytest.raises(study.StudyError):
        study.sweep_table(columns, 3.0, False)


def test_sweep_whose_current_rises_fails():
    columns = exponential_sweep(92.0)
    columns["id"][100] = columns["id"][99] * 1.01
    with pytest.raises(study.StudyError):
        study.sweep_table(columns, 3.0, False)


def test_sweep_short_of_the_bench_currents_fails():
    with pytest.raises(study.StudyError):
        study.sweep_table(exponential_sweep(92.0, stop=0.6), 3.0, False)


def test_transition_found_from_the_deep_end():
    columns = exponential_sweep(92.0)
    # halve the slope past 0.75 V of source, which is about 1 pA
    for index, voltage in enumerate(columns["v-sweep"]):
        if voltage > 0.75:
            for name in ("gm", "gmbs"):
                columns[name][index] *= 2
    vgst, current = study.transition(columns, 3.0, False, 0.75 * 92.0 / (1000 * UT * math.log(10)))
    assert vgst == pytest.approx(3.0 - 0.75 - 1.0, abs=0.003)
    assert current == pytest.approx(1e-12, rel=0.1)


def test_transition_never_reached_fails():
    level = 2 * 92.0 / (1000 * UT * math.log(10))
    with pytest.raises(study.StudyError):
        study.transition(exponential_sweep(92.0), 3.0, False, level)


# light from the base

def light(gain_rises=True, reach=-7.0):
    figures = {}
    for step in range(study.LIGHT_STEPS):
        base = 10.0 ** (study.LIGHT_FIRST_EXPONENT + step / study.LIGHT_PER_DECADE)
        gain = 1 + (10 * step / study.LIGHT_STEPS if gain_rises else 0.0)
        emitter = min(base * gain, 10 ** reach * (1 + step * 1e-3))
        figures[f"light_ib_{step}"] = base
        figures[f"light_id_{step}"] = emitter
        figures[f"light_node_{step}"] = 2.1 - 0.09 * math.log10(emitter / 1e-12)
    return figures


def test_light_table_reads_the_node_at_each_current():
    rows = study.light_table(light())
    assert rows["1n"]["node_v"] - rows["10n"]["node_v"] == pytest.approx(0.09)
    assert rows["1p"]["base_a"] < 1e-12


def test_light_that_stops_short_fails():
    with pytest.raises(study.StudyError):
        study.light_table(light(reach=-8.5))


def test_light_whose_current_falls_fails():
    figures = light()
    figures["light_id_50"] = figures["light_id_49"] * 0.9
    with pytest.raises(study.StudyError):
        study.light_table(figures)


# the pocket

def test_pocket_by_hand():
    pocket = study.pocket_estimate(PIXEL)
    # NV's diffusion top at 7.35 um and the detector's n-well at 8.915 um in the drawing
    assert pocket["growth_um"] == pytest.approx(7.35 + 0.34 + 1.03 + 4.5 - 8.915)
    assert pocket["height_um"] > BOUNDS["pitch_y"][1]
    assert pocket["holds_rules"]
