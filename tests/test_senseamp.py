import math
import re
from pathlib import Path

import pytest

import rowsa.mismatch
from rowsa.cli import main
from rowsa.mismatch import Pelgrom
from rowsa.senseamp import (CYCLE_S, RANGE_MV, STEPS, UPDATE_S, WARMUP, bench_offset, bench_resolve,
                            least_input_fingers, load_senseamp, pair_sigma_mv, senseamp_netlist, size_senseamp)
from rowsa.spice import library, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "senseamp.toml"
STANDIN = CASES / "standin_senseamp.spice"

LSB_MV = RANGE_MV / 2 ** STEPS

# the kit's threshold sigma in the tt_mm section, from the probe, as a pair's difference
KIT_AVT = {"pfet": 12.0 * math.sqrt(2), "nfet": 8.2 * math.sqrt(2)}


@pytest.fixture(scope="module")
def amp():
    return load_senseamp(DESIGN)


@pytest.fixture
def kit_mismatch(monkeypatch):
    def measure(kind, kit="sky130A", **_):
        return Pelgrom(kind, KIT_AVT[kind], 40, ())

    monkeypatch.setattr(rowsa.mismatch, "measure_pelgrom", measure)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The kit's Monte Carlo at the tool's own seeds, run once for the module."""
    runs = tmp_path_factory.mktemp("mismatch")
    return {kind: rowsa.mismatch.measure_pelgrom(kind, runs=runs) for kind in ("nfet", "pfet")}


@pytest.fixture
def kit_measured(monkeypatch, measured):
    monkeypatch.setattr(rowsa.mismatch, "measure_pelgrom", lambda kind, kit="sky130A", **_: measured[kind])


def with_params(deck, params, include=None, corner=None):
    title, rest = deck.split("\n", 1)
    lines = [title]
    if corner:
        lines.append(f'.lib "{library("sky130A")}" {corner}')
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines.append(f'.include "{include}"')
    return "\n".join(lines) + "\n" + rest


# design file

COMMANDS = [["netlist", "senseamp"], ["bench", "offset"], ["bench", "resolve"]]

FAULTS = [
    ("senseamp_garbled.toml", "device.pin1.w: not valid TOML"),
    ("senseamp_missing_pin2_w.toml", "device.pin2.w: missing"),
    ("senseamp_unknown_key.toml", "hold.depth: unknown key"),
    ("senseamp_nokit.toml", "kit: "),
    ("senseamp_thin_fingers.toml", "device.ns1.fingers: "),
    ("absent.toml", "no such file"),
]


@pytest.mark.parametrize("command", COMMANDS + [["size", "senseamp"]], ids=" ".join)
@pytest.mark.parametrize("case, text", FAULTS)
def test_design_fault_named_on_one_line(capsys, tmp_path, command, case, text):
    output = tmp_path / "out"
    extra = [] if command[0] == "size" else ["-o", str(output)]
    status = main([*command, "--design", str(CASES / case), *extra])
    lines = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"rowsa: error: {CASES / case}: ")
    assert text in lines[0]
    assert not output.exists()


def test_committed_design_loads(amp):
    assert amp.devices["pin1"] == amp.devices["pin2"].__class__("pin1", "pfet", amp.device("pin2").w,
                                                                 amp.device("pin2").l, amp.device("pin2").fingers)
    assert amp.tail.w == amp.device("pref").w * amp.ratio
    assert amp.tail.fingers == amp.device("pref").fingers * amp.ratio


def test_netlist_has_no_multiplier_and_no_ideal_element(amp):
    cards = [line for line in senseamp_netlist(amp).splitlines() if line and not line.startswith("*")]
    body = cards[cards.index(next(card for card in cards if card.startswith(".subckt"))) + 1:-1]
    assert all(card.startswith("X") for card in body)
    assert not [card for card in body if re.search(r"\bm=", card)]
    assert sum("cap_mim_m3_2" in card for card in body) == 2


# Pelgrom's law

def test_pair_sigma_by_hand():
    # 17 mV um over sqrt(32 um x 1 um) = 17 / 5.657 = 3.005 mV
    assert pair_sigma_mv(Pelgrom("pfet", 17.0, 40, ()), 32.0, 1.0) == pytest.approx(3.005, abs=1e-3)


def test_least_pair_by_hand():
    # (17 / 3)^2 = 32.1 um2 takes five 8 um fingers at 1 um, and 16.97 mV um gives exactly 32 um2
    assert least_input_fingers(Pelgrom("pfet", 17.0, 40, ())) == 5
    assert least_input_fingers(Pelgrom("pfet", 12.0 * math.sqrt(2), 40, ())) == 4


def test_committed_design_is_what_size_writes(amp, kit_measured, measured, tmp_path):
    sizing = size_senseamp(amp, 10, 50, runs=tmp_path)
    assert sizing.senseamp.devices == amp.devices
    assert (sizing.senseamp.hold_w, sizing.senseamp.hold_l) == (amp.hold_w, amp.hold_l)
    assert (sizing.senseamp.reference_ua, sizing.senseamp.ratio) == (amp.reference_ua, amp.ratio)
    pair = amp.device("pin1")
    assert sizing.prediction.pair_mv == pytest.approx(measured["pfet"].avt_mv_um / math.sqrt(pair.w * pair.l),
                                                      rel=1e-9)

    # a wider pair is always slower and has less offset
    sigmas = [row.sigma_mv for row in sizing.table]
    times = [row.resolve_s for row in sizing.table]
    assert sigmas == sorted(sigmas, reverse=True)
    assert times == sorted(times)


# offset bench on the behavioural stand-in

def standin_offset(amp, tmp_path, offset_mv, kick_mv=0.0, memory_mv=0.0):
    params = {"vdd": 3.3, "vcm": 0.4, "cload": "50f", "standin_offset": f"{offset_mv}m",
              "standin_kick": f"{kick_mv}m", "standin_memory": f"{memory_mv}m"}
    deck = with_params(bench_offset(amp), params, STANDIN)
    return run("offset", deck, ["offset_mv"], runs=tmp_path)["offset_mv"]


@pytest.mark.parametrize("offset_mv", [3.1, -3.1, 3.02, -3.02])
def test_bisection_finds_an_offset_just_past_the_limit(amp, tmp_path, offset_mv):
    found = standin_offset(amp, tmp_path, offset_mv)
    assert found == pytest.approx(offset_mv, abs=LSB_MV)
    assert abs(found) > 3


def test_kick_before_the_decision_is_in_the_figure(amp, tmp_path):
    # HOLD1 is kicked up 2 mV as the latch starts, so the column must be 2 mV lower on HOLD1 for a tie
    assert standin_offset(amp, tmp_path, 0.0, kick_mv=2.0) == pytest.approx(-2.0, abs=LSB_MV)


def test_previous_decision_reaches_the_figure(amp, tmp_path):
    # A threshold that follows the previous decision gives another figure than a fresh start would, because
    # the decisions run back to back in one transient
    found = standin_offset(amp, tmp_path, 0.5, memory_mv=1.0)
    assert abs(found - 0.5) > 2 * LSB_MV
    assert -0.5 <= found <= 1.5


def test_offset_deck_is_one_transient(amp):
    control = bench_offset(amp).split(".control", 1)[1].split(".endc", 1)[0]
    commands = [line.split()[0] for line in control.splitlines() if line.strip()]
    assert commands.count("tran") == 1
    assert not {"reset", "alterparam", "alter", "op", "dc", "run"} & set(commands)


# one mismatch sample through the whole bisection

def static_decision(deck, difference_mv):
    """The offset deck with its state held at a difference, printing the last decision."""
    deck = re.sub(r"^Vrate .*$", "Vrate rate 0 0", deck, flags=re.MULTILINE)
    deck = deck.replace("v(state) * v(phase)", f"{difference_mv}m * v(phase)")
    last = (WARMUP + STEPS - 1) * CYCLE_S + UPDATE_S[0]
    ending = deck[deck.index("meas tran offset_v"):deck.index(".endc")]
    return deck.replace(ending, f"let ahead = v(outp) - v(outn)\nmeas tran decision find ahead at={last:g}\n")


def test_bisection_keeps_the_sample(amp, tmp_path):
    netlist = tmp_path / "senseamp.spice"
    netlist.write_text(senseamp_netlist(amp))
    deck = with_params(bench_offset(amp), {"vdd": 3.3, "vcm": 0.4, "cload": "50f"}, netlist, corner="tt_mm")
    deck = deck.replace(".options gmin=1e-15", ".options gmin=1e-15 seed=7")

    found = run("bisection", deck, ["offset_mv"], runs=tmp_path)["offset_mv"]
    assert abs(found) > 4 * LSB_MV
    below = run("below", static_decision(deck, found - 0.5), ["decision"], runs=tmp_path)["decision"]
    above = run("above", static_decision(deck, found + 0.5), ["decision"], runs=tmp_path)["decision"]
    # OUTP wins under the threshold and OUTN over it
    assert below > 3.0
    assert above < -3.0


# resolve bench against the regeneration estimate

def test_resolve_against_the_estimate(amp, kit_mismatch, tmp_path):
    netlist = tmp_path / "senseamp.spice"
    netlist.write_text(senseamp_netlist(amp))
    deck = with_params(bench_resolve(amp), {"vdd": 3.3, "vcm": 0.4, "vin": "10m", "cload": "50f"}, netlist,
                       corner="tt")
    measured = run("resolve", deck, ["resolve_ns"], runs=tmp_path)["resolve_ns"] * 1e-9
    predicted = size_senseamp(amp, 10, 50, runs=tmp_path).prediction.resolve_s
    # the estimate reads about 0.84 of the transient at tt for the committed design
    assert 1 / 1.3 < measured / predicted < 1.3


def test_size_writes_the_committed_file(kit_measured, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    design = tmp_path / "senseamp.toml"
    design.write_text(DESIGN.read_text())
    assert main(["size", "senseamp", "--resolve-mv", "10", "--load-ff", "50", "--design", str(design),
                 "--write"]) == 0
    assert design.read_text() == DESIGN.read_text()
    table = capsys.readouterr().out.split("speed against offset", 1)[1].splitlines()
    assert sum(line.rstrip().endswith("<- sized") for line in table) == 1


@pytest.mark.parametrize("option, value", [("--resolve-mv", "0"), ("--resolve-mv", "150"), ("--load-ff", "-5"),
                                           ("--load-ff", "2000")])
def test_size_refuses_an_input_out_of_bounds(capsys, option, value):
    assert main(["size", "senseamp", "--design", str(DESIGN), option, value]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"rowsa: error: {option} {value}: must be")


# back-to-back decisions on a design whose offset comes from one cycle to the next

def floating_tail_offset(amp, tmp_path, name, netlist):
    path = tmp_path / f"{name}.spice"
    path.write_text(netlist)
    deck = with_params(bench_offset(amp), {"vdd": 3.3, "vcm": 0.4, "cload": "50f"}, path, corner="tt")
    return run(name, deck, ["offset_mv"], runs=tmp_path)["offset_mv"]


FLOATING_TAIL = (CASES / "senseamp_floating_tail.spice").read_text()
TAIL_RESET = "XR5 TAIL RESET AGND AGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends senseamp"


def test_floating_tail_fails_the_row(amp, tmp_path):
    # 3.28 mV at tt, and within the last step once TAIL is held in reset
    assert floating_tail_offset(amp, tmp_path, "floating", FLOATING_TAIL) > 3
    held = floating_tail_offset(amp, tmp_path, "held", FLOATING_TAIL.replace(".ends senseamp", TAIL_RESET))
    assert abs(held) < 2 * LSB_MV


def test_first_decision_is_not_counted(amp, tmp_path, monkeypatch):
    # Counting the first decision after the operating point throws the bisection off on the floating tail,
    # because that decision follows no other
    monkeypatch.setattr("rowsa.senseamp.WARMUP", 0)
    assert abs(floating_tail_offset(amp, tmp_path, "cold", FLOATING_TAIL)) < 1


# the pixel's help names the sense amplifier's commands

@pytest.mark.parametrize("command", ["size", "netlist"])
def test_help_names_the_senseamp(capsys, command):
    with pytest.raises(SystemExit):
        main([command, "--help"])
    assert "senseamp" in capsys.readouterr().out


def test_unknown_bench_names_every_bench(capsys):
    assert main(["bench", "nosuch"]) == 2
    line = capsys.readouterr().err.strip()
    assert "offset" in line and "resolve" in line and "settle" in line
