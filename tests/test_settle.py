import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rowsa import settle
from rowsa.constants import TEMP_C
from rowsa.benches import POSTED, render_bench
from rowsa.design import load_pixel
from rowsa.netlist import pixel_netlist
from rowsa.settle import BAND_V, CASE_NAMES, FIGURES, WINDOW_S, SettleError, figures
from rowsa.spice import library, run

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "settle_hand"
LIMITS = tomllib.loads((ROOT / "signoff" / "pixel.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}

HIGH = 3.3
FALL = settle.PREVIOUS_FALL_S
RISE = settle.MEASURED_RISE_S
EDGE = RISE + settle.EDGE_S / 2
FINAL = {"1p_after_10n": 1.0, "1p_after_1p": 1.0, "10n_after_1p": 0.75, "10n_after_10n": 0.75, "1p_after_idle": 1.0,
         "10n_after_idle": 0.75}
IDLE_CASES = ("1p_after_idle", "10n_after_idle")


def ramp(t, start, low, high):
    if t <= start:
        return low
    if t >= start + settle.EDGE_S:
        return high
    return low + (high - low) * (t - start) / settle.EDGE_S


def exponential(final, step, tau):
    return lambda t: final + (step * math.exp(-(t - EDGE) / tau) if t > EDGE else step)


def write_run(folder, outputs=None, nodes=None, finals=None, stop=EDGE + WINDOW_S + 2e-9, step=1e-9,
              selects=(HIGH, 0.0)):
    """A run folder in the bench's own form: every case on one time grid, and the final point."""
    outputs = outputs or {}
    nodes = nodes or {}
    finals = {**FINAL, **(finals or {})}
    times = [0.0, FALL, FALL + settle.EDGE_S, RISE]
    while times[-1] < stop:
        times.append(times[-1] + step)

    names = ["time", "v(sel_measured)", "v(sel_previous)"]
    for name in CASE_NAMES:
        names += [f"v(out_{name})", f"v(node_measured_{name})"]
    lines = [" ".join(names)]
    for t in times:
        row = [t, ramp(t, RISE, 0.0, HIGH), ramp(t, FALL, HIGH, 0.0)]
        for name in CASE_NAMES:
            output = outputs.get(name, exponential(finals[name], 0.02, 50e-9))
            node = nodes.get(name, lambda t: 2.0 + (0.001 if t > EDGE else 0.0))
            row += [output(t), node(t)]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / settle.WAVEFORMS).write_text("\n".join(lines) + "\n")

    header = ["sel_previous", "v(sel_measured)", "v(sel_previous)"] + [f"v(out_{name})" for name in CASE_NAMES]
    values = [selects[1], selects[0], selects[1]] + [finals[name] for name in CASE_NAMES]
    (folder / settle.FINALS).write_text(" ".join(header) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n")
    return folder


def plateau(final, offset, until):
    """20 mV away before the edge, offset from final until a time after the edge, then exactly final."""
    return lambda t: final + (0.02 if t <= EDGE else offset if t < EDGE + until else 0.0)


# hand-made run, figures worked out by hand from the table

def test_hand_case():
    found, notes = figures(HAND)
    assert notes == []
    # 1 pA after 10 nA: 2 mV at 500 ns, 0.5 mV at 1000 ns, so the band is entered two thirds of the way
    assert found["settle_1p_after_10n_ns"] == pytest.approx(833.333 - 112.5, abs=1e-3)
    # 1 pA after 1 pA: inside at 300 ns, out again (1.5 mV) at 500 ns, back in by 1000 ns (0.3 mV)
    assert found["settle_1p_after_1p_ns"] == pytest.approx(500 + 500 * 0.5 / 1.2 - 112.5, abs=1e-3)
    assert found["settle_10n_after_1p_ns"] == pytest.approx(500 + 500 / 1.2 - 112.5, abs=1e-3)
    assert found["settle_10n_after_10n_ns"] == pytest.approx(115 + 185 * 4 / 4.6 - 112.5, abs=1e-3)
    # from an idle column: 1.5 mV at 1000 ns and 0.9 mV at 2112.5 ns, and 5 mV at 300 ns and 0.8 mV at 500 ns
    assert found["settle_1p_after_idle_ns"] == pytest.approx(1000 + 1112.5 * 0.5 / 0.6 - 112.5, abs=1e-3)
    assert found["settle_10n_after_idle_ns"] == pytest.approx(300 + 200 * 4 / 4.2 - 112.5, abs=1e-3)
    assert found["settle_ns"] == pytest.approx(found["settle_1p_after_idle_ns"])
    assert [found[f"kick_{name}_mv"] for name in CASE_NAMES] == pytest.approx([-5, 3, 2, -3, -8, -4], abs=1e-9)
    assert found["kick_mv"] == pytest.approx(-8, abs=1e-9)
    assert found["out_low_v"] == 0.75 and found["out_high_v"] == 1.0
    assert found["out_2us_1p_after_10n_mv"] == pytest.approx(0.2, abs=1e-9)
    assert found["out_2us_1p_after_idle_mv"] == pytest.approx(0.9, abs=1e-9)


def test_exponential_against_hand_calculation(tmp_path):
    # t = tau ln(step / band): 80 ns ln(50) = 312.96 ns
    tau, step = 80e-9, 0.05
    write_run(tmp_path, outputs={"10n_after_1p": exponential(0.75, step, tau)})
    found, _ = figures(tmp_path)
    assert found["settle_10n_after_1p_ns"] == pytest.approx(tau * math.log(step / BAND_V) * 1e9, rel=0.01)
    assert found["settle_ns"] == pytest.approx(312.96, rel=0.01)


def test_later_entry_counts(tmp_path):
    # inside by 200 ns, out again from 900 to 1400 ns
    def output(t):
        if t <= EDGE + 200e-9:
            return 1.0 + 0.01
        if EDGE + 900e-9 < t < EDGE + 1400e-9:
            return 1.0 + 0.0015
        return 1.0

    write_run(tmp_path, outputs={"1p_after_1p": output})
    found, _ = figures(tmp_path)
    assert found["settle_1p_after_1p_ns"] == pytest.approx(1400, abs=1.5)


@pytest.mark.parametrize("offset_mv, settled_ns", [(0.999, 300), (1.001, 1500)])
def test_band_edge(tmp_path, offset_mv, settled_ns):
    # 20 mV off until 300 ns after the edge, then just inside or just outside the band until 1500 ns
    outputs = {"1p_after_10n": lambda t: 1.02 if t <= EDGE + 300e-9 else plateau(1.0, offset_mv * 1e-3, 1500e-9)(t)}
    write_run(tmp_path, outputs=outputs)
    found, _ = figures(tmp_path)
    assert found["settle_1p_after_10n_ns"] == pytest.approx(settled_ns, abs=1.5)


@pytest.mark.parametrize("order", [("1p_after_10n", "10n_after_10n"), ("10n_after_10n", "1p_after_10n")])
def test_latest_case_is_picked(tmp_path, order):
    early, late = order
    write_run(tmp_path, outputs={early: plateau(FINAL[early], 0.002, 500e-9),
                                 late: plateau(FINAL[late], 0.002, 1500e-9)})
    found, _ = figures(tmp_path)
    assert found[f"settle_{early}_ns"] == pytest.approx(500, abs=1.5)
    assert found["settle_ns"] == pytest.approx(1500, abs=1.5)


@pytest.mark.parametrize("order", [("1p_after_idle", "10n_after_1p"), ("10n_after_1p", "1p_after_idle"),
                                   ("10n_after_idle", "1p_after_1p"), ("1p_after_1p", "10n_after_idle")])
def test_latest_case_is_picked_with_an_idle_column(tmp_path, order):
    early, late = order
    write_run(tmp_path, outputs={early: plateau(FINAL[early], -0.002, 700e-9),
                                 late: plateau(FINAL[late], -0.002, 1800e-9)})
    found, _ = figures(tmp_path)
    assert found[f"settle_{early}_ns"] == pytest.approx(700, abs=1.5)
    assert found[f"settle_{late}_ns"] == pytest.approx(1800, abs=1.5)
    assert found["settle_ns"] == pytest.approx(1800, abs=1.5)


def idle_start(final, offset, rise=50e-9):
    """An idle column: 0 V until the edge, then a ramp to final plus offset, held to the end."""
    return lambda t: 0.0 if t <= EDGE else (final + offset) * min((t - EDGE) / rise, 1.0)


@pytest.mark.parametrize("name", IDLE_CASES)
def test_idle_column_that_never_settles_fails_the_row(tmp_path, name):
    # the probe of the extracted pixel left the 1 pA column 2.24 mV high at 2 and 4 us
    write_run(tmp_path, outputs={name: idle_start(FINAL[name], 0.00224)})
    found, notes = figures(tmp_path)
    assert found[f"settle_{name}_ns"] >= WINDOW_S * 1e9
    assert found["settle_ns"] == found[f"settle_{name}_ns"] > ROWS["settle"]["max"]
    assert found[f"out_2us_{name}_mv"] == pytest.approx(2.24, abs=1e-6)
    assert len(notes) == 1 and name in notes[0] and "+2.240 mV" in notes[0]


@pytest.mark.parametrize("offset_mv, held", [(0.999, True), (1.001, False)])
def test_idle_column_either_side_of_the_band(tmp_path, offset_mv, held):
    write_run(tmp_path, outputs={"1p_after_idle": idle_start(1.0, offset_mv * 1e-3)})
    found, notes = figures(tmp_path)
    if held:
        assert found["settle_1p_after_idle_ns"] == pytest.approx(50, abs=1.5)
    assert (found["settle_ns"] <= ROWS["settle"]["max"]) is held
    assert (notes == []) is held


@pytest.mark.parametrize("kicks, worst", [
    ({"1p_after_10n": 3e-3, "10n_after_1p": -5e-3}, -5.0),
    ({"1p_after_10n": -5e-3, "10n_after_1p": 3e-3}, -5.0),
    ({"1p_after_10n": 5e-3, "10n_after_1p": -3e-3}, 5.0),
    ({"1p_after_10n": -3e-3, "10n_after_1p": 5e-3}, 5.0),
])
def test_worst_kick(tmp_path, kicks, worst):
    # each node steps by its kick at the edge and recovers to a third of it
    def node(kick):
        return lambda t: 2.0 + (0.0 if t <= EDGE else kick if t < EDGE + 20e-9 else kick / 3)

    write_run(tmp_path, nodes={name: node(kick) for name, kick in kicks.items()})
    found, _ = figures(tmp_path)
    assert found["kick_mv"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("low, high", [((0.74, 0.76), (1.03, 1.05)), ((0.76, 0.74), (1.05, 1.03))])
def test_least_and_greatest_output(tmp_path, low, high):
    finals = {"10n_after_1p": low[0], "10n_after_10n": low[1], "1p_after_10n": high[0], "1p_after_1p": high[1]}
    write_run(tmp_path, outputs={name: exponential(value, 0.02, 50e-9) for name, value in finals.items()},
              finals=finals)
    found, _ = figures(tmp_path)
    assert found["out_low_v"] == pytest.approx(0.74)
    assert found["out_high_v"] == pytest.approx(1.05)


@pytest.mark.parametrize("name", CASE_NAMES)
@pytest.mark.parametrize("settled_ns", [1999, 2001])
def test_settle_either_side_of_its_limit(tmp_path, name, settled_ns):
    write_run(tmp_path, outputs={name: plateau(FINAL[name], 0.002, settled_ns * 1e-9)}, step=0.5e-9)
    found, _ = figures(tmp_path)
    assert found[f"settle_{name}_ns"] == pytest.approx(settled_ns, abs=0.6)
    assert found["settle_ns"] == pytest.approx(settled_ns, abs=0.6)
    assert (found["settle_ns"] <= ROWS["settle"]["max"]) == (settled_ns < 2000)


@pytest.mark.parametrize("row, value", [("column_out_low", 0.399), ("column_out_low", 0.401),
                                        ("column_out_high", 1.399), ("column_out_high", 1.401)])
def test_outputs_either_side_of_their_limits(tmp_path, row, value):
    name, figure = ("10n_after_10n", "out_low_v") if row == "column_out_low" else ("1p_after_1p", "out_high_v")
    write_run(tmp_path, outputs={name: exponential(value, 0.02, 50e-9)}, finals={name: value})
    found, _ = figures(tmp_path)
    limits = ROWS[row]
    held = limits.get("min", -math.inf) <= found[figure] <= limits.get("max", math.inf)
    assert found[figure] == pytest.approx(value)
    assert held == (value in (0.401, 1.399))


def test_never_settled_fails_the_row(tmp_path):
    write_run(tmp_path, outputs={"1p_after_1p": plateau(1.0, -0.0019, 1.0)})
    found, notes = figures(tmp_path)
    assert found["settle_ns"] >= WINDOW_S * 1e9 > ROWS["settle"]["max"]
    assert len(notes) == 1 and "1p_after_1p" in notes[0]


# inputs that must fail

def broken(tmp_path, change):
    shutil.copytree(HAND, tmp_path, dirs_exist_ok=True)
    change(tmp_path)
    with pytest.raises(SettleError) as error:
        figures(tmp_path)
    return str(error.value)


def edit(name, old, new):
    def change(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return change


@pytest.mark.parametrize("change, says", [
    (lambda folder: (folder / settle.WAVEFORMS).unlink(), "no such file"),
    (lambda folder: (folder / settle.FINALS).unlink(), "no such file"),
    (lambda folder: (folder / settle.WAVEFORMS).write_text(""), "empty"),
    (edit(settle.WAVEFORMS, "0.998 ", "0.99x "), "not a number"),
    (edit(settle.WAVEFORMS, "0.998 ", "nan "), "not a finite number"),
    (edit(settle.WAVEFORMS, "0.998 ", ""), "values for"),
    (edit(settle.WAVEFORMS, "v(out_10n_after_1p)", "v(out_10n_after_2p)"), "no column v(out_10n_after_1p)"),
    (edit(settle.FINALS, "v(out_1p_after_1p)", "v(out_1p)"), "no column v(out_1p_after_1p)"),
    (edit(settle.WAVEFORMS, "v(out_1p_after_idle)", "v(out_1p_idle)"), "no column v(out_1p_after_idle)"),
    (edit(settle.WAVEFORMS, "v(node_measured_10n_after_idle)", "v(node_idle)"),
     "no column v(node_measured_10n_after_idle)"),
    (edit(settle.FINALS, "v(out_10n_after_idle)", "v(out_10n)"), "no column v(out_10n_after_idle)"),
    (edit(settle.WAVEFORMS, "1.0015          2.097", "1.0015          2.O97"), "not a number"),
    (edit(settle.WAVEFORMS, "1.0009          2.098", "1.0009"), "values for"),
    (edit(settle.WAVEFORMS, " 4.2e-06 ", " 4.0e-06 "), "short of the 4000 ns window"),
    (edit(settle.WAVEFORMS, " 3.0e-07 ", " 5.0e-07 "), "time does not rise"),
    (edit(settle.FINALS, " 3.3 ", " 0.0 "), "measured row's select is 0"),
    (edit(settle.WAVEFORMS, " 0.0e+00         0.0             3.3 ", " 0.0e+00         0.0             0.0 "),
     "previous row's select at the start"),
])
def test_bad_input_fails(tmp_path, change, says):
    assert says in broken(tmp_path, change)


def test_final_point_twice_fails(tmp_path):
    def change(folder):
        path = folder / settle.FINALS
        path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    assert "more than one operating point" in broken(tmp_path, change)


def test_case_that_never_leaves_the_band_fails(tmp_path):
    write_run(tmp_path, outputs={"10n_after_10n": lambda t: 0.75 + 0.0005})
    with pytest.raises(SettleError, match="never leaves"):
        figures(tmp_path)


# the post as the sign-off command runs it

def post(folder, **environment):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"} | environment
    return subprocess.run([sys.executable, "-m", "rowsa.settle", *([str(folder)] if folder else [])],
                          cwd=ROOT, env=env | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_post_prints_every_figure():
    done = post(None, SIGNOFF_DIR=str(HAND))
    assert done.returncode == 0, done.stderr
    printed = re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)
    assert [name for name, _ in printed] == list(FIGURES) == list(POSTED["settle"])
    assert all(math.isfinite(float(value)) for _, value in printed)


def test_post_fails_with_one_line(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "no such file" in done.stderr


def test_post_needs_a_folder():
    done = post(None)
    assert done.returncode != 0 and len(done.stderr.splitlines()) == 1


# the deck

@pytest.fixture(scope="module")
def deck():
    return render_bench("settle", load_pixel(ROOT / "design" / "pixel.toml"))


def circuit(text):
    return re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text)


def test_deck_takes_column_load_and_bias_from_signoff(deck):
    lines = circuit(deck).splitlines()
    loads = [line for line in lines if line.lower().startswith("ccolumn_")]
    sinks = [line for line in lines if line.lower().startswith("icolumn_")]
    assert len(loads) == len(CASE_NAMES)
    assert len(sinks) == len(CASE_NAMES) - len(IDLE_CASES)
    assert all(line.split()[3] == "{cload}" for line in loads)
    assert all(line.split()[3] == "{icol}" for line in sinks)
    assert "Vcolumn_idle column_idle 0 {icol}" in lines


def test_idle_columns_start_with_every_row_off(deck):
    lines = circuit(deck).splitlines()
    assert "Vsel_idle sel_idle 0 0" in lines
    for name in IDLE_CASES:
        rows = [line.split()[4] for line in lines if line.startswith("X") and line.split()[5] == f"out_{name}"]
        assert rows == ["sel_idle", "sel_measured"]
        assert f"Bcolumn_{name} out_{name} 0 i = v(column_idle) * tanh(v(out_{name}) / 0.1)" in lines
    # the others' previous row is selected at the start
    for name in set(CASE_NAMES) - set(IDLE_CASES):
        rows = [line.split()[4] for line in lines if line.startswith("X") and line.split()[5] == f"out_{name}"]
        assert rows == ["sel_previous", "sel_measured"]


def test_idle_sinks_leave_the_drive_search_with_the_others(deck):
    control = deck[deck.index(".control"):]
    search, measured = control.index("\nop\n"), control.index("option rshunt=1e30")
    off = [match.start() for match in re.finditer(r"alter (icolumn_\w+|vcolumn_idle) dc = 0\n", control)]
    on = [match.start() for match in re.finditer(r"alter (icolumn_\w+|vcolumn_idle) dc = column_bias\n", control)]
    assert len(off) == len(on) == len(CASE_NAMES) - len(IDLE_CASES) + 1
    assert all(place < search for place in off)
    assert all(search < place < measured for place in on)


def test_idle_columns_in_ngspice(tmp_path):
    # the schematic pixel at tt, with the locked column load and bias
    pixel = load_pixel(ROOT / "design" / "pixel.toml")
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(pixel_netlist(pixel))
    title, rest = render_bench("settle", pixel).split("\n", 1)
    header = [f'.lib "{library(pixel.kit)}" tt', f".temp {TEMP_C:g}", ".param vdd=3.3 cload=1p icol=2u", f'.include "{netlist}"']
    run("settle", "\n".join([title, *header, rest]), ["beta_1p", "beta_10n"], runs=tmp_path)
    found, _ = figures(tmp_path / "settle")

    # every row off holds the column at 0 V until the measured row rises
    window = settle.read_table(tmp_path / "settle" / settle.WAVEFORMS)
    for name in IDLE_CASES:
        assert abs(window[f"v(out_{name})"][0]) < 1e-3
    # the idle sink is off during the drive search, so the same light gives the same output
    assert found["out_1p_after_idle_v"] == pytest.approx(found["out_1p_after_1p_v"], abs=2e-4)
    assert found["out_10n_after_idle_v"] == pytest.approx(found["out_10n_after_10n_v"], abs=2e-4)


def test_deck_writes_what_the_post_reads(deck):
    written = " ".join(line for line in deck.splitlines() if line.strip().startswith("wrdata"))
    assert settle.WAVEFORMS in written and settle.FINALS in written
    for name in CASE_NAMES:
        assert f"v(out_{name})" in written and f"v(node_measured_{name})" in written
    stop = float(re.search(r"^\s*tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    assert stop >= EDGE + WINDOW_S


def test_deck_follows_the_design_file(tmp_path):
    text = (ROOT / "design" / "pixel.toml").read_text()
    text = re.sub(r"(?m)^keeper_na = .*$", "keeper_na = 250.0", text)
    text = text.replace("[device.nk]\nw = 0.42\nl = 4.0", "[device.nk]\nw = 0.84\nl = 6.0")
    design = tmp_path / "pixel.toml"
    design.write_text(text)
    deck = render_bench("settle", load_pixel(design))
    assert re.search(r"^Ikeeper avdd_keeper vkeep 2\.5e-07$", deck, re.MULTILINE)
    assert re.search(r"^\s*alter ikeeper dc = 2\.5e-07$", deck, re.MULTILINE)
    assert re.search(r"^Xkeeper vkeep vkeep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0\.84 l=6$", deck, re.MULTILINE)
