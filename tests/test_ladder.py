import math
import threading
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

import rowsa.ladder
from decks import cards
from rowsa.benches import BENCHES, render_bench
from rowsa.cli import main
from rowsa.design import PIXEL_PORTS, RowsaError
from rowsa.fit import BACKGROUND_A
from rowsa.ladder import (AGREEMENT, PREDICTED_A, PREDICTION_TOLERANCE, LadderError, agrees, closed_form, ladder_cases,
                          ladder_deck, ladder_header, light_name, missed, numpy_constant, predictions, ratio_for,
                          side_decays, solve, space_constant)
from rowsa.netlist import pixel_netlist
from rowsa.spice import run

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "standin_ladder_pixel.spice"
OPTRAN_ONLY = ROOT / "tests" / "cases" / "optran_only.sp"
LIMITS = tomllib.loads((ROOT / "signoff" / "pixel.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}


# closed form and numpy solve

def test_closed_form_by_hand():
    # r + 1/r = 3 gives r = (3 - sqrt 5) / 2, and r + 1/r = 12 gives r = 6 - sqrt 35
    assert closed_form(1.0) == pytest.approx(-1 / math.log((3 - math.sqrt(5)) / 2), rel=1e-12)
    assert closed_form(0.1) == pytest.approx(-1 / math.log(6 - math.sqrt(35)), rel=1e-12)
    # the specification gives 1.0390 and 0.4035, the second cut at four digits from 0.40357
    assert closed_form(1.0) == pytest.approx(1.0390, abs=5e-5)
    assert closed_form(0.1) == pytest.approx(0.4035, abs=1e-4)


@pytest.mark.parametrize("ratio", [1.0, 0.1])
def test_numpy_meets_closed_form(ratio):
    solved, closed, close = agrees(16, ratio)
    assert close
    assert solved == pytest.approx(closed, rel=AGREEMENT)


@pytest.mark.parametrize("row, bound, step", [
    ("lambda_ratio_1", "min", -0.01), ("lambda_ratio_1", "max", 0.01),
    ("lambda_ratio_0p1", "min", -0.01), ("lambda_ratio_0p1", "max", 0.01),
])
def test_numpy_just_past_each_limit(row, bound, step):
    target = ROWS[row][bound] * (1 + step)
    solved, closed, close = agrees(16, ratio_for(target))
    assert close
    assert closed == pytest.approx(target, rel=1e-9)
    assert not ROWS[row]["min"] <= solved <= ROWS[row]["max"]


def test_short_ladder_misses_closed_form():
    # a space constant of 3.18 nodes still reaches the ends of 16 nodes
    solved, closed, close = agrees(16, 10.0)
    assert not close
    assert solved > closed


@pytest.mark.parametrize("ratio, close", [(4.9, True), (5.1, False)])
def test_agreement_limit(ratio, close):
    solved, closed, agreed = agrees(16, ratio)
    assert agreed is close
    assert (abs(solved / closed - 1) <= AGREEMENT) is close


def test_ratio_for_inverts_closed_form():
    for space in (0.4035, 1.0, 2.5):
        assert closed_form(ratio_for(space)) == pytest.approx(space, rel=1e-12)


def test_solve_peaks_at_the_impulse():
    rises = solve(16, 1.0)
    assert int(rises.argmax()) + 1 == 8
    assert all(value > 0 for value in rises)


# lambda from the rises

def geometric(left, right, nodes=16, middle=8):
    return [(left ** (middle - node) if node < middle else right ** (node - middle)) for node in range(1, nodes + 1)]


def test_geometric_rises():
    assert space_constant(geometric(0.4, 0.4), 8) == pytest.approx(-1 / math.log(0.4), rel=1e-12)


@pytest.mark.parametrize("left, right", [(0.3, 0.5), (0.5, 0.3)])
def test_unequal_sides_in_both_orders(left, right):
    rises = geometric(left, right)
    assert side_decays(rises, 8) == pytest.approx((left, right), rel=1e-12)
    assert space_constant(rises, 8) == pytest.approx(-1 / math.log(0.4), rel=1e-12)


def test_reversed_ladder_swaps_sides():
    rises = geometric(0.3, 0.5, nodes=15)
    assert side_decays(rises[::-1], 8) == pytest.approx((0.5, 0.3), rel=1e-12)


@pytest.mark.parametrize("case", ["grows east", "negative", "zero", "nan"])
def test_broken_rises_refused(case):
    rises = geometric(0.4, 0.4)
    if case == "grows east":
        rises[9] = rises[8] * 1.5
    elif case == "negative":
        rises[5] = -rises[5]
    elif case == "zero":
        rises[6] = 0.0
    else:
        rises[7] = math.nan
    with pytest.raises(LadderError):
        space_constant(rises, 8)


def test_impulse_too_near_an_end():
    with pytest.raises(LadderError, match="nodes 0 to 4"):
        space_constant(geometric(0.4, 0.4, middle=2), 2)


# predictions at the stored biases

def test_predictions_from_the_conductances(pixel, fit):
    tt = fit.corner("tt")
    for index, light in ((0, 1e-12), (2, 1e-10), (4, 1e-8)):
        predicted = predictions(pixel, tt, light)
        for name, conductances in (("r1", tt.light_gh_r1_s), ("r0p1", tt.light_gh_r0p1_s)):
            ratio = conductances[index] / tt.light_gv_s[index]
            assert predicted[name] == pytest.approx((ratio, closed_form(ratio)), rel=1e-12)


# lambda/L of the extracted ladder, make signoff at commit 801ef5e (NH1 and NH2 at 1.5/3 um), by light level,
# ratio and corner
EXTRACTED = {
    (1e-12, "r1"): {"tt": 1.1519, "ss": 1.1170, "ff": 1.1877},
    (1e-10, "r1"): {"tt": 1.1295, "ss": 1.0982, "ff": 1.1618},
    (1e-8, "r1"): {"tt": 1.0695, "ss": 1.0392, "ff": 1.1007},
    (1e-12, "r0p1"): {"tt": 0.3619, "ss": 0.3520, "ff": 0.3722},
    (1e-10, "r0p1"): {"tt": 0.4333, "ss": 0.4246, "ff": 0.4422},
    (1e-8, "r0p1"): {"tt": 0.4244, "ss": 0.4158, "ff": 0.4332},
}


@pytest.mark.parametrize("light, name", list(EXTRACTED))
def test_predictions_meet_the_extracted_ladder(pixel, fit, light, name):
    # a miss here goes on signoff/pending as a prediction: row with both figures
    for corner, measured in EXTRACTED[(light, name)].items():
        predicted = predictions(pixel, fit.corner(corner), light)[name][1]
        assert not missed(measured, predicted), (corner, measured, predicted)
        assert measured == pytest.approx(predicted, rel=0.02)


@pytest.mark.parametrize("measured, miss", [(1.2499, False), (1.2501, True), (0.7501, False), (0.7499, True)])
def test_prediction_tolerance(measured, miss):
    assert PREDICTION_TOLERANCE == 0.25
    assert missed(measured, 1.0) is miss


def test_light_names():
    assert [light_name(light) for light in PREDICTED_A] == ["1 pA", "100 pA", "10 nA"]
    assert light_name(3.16e-11) == "31.6 pA"


# the bench deck's arithmetic on a linear stand-in

def test_bench_arithmetic_on_linear_standin(pixel, fit, tmp_path):
    vslope = 0.05
    title, rest = render_bench("ladder", pixel, fit).split("\n", 1)
    standin = tmp_path / "standin.spice"
    standin.write_text(f".subckt pixel {' '.join(PIXEL_PORTS)}\n{STANDIN.read_text()}.ends pixel\n")
    deck = f"{title}\n.param vdd=3.3 background=100p gv=1n vslope={vslope}\n.include {standin}\n{rest}"

    values = run("ladder_standin", deck, BENCHES["ladder"], runs=tmp_path)

    expected = {
        "lambda_r1": numpy_constant(16, math.exp((pixel.vgh_r1 - pixel.vgv) / vslope)),
        "lambda_r0p1": numpy_constant(16, math.exp((pixel.vgh_r0p1 - pixel.vgv) / vslope)),
    }
    assert values == pytest.approx(expected, rel=1e-4)


# the deck as signoff runs it

@pytest.fixture(scope="module")
def deck(pixel, fit):
    return render_bench("ladder", pixel, fit)


def control(text):
    return re.search(r"(?ms)^\.control$(.*?)^\.endc$", text).group(1).splitlines()


def refusal(text):
    """The deck's lines that turn ngspice's transient fallback into an error."""
    return [line for line in control(text) if re.match(r"set strict_errorhandling$|optran ", line)]


def test_deck_lights_every_node_from_the_background_parameter(deck):
    circuit = cards(deck)
    assert [card for card in circuit if card.lower().startswith("ibackground")] == \
        [f"Ibackground{node} n{node} 0 {{background}}" for node in range(1, 17)]
    # signoff sets the background of each row, so the deck must not set its own
    assert not [card for card in circuit if card.lower().startswith(".param")]


def test_deck_excites_the_middle_node_small_signal(deck):
    assert [card for card in cards(deck) if card.lower().startswith("iimpulse")] == ["Iimpulse n8 0 dc 0 ac 1"]
    lines = control(deck)
    assert [line for line in lines if re.match(r"(ac|dc|op|tran|noise)\b", line)] == ["ac lin 1 0 0"] * 2
    for node in range(6, 11):
        assert lines.count(f"let rise{node} = mag(i(vavdd{node}))") == 2


def test_deck_refuses_the_transient_fallback_before_its_first_analysis(deck):
    lines = control(deck)
    first = lines.index("ac lin 1 0 0")
    assert refusal(deck) == ["set strict_errorhandling", "optran 1 1 1 0 10u 0"]
    assert all(lines.index(line) < first for line in refusal(deck))


def with_control(text, lines):
    return text.replace(".control\n", ".control\n" + "".join(f"{line}\n" for line in lines), 1)


def test_case_converges_only_by_the_fallback(tmp_path):
    values = run("optran_only", OPTRAN_ONLY.read_text(), ["figure"], runs=tmp_path)
    log = (tmp_path / "optran_only" / "stderr.log").read_text()
    assert "source stepping failed" in log
    assert "Transient op finished successfully" in log
    # the capacitors share the step, a figure with no DC state behind it
    assert values["figure"] == pytest.approx(0.5, abs=1e-3)


def test_deck_refusal_stops_the_case_with_no_figure(deck, tmp_path):
    with pytest.raises(RowsaError, match="ngspice failed"):
        run("optran_refused", with_control(OPTRAN_ONLY.read_text(), refusal(deck)), ["figure"], runs=tmp_path)
    folder = tmp_path / "optran_refused"
    assert "Transient op" not in (folder / "stderr.log").read_text()
    assert "figure" not in (folder / "stdout.log").read_text()


# a second calculation of the small-signal figures

SWEEP_A = 10e-12
SWEEP_STEPS = 40


def dc_constants(deck, cases, runs):
    """lambda/L from the least-squares slope of each supply current over a DC sweep of the impulse."""
    currents = " ".join(f"i(vavdd{node})" for node in range(1, 17))
    lines = [".control", *refusal(deck), "set wr_singlescale"]
    for case in cases:
        lines += [f"alter vgh dc = {case['vgh']}",
                  f"dc iimpulse {-SWEEP_A} {SWEEP_A} {2 * SWEEP_A / SWEEP_STEPS}",
                  f"wrdata sweep_{case['name']}.txt {currents}"]
    circuit = deck[:deck.index(".control")]
    run("ladder_dc", circuit + "\n".join([*lines, ".endc", ".end"]) + "\n", [], runs=runs)

    constants = {}
    for case in cases:
        table = np.loadtxt(runs / "ladder_dc" / f"sweep_{case['name']}.txt")
        assert len(table) == SWEEP_STEPS + 1
        slopes = [np.polyfit(table[:, 0], table[:, node], 1)[0] for node in range(1, 17)]
        constants[case["name"]] = space_constant([-slope for slope in slopes], 8)
    return constants


def test_small_signal_against_dc_sweep(pixel, fit, tmp_path):
    # At 100 pA the sweep of +-10 pA is small enough that its slope is the small-signal gain, and wide
    # enough that the solver's grain (about 3e-16 A on each current) averages out.
    cases = ladder_cases(pixel, fit, [1.0, 0.1], "tt")
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(pixel_netlist(pixel))
    deck = ladder_deck(pixel, cases, header=ladder_header(pixel, "tt", netlist), generator="test")
    small = run("ladder_ac", deck, ["lambda_r1", "lambda_r0p1"], runs=tmp_path)
    swept = dc_constants(deck, cases, tmp_path)
    assert "Transient op" not in (tmp_path / "ladder_dc" / "stderr.log").read_text()
    assert swept["r1"] == pytest.approx(small["lambda_r1"], rel=5e-4)
    assert swept["r0p1"] == pytest.approx(small["lambda_r0p1"], rel=1e-3)


# rowsa ladder

def fixed_ladder(value):
    def transistor_ladder(pixel, cases, corner, nodes, netlist=None, runs=None, background=None):
        return {case["name"]: value for case in cases}
    return transistor_ladder


def captured_decks(monkeypatch):
    """The decks that rowsa ladder hands to ngspice, each answered with a fixed figure."""
    decks = []

    def fake_run(name, deck, figures, runs=None):
        decks.append(deck)
        return {figure: 1.0 for figure in figures}

    monkeypatch.setattr(rowsa.ladder, "run", fake_run)
    return decks


def test_ladder_command_runs_the_three_rows_by_default(monkeypatch, capsys, tmp_path):
    decks = captured_decks(monkeypatch)
    monkeypatch.setattr(rowsa.ladder, "RUNS", tmp_path)
    assert main(["ladder", "--ratio", "1"]) == 0
    backgrounds = [re.findall(r"^\.param background = (\S+)$", deck, re.MULTILINE) for deck in decks]
    assert sorted(backgrounds) == [["1e-08"], ["1e-10"], ["1e-12"]]
    assert "background 1e-12, 1e-10, 1e-08 A" in capsys.readouterr().out.splitlines()[0]


@pytest.mark.parametrize("arguments, background", [(["--background", "1e-10"], "1e-10"),
                                                   (["--background", "1e-12"], "1e-12"),
                                                   (["--background", "10e-9"], "1e-08"),
                                                   (["--background", "1e-13"], "1e-13"),
                                                   (["--background", "1e-7"], "1e-07")])
def test_ladder_command_passes_the_background(monkeypatch, capsys, tmp_path, arguments, background):
    decks = captured_decks(monkeypatch)
    monkeypatch.setattr(rowsa.ladder, "RUNS", tmp_path)
    assert main(["ladder", "--ratio", "1", *arguments]) == 0
    assert len(decks) == 1
    assert re.findall(r"^\.param background = (\S+)$", decks[0], re.MULTILINE) == [background]
    assert f"background {background} A" in capsys.readouterr().out.splitlines()[0]


def test_default_background_is_the_fits():
    assert BACKGROUND_A == 1e-10


@pytest.mark.parametrize("background", ["0", "-1e-12", "nan", "inf", "0.99e-13", "1.01e-7"])
def test_ladder_command_refuses_a_bad_background(monkeypatch, capsys, tmp_path, background):
    decks = captured_decks(monkeypatch)
    monkeypatch.setattr(rowsa.ladder, "RUNS", tmp_path)
    assert main(["ladder", "--ratio", "1", f"--background={background}"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "background" in error[0]
    assert decks == []


def test_ladder_command_table(monkeypatch, capsys, pixel, fit):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(1.05))
    assert main(["ladder", "--nodes", "16", "--ratio", "1", "0.1", "--background", "1e-12"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| 1 |")
            or line.startswith("| 0.1 |")]
    assert len(rows) == 2
    ratio, closed = predictions(pixel, fit.corner("tt"), 1e-12)["r1"]
    figures = f"{ratio:.4f} | {closed:.4f} | {math.sqrt(ratio):.4f} | {numpy_constant(16, ratio):.4f} | 1.0500"
    assert f"| 1e-12 | {figures} |" in rows[0]
    assert rows[0].endswith(f"| {(1.05 / closed - 1) * 100:+.1f} |")
    assert rows[1].endswith(" miss |")
    assert "stored" in rows[0] and "stored" in rows[1]


@pytest.mark.parametrize("background", ["1e-13", "1.01e-8"])
def test_ladder_command_measures_past_the_fit(monkeypatch, capsys, background):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(0.5))
    assert main(["ladder", "--ratio", "1", "--background", background]) == 0
    [row] = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| 1 |")]
    assert row.endswith(f"| {float(background):g} | not fitted | - | - | - | 0.5000 | - |")


def test_ladder_command_runs_a_background_once(monkeypatch, capsys, tmp_path):
    decks = captured_decks(monkeypatch)
    monkeypatch.setattr(rowsa.ladder, "RUNS", tmp_path)
    assert main(["ladder", "--ratio", "1", "--background", "1e-12", "1e-12"]) == 0
    assert len(decks) == 1


def test_ladder_table_units_and_predictions(monkeypatch, capsys):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(1.05))
    assert main(["ladder"]) == 0
    lines = capsys.readouterr().out.splitlines()
    header = [cell.strip() for cell in lines[lines.index("|" + "---|" * 10) - 1].split("|")[1:-1]]
    assert header == ["Gh/Gv asked (S/S)", "corner", "VGH (V)", "background (A)",
                      "Gh/Gv at VGH and background, predicted (S/S)", "lambda/L closed form, predicted (nodes)",
                      "lambda/L sqrt(Gh/Gv), predicted (nodes)", "lambda/L NumPy solve, predicted (nodes)",
                      "lambda/L transistor ladder in ngspice, measured (nodes)", "measured off the closed form (%)"]


def test_ladder_command_fails_where_numpy_misses(monkeypatch, capsys):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(3.0))
    assert main(["ladder", "--ratio", "9"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "0.5%" in error[0]


def test_ladder_command_refuses_a_bad_ratio(monkeypatch, capsys):
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(1.0))
    assert main(["ladder", "--ratio", "-1"]) == 2
    assert "positive" in capsys.readouterr().err


@pytest.mark.parametrize("nodes, refused", [(5, True), (6, False)])
def test_ladder_command_needs_six_nodes(monkeypatch, capsys, nodes, refused):
    # six nodes can be read around their centre, though too few to meet the closed form
    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", fixed_ladder(1.0))
    assert main(["ladder", "--nodes", str(nodes), "--ratio", "0.1"]) == 2
    error = capsys.readouterr().err
    assert ("too short" in error) is refused
    assert ("0.5%" in error) is not refused


def test_transistor_ladder_in_ngspice(pixel, fit, tmp_path):
    cases = rowsa.ladder.ladder_cases(pixel, fit, [1.0], "tt")
    measured = rowsa.ladder.transistor_ladder(pixel, cases, "tt", 16, runs=tmp_path)
    # the fit per light level holds NH1 at its own size, so the prediction at the background is the reference
    assert measured["r1"] == pytest.approx(predictions(pixel, fit.corner("tt"), BACKGROUND_A)["r1"][1], rel=0.02)


def test_bench_prints_each_light_and_corner(pixel, fit, deck):
    lines = re.findall(r"^echo rowsa predicts (\S+ \S+) at (\w+): lambda_r1 (\S+) at Gh/Gv (\S+) and "
                       r"lambda_r0p1 (\S+) at Gh/Gv (\S+)$", deck, re.MULTILINE)
    expected = [(light, corner) for light in PREDICTED_A for corner in ("tt", "ss", "ff")]
    assert [(level, corner) for level, corner, *_ in lines] == [
        (light_name(light), corner) for light, corner in expected]
    for (_, _, *figures), (light, corner) in zip(lines, expected):
        predicted = predictions(pixel, fit.corner(corner), light)
        assert [float(value) for value in figures] == pytest.approx(
            [predicted["r1"][1], predicted["r1"][0], predicted["r0p1"][1], predicted["r0p1"][0]], abs=5e-5)


def test_ladder_command_runs_the_backgrounds_together(monkeypatch, capsys):
    # one corner at three backgrounds starts all three runs at once
    active, most = [], []
    lock = threading.Lock()
    started = threading.Barrier(3, timeout=10)

    def transistor_ladder(pixel, cases, corner, nodes, netlist=None, runs=None, background=None):
        with lock:
            active.append(background)
            most.append(len(active))
        started.wait()
        with lock:
            active.remove(background)
        return {case["name"]: 1.0 for case in cases}

    monkeypatch.setattr(rowsa.ladder, "transistor_ladder", transistor_ladder)
    assert main(["ladder", "--ratio", "1"]) == 0
    assert max(most) == 3
