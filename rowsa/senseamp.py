"""The column sense amplifier's design file, netlist, benches and sizing."""

import math
from dataclasses import dataclass

from .constants import BOLTZMANN, TEMP_C, kelvin
from .design import (GRID_UM, MIM_MAX, MIM_MIN, RowsaError, _check_keys, _get, _load, _number, _on_grid,
                     check_kit)
from .render import number, render, write_atomic
from .spice import library, run

SENSEAMP_PORTS = ("COL", "S1", "S2", "RESET", "IREF", "OUTP", "OUTN", "AVDD", "AGND")

# devices of the design file and their kind; the tail mirror is the reference repeated, so it has no entry
DEVICES = {
    "ns1": "nfet", "ns2": "nfet",
    "pin1": "pfet", "pin2": "pfet",
    "pl1": "pfet", "pl2": "pfet",
    "nl1": "nfet", "nl2": "nfet",
    "pref": "pfet",
    "pclk": "pfet",
    "nreset": "nfet",
}

SENSEAMP_KEYS = {
    "kit": None,
    "supply": {"avdd": None},
    "tail": {"reference_ua": None, "ratio": None},
    "hold": {"w": None, "l": None},
    "device": {name: {"w": None, "l": None, "fingers": None} for name in DEVICES},
}

# size bounds of either kind, um
MIN_W = 0.42
MIN_L = 0.5
MAX_W = 200.0
MAX_L = 20.0
MAX_FINGERS = 32
MAX_RATIO = 20
MAX_REFERENCE_UA = 200.0

# second MIM, the kit's sw_cap_mim_ca
MIM_F_PER_UM2 = 2e-15

BENCH_NAMES = ("offset", "resolve")


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    w: float
    l: float
    fingers: int

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_g5v0d10v5"

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Senseamp:
    path: str
    kit: str
    avdd: float
    reference_ua: float
    ratio: int
    devices: dict
    hold_w: float
    hold_l: float

    def device(self, name):
        return self.devices[name]

    @property
    def tail(self):
        reference = self.devices["pref"]
        return Transistor("ptail", "pfet", reference.w * self.ratio, reference.l, reference.fingers * self.ratio)

    @property
    def tail_ua(self):
        return self.reference_ua * self.ratio

    @property
    def hold_f(self):
        return MIM_F_PER_UM2 * self.hold_w * self.hold_l


def _whole(table, path, key, low, high):
    value = _get(table, path, key)
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise RowsaError(f"{path}: {key}: expected a whole number from {low} to {high}, got {value!r}")
    return value


def load_senseamp(path="design/senseamp.toml"):
    path = str(path)
    table = _load(path)
    _check_keys(table, SENSEAMP_KEYS, path)
    kit = check_kit(path, _get(table, path, "kit"))
    avdd = _number(table, path, "supply.avdd", 1.0, 5.5)
    reference_ua = _number(table, path, "tail.reference_ua", 1.0, MAX_REFERENCE_UA)
    ratio = _whole(table, path, "tail.ratio", 1, MAX_RATIO)

    devices = {}
    for name, kind in DEVICES.items():
        key = f"device.{name}"
        w = _on_grid(path, f"{key}.w", _number(table, path, f"{key}.w", MIN_W, MAX_W))
        l = _on_grid(path, f"{key}.l", _number(table, path, f"{key}.l", MIN_L, MAX_L))
        fingers = _whole(table, path, f"{key}.fingers", 1, MAX_FINGERS)
        if w / fingers < MIN_W - 1e-9:
            raise RowsaError(f"{path}: {key}.fingers: {fingers} fingers of {w:g} um leave each under {MIN_W} um")
        _on_grid(path, f"{key}.w", w / fingers)
        devices[name] = Transistor(name, kind, w, l, fingers)

    sides = [_on_grid(path, f"hold.{side}", _number(table, path, f"hold.{side}", MIM_MIN, MIM_MAX))
             for side in ("w", "l")]
    return Senseamp(path, kit, avdd, reference_ua, ratio, devices, *sides)


# netlist

def senseamp_netlist(senseamp):
    return render("senseamp.spice.j2", senseamp=senseamp, ports=SENSEAMP_PORTS, tail=senseamp.tail,
                  **senseamp.devices)


# benches

# one cycle of both benches, s; the decision is read in the update window, well after the latch resolves
CYCLE_S = 40e-9
EDGE_S = 0.2e-9
SAMPLE1_S = (1e-9, 9e-9)
SAMPLE2_S = (12e-9, 20e-9)
EVALUATE_S = (21e-9, 38e-9)
UPDATE_S = (33e-9, 37e-9)
# the column moves to the second level, then back to the first, while both switches are open
SWAP_S = ((10e-9, 11e-9), (38.5e-9, 39.5e-9))
OPEN_S = 0.3e-9

# bisection of the offset bench
STEPS = 14
RANGE_MV = 64.0
# Decisions at D = 0 ahead of the bisection, which are not counted. The first decision after the initial
# operating point has no decision before it, so what one cycle leaves for the next is missing from it.
WARMUP = 2

# a decision is the sign of OUTP - OUTN, read through tanh over this scale
DECISION_V = 0.2


def _edges(cycles, window, high, low="0", inverted=False, closed_at_start=False):
    """PWL points of one pulse a cycle over window, with EDGE_S edges."""
    start, stop = window
    first, second = (low, high) if not inverted else (high, low)
    points = [(0.0, first)]
    if closed_at_start:
        points = [(0.0, second), (OPEN_S, second), (OPEN_S + EDGE_S, first)]
    for cycle in range(cycles):
        base = cycle * CYCLE_S
        points += [(base + start, first), (base + start + EDGE_S, second),
                   (base + stop, second), (base + stop + EDGE_S, first)]
    return points


def _pwl(points):
    return "pwl(" + " ".join(f"{number(time)} {value}" for time, value in points) + ")"


def _phase(cycles):
    """+1 while the column carries the first level and -1 for the second."""
    (out_start, out_stop), (back_start, back_stop) = SWAP_S
    points = [(0.0, "1")]
    for cycle in range(cycles):
        base = cycle * CYCLE_S
        points += [(base + out_start, "1"), (base + out_stop, "-1"), (base + back_start, "-1"),
                   (base + back_stop, "1")]
    return points


def bisection_steps(steps=STEPS, range_mv=RANGE_MV):
    """Step of each decision in V: half the range first, halving after every decision."""
    return [range_mv * 1e-3 / 2 ** (index + 1) for index in range(steps)]


def _rate(steps, first_cycle=0):
    """Current into the 1 F state capacitor that moves it by each step over the update window."""
    start, stop = UPDATE_S
    ramp = EDGE_S / 2
    points = [(0.0, "0")]
    for cycle, step in enumerate(steps, first_cycle):
        base = cycle * CYCLE_S
        amps = step / (stop - start - ramp)
        points += [(base + start, "0"), (base + start + ramp, number(amps)), (base + stop - ramp, number(amps)),
                   (base + stop, "0")]
    return points


def _clocks(cycles):
    # Both switches are closed in the initial operating point, so the holds start at the column and no
    # node floats there; they open before the first sample.
    return {
        "s1": _pwl(_edges(cycles, SAMPLE1_S, "{vdd}", closed_at_start=True)),
        "s2": _pwl(_edges(cycles, SAMPLE2_S, "{vdd}", closed_at_start=True)),
        "reset": _pwl(_edges(cycles, EVALUATE_S, "{vdd}", inverted=True)),
        "phase": _pwl(_phase(cycles)),
    }


def bench_offset(senseamp):
    steps = bisection_steps()
    cycles = WARMUP + len(steps)
    return render("offset.sp.j2", senseamp=senseamp, ports=SENSEAMP_PORTS, clocks=_clocks(cycles),
                  rate=_pwl(_rate(steps, WARMUP)), steps=len(steps), warmup=WARMUP, range_mv=RANGE_MV,
                  stop=cycles * CYCLE_S, decision_v=DECISION_V, cycle=CYCLE_S)


def bench_resolve(senseamp):
    return render("resolve.sp.j2", senseamp=senseamp, ports=SENSEAMP_PORTS, clocks=_clocks(2),
                  stop=2 * CYCLE_S, cycle=CYCLE_S)


def render_senseamp_bench(name, senseamp):
    if name == "offset":
        return bench_offset(senseamp)
    if name == "resolve":
        return bench_resolve(senseamp)
    raise RowsaError(f"bench {name!r} is not a sense amplifier bench (known: {', '.join(BENCH_NAMES)})")


# sizing

# the pair's share of the offset sigma, and the total the size command aims for (half the 10 mV stretch row)
PAIR_SIGMA_MV = 3.0
TARGET_SIGMA_MV = 5.0
INPUT_L_UM = 1.0
INPUT_FINGER_UM = 8.0
# the input widths of the speed against offset table, in fingers
TABLE_FINGERS = (1, 2, 3, 4, 5, 6, 8)

# latch devices as a share of the input width; every one at the input's length
LATCH_P_SHARE = 0.25
LATCH_N_SHARE = 0.125
LATCH_FINGER_UM = (4.0, 2.0)

REFERENCE_UA = 40.0
TAIL_RATIO = 5
REFERENCE = (4.0, 1.0, 2)
CLOCKED = (20.0, 0.5, 4)
SWITCH = (1.0, 0.5, 1)
RESET = (1.0, 0.5, 1)

# the input common mode at which the pair is sized, the low end of the column output
SIZING_VCM = 0.4

# hold capacitor rules: kT/C of the two samples' difference, the switch's pedestal on one hold, and the hold
# against the pair's gates, which take the tail's rise as a common-mode kick at every decision
KTC_MV = 0.3
PEDESTAL_MV = 10.0
KICK_RATIO = 3.5
HOLD_STEP_UM = 0.5


class SizeError(RowsaError):
    pass


@dataclass(frozen=True)
class Point:
    """Small-signal figures of one device at its operating point, from ngspice."""
    gm: float
    cgg: float
    vth: float
    current: float


def _device_card(name, device, drain, gate, source, bulk):
    return (f"X{name} {drain} {gate} {source} {bulk} {device.model} w={number(device.w)} l={number(device.l)} "
            f"nf={device.fingers}")


def operating_deck(senseamp, vcm=SIZING_VCM, corner="tt"):
    """The tail as drawn into both inputs at vcm, a latch pfet and nfet each at half the nominal tail current,
    and a closed sampling switch."""
    branch = senseamp.tail_ua * 0.5e-6
    lines = [
        "* operating points of the sense amplifier's devices (rowsa size senseamp)",
        f'.lib "{library(senseamp.kit)}" {corner}',
        f".temp {TEMP_C:g}",
        ".options gmin=1e-15",
        f"Vavdd avdd 0 {number(senseamp.avdd)}",
        f"Vcm vcm 0 {number(vcm)}",
        f"Iref iref 0 {number(senseamp.reference_ua * 1e-6)}",
        _device_card("pref", senseamp.device("pref"), "iref", "iref", "avdd", "avdd"),
        _device_card("pclk", senseamp.device("pclk"), "tailm", "0", "avdd", "avdd"),
        _device_card("ptail", senseamp.tail, "tail", "iref", "tailm", "avdd"),
        _device_card("pin", senseamp.device("pin1"), "0", "vcm", "tail", "avdd"),
        _device_card("pin2", senseamp.device("pin2"), "0", "vcm", "tail", "avdd"),
        f"Ipl pgate 0 {number(branch)}",
        _device_card("pl", senseamp.device("pl1"), "pgate", "pgate", "avdd", "avdd"),
        f"Inl avdd ngate {number(branch)}",
        _device_card("nl", senseamp.device("nl1"), "ngate", "ngate", "0", "0"),
        _device_card("ns", senseamp.device("ns1"), "vcm", "avdd", "vcm", "0"),
        ".control",
        "op",
    ]
    for name, kind in POINT_DEVICES.items():
        for field in POINT_FIELDS:
            lines += [f"let {name}_{field} = @m.x{name}.msky130_fd_pr__{kind}_g5v0d10v5[{field}]",
                      f"echo {name}_{field} = $&{name}_{field}"]
    lines += ["let tail_v = v(tail)", "echo tail_v = $&tail_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


POINT_DEVICES = {"pin": "pfet", "pl": "pfet", "nl": "nfet", "ns": "nfet", "ptail": "pfet"}
POINT_FIELDS = ("gm", "cgg", "vth", "id")


def operating_points(senseamp, vcm=SIZING_VCM, runs=None):
    keys = [f"{name}_{field}" for name in POINT_DEVICES for field in POINT_FIELDS] + ["tail_v"]
    extra = {} if runs is None else {"runs": runs}
    values = run("senseamp_op", operating_deck(senseamp, vcm), keys, **extra)
    points = {name: Point(values[f"{name}_gm"], values[f"{name}_cgg"], abs(values[f"{name}_vth"]),
                          abs(values[f"{name}_id"])) for name in POINT_DEVICES}
    points["tail_v"] = values["tail_v"]
    return points


def pair_sigma_mv(pelgrom, w, l):
    """Pelgrom's law for the threshold difference of a pair; avt_mv_um is the pair's coefficient."""
    return pelgrom.avt_mv_um / math.sqrt(w * l)


def integration_gain(points, branch_a):
    """Gain from the input to the latch pfets' sources: X rises to the latch pfet's threshold while the pair
    steers its current, 2 |Vth| over the pair's effective overdrive 2 I / gm."""
    overdrive = 2 * branch_a / points["pin"].gm
    return 2 * points["pl"].vth / overdrive


@dataclass(frozen=True)
class Prediction:
    input_w: float
    input_l: float
    pair_mv: float
    latch_mv: float
    sigma_mv: float
    gain: float
    tau_s: float
    resolve_s: float


def predict(senseamp, points, pelgrom_p, pelgrom_n, load_f, resolve_v, input_w=None):
    """Offset sigma and resolve time at an input width, scaling the measured gm as sqrt(W) and cgg as W."""
    pin, pl, nl = (senseamp.device(name) for name in ("pin1", "pl1", "nl1"))
    input_w = pin.w if input_w is None else input_w
    scale = input_w / pin.w
    branch = points["ptail"].current / 2
    gm_in = points["pin"].gm * math.sqrt(scale)
    cgg_in = points["pin"].cgg * scale

    scaled = dict(points, pin=Point(gm_in, cgg_in, points["pin"].vth, branch))
    gain = integration_gain(scaled, branch)
    pair = pair_sigma_mv(pelgrom_p, input_w, pin.l)
    latch = math.hypot(pair_sigma_mv(pelgrom_p, pl.w, pl.l), pair_sigma_mv(pelgrom_n, nl.w, nl.l)) / gain

    # each output carries the load and the gates of the other side's latch pair
    output_f = load_f + points["pl"].cgg + points["nl"].cgg
    tau = output_f / (points["pl"].gm + points["nl"].gm)

    # The tail charges the pair's sources from ground to their operating point and X follows to the latch
    # pfets' threshold. While the outputs then rise to the latch nfets' threshold, X and TAIL rise with them,
    # so each branch's current charges the pair's gate-source capacitance and the latch pfet's as well.
    tail_s = 2 * cgg_in * points["tail_v"] / (2 * branch)
    threshold_s = points["pl"].cgg * points["pl"].vth / branch
    integrate_s = threshold_s + (output_f + points["pl"].cgg + cgg_in) * points["nl"].vth / branch
    start_v = gain * resolve_v
    regenerate_s = tau * math.log(max(senseamp.avdd / 2 / start_v, 1.0))
    return Prediction(input_w, pin.l, pair, latch, math.hypot(pair, latch), gain, tau,
                      tail_s + integrate_s + regenerate_s)


def hold_capacitor(senseamp, points, vcm=SIZING_VCM):
    """Least hold in F by each rule, and the square plate side that meets all three."""
    kt = kelvin(TEMP_C) * BOLTZMANN
    ktc = 2 * kt / (KTC_MV * 1e-3) ** 2
    charge = points["ns"].cgg * (senseamp.avdd - vcm)
    pedestal = charge / 2 / (PEDESTAL_MV * 1e-3)
    kick = KICK_RATIO * points["pin"].cgg
    least = max(ktc, pedestal, kick)
    side = math.ceil(math.sqrt(least / MIM_F_PER_UM2) / HOLD_STEP_UM - 1e-9) * HOLD_STEP_UM
    if side > MIM_MAX:
        raise SizeError(f"the hold needs {least * 1e15:.0f} fF, more than a {MIM_MAX:g} um plate holds")
    return {"ktc": ktc, "pedestal": pedestal, "kick": kick}, max(side, MIM_MIN)


def _snap(value, step):
    return round(round(value / step) * step, 6)


def sized_devices(input_fingers):
    """Every device for an input pair of this many fingers."""
    input_w = input_fingers * INPUT_FINGER_UM
    devices = {}

    def put(names, kind, w, l, fingers):
        for name in names:
            devices[name] = Transistor(name, kind, _snap(w, GRID_UM), l, fingers)

    put(("pin1", "pin2"), "pfet", input_w, INPUT_L_UM, input_fingers)
    for names, kind, share, finger in ((("pl1", "pl2"), "pfet", LATCH_P_SHARE, LATCH_FINGER_UM[0]),
                                       (("nl1", "nl2"), "nfet", LATCH_N_SHARE, LATCH_FINGER_UM[1])):
        w = max(_snap(input_w * share, GRID_UM), MIN_W)
        put(names, kind, w, INPUT_L_UM, max(1, round(w / finger)))
    put(("pref",), "pfet", *REFERENCE)
    put(("pclk",), "pfet", *CLOCKED)
    put(("ns1", "ns2"), "nfet", *SWITCH)
    put(("nreset",), "nfet", *RESET)
    return devices


def least_input_fingers(pelgrom_p):
    """Fingers of the pair whose own share of the sigma is at most PAIR_SIGMA_MV."""
    area = (pelgrom_p.avt_mv_um / PAIR_SIGMA_MV) ** 2
    return max(1, math.ceil(area / (INPUT_FINGER_UM * INPUT_L_UM) - 1e-9))


@dataclass(frozen=True)
class Sizing:
    senseamp: Senseamp
    points: dict
    prediction: Prediction
    table: tuple
    holds: dict
    pelgrom: tuple


def size_senseamp(design, resolve_mv, load_ff, runs=None):
    from .mismatch import measure_pelgrom

    if not 0 < resolve_mv <= 100:
        raise SizeError(f"--resolve-mv {resolve_mv:g}: must be more than 0 and at most 100 mV")
    if not 0 < load_ff <= 1000:
        raise SizeError(f"--load-ff {load_ff:g}: must be more than 0 and at most 1000 fF")
    extra = {} if runs is None else {"runs": runs}
    try:
        pelgrom_p = measure_pelgrom("pfet", kit=design.kit, **extra)
        pelgrom_n = measure_pelgrom("nfet", kit=design.kit, **extra)
    except NotImplementedError as error:
        raise SizeError(str(error)) from None

    fingers = least_input_fingers(pelgrom_p)
    sized = Senseamp(design.path, design.kit, design.avdd, REFERENCE_UA, TAIL_RATIO, sized_devices(fingers),
                     design.hold_w, design.hold_l)
    points = operating_points(sized, runs=runs)
    holds, side = hold_capacitor(sized, points)
    sized = Senseamp(sized.path, sized.kit, sized.avdd, sized.reference_ua, sized.ratio, sized.devices, side, side)

    load_f, resolve_v = load_ff * 1e-15, resolve_mv * 1e-3
    chosen = predict(sized, points, pelgrom_p, pelgrom_n, load_f, resolve_v)
    table = tuple(predict(sized, points, pelgrom_p, pelgrom_n, load_f, resolve_v, input_w=count * INPUT_FINGER_UM)
                  for count in TABLE_FINGERS)
    return Sizing(sized, points, chosen, table, holds, (pelgrom_p, pelgrom_n))


def report(sizing, resolve_mv, load_ff):
    amp = sizing.senseamp
    chosen = sizing.prediction
    pelgrom_p, pelgrom_n = sizing.pelgrom
    lines = [
        f"mismatch: pfet pair {pelgrom_p.avt_mv_um:.2f} mV um, nfet pair {pelgrom_n.avt_mv_um:.2f} mV um "
        f"({pelgrom_p.samples} and {pelgrom_n.samples} samples)",
        f"tail: {amp.reference_ua:g} uA reference x {amp.ratio} = {amp.tail_ua:g} uA, "
        f"{sizing.points['ptail'].current * 1e6:.0f} uA into the pair at VCM {SIZING_VCM:g} V (TAIL at "
        f"{sizing.points['tail_v']:.2f} V)",
        "",
        "device  kind  W (um)  L (um)  fingers",
    ]
    for name, device in [*amp.devices.items(), ("ptail", amp.tail)]:
        lines.append(f"{name:<7} {device.kind:<5} {device.w:>6g}  {device.l:>6g}  {device.fingers:>7d}")
    holds = sizing.holds
    lines += [
        f"hold: {amp.hold_w:g} x {amp.hold_l:g} um second MIM, {amp.hold_f * 1e15:.0f} fF (kT/C needs "
        f"{holds['ktc'] * 1e15:.0f} fF, the {PEDESTAL_MV:g} mV pedestal {holds['pedestal'] * 1e15:.0f} fF, "
        f"{KICK_RATIO:g} x the pair's gates {holds['kick'] * 1e15:.0f} fF)",
        "",
        f"at VCM {SIZING_VCM:g} V, tt: offset sigma {chosen.sigma_mv:.2f} mV (pair {chosen.pair_mv:.2f}, latch "
        f"{chosen.latch_mv:.2f} through a gain of {chosen.gain:.2f}); C/gm {chosen.tau_s * 1e12:.0f} ps; "
        f"resolve {chosen.resolve_s * 1e9:.2f} ns for {resolve_mv:g} mV into {load_ff:g} fF",
        "",
        "speed against offset, input pair at L = {:g} um".format(INPUT_L_UM),
        "W (um)  area (um2)  pair (mV)  latch (mV)  sigma (mV)  C/gm (ps)  resolve (ns)",
    ]
    for row in sizing.table:
        mark = "  <- sized" if row.input_w == chosen.input_w else ""
        lines.append(f"{row.input_w:>6g}  {row.input_w * row.input_l:>10g}  {row.pair_mv:>9.2f}  "
                     f"{row.latch_mv:>10.2f}  {row.sigma_mv:>10.2f}  {row.tau_s * 1e12:>9.0f}  "
                     f"{row.resolve_s * 1e9:>12.2f}{mark}")
    return "\n".join(lines) + "\n"


def design_text(amp, command):
    lines = [
        f"# Sense amplifier sizes, written by {command}",
        f'kit = "{amp.kit}"',
        "",
        "[supply]",
        f"avdd = {amp.avdd:g}",
        "",
        "# the reference current comes in on IREF, and the tail mirror is the reference device repeated",
        "[tail]",
        f"reference_ua = {amp.reference_ua:g}",
        f"ratio = {amp.ratio}",
        "",
        "# second MIM plates of both holds, um",
        "[hold]",
        f"w = {amp.hold_w:g}",
        f"l = {amp.hold_l:g}",
    ]
    for name, device in amp.devices.items():
        lines += ["", f"[device.{name}]", f"w = {device.w:g}", f"l = {device.l:g}", f"fingers = {device.fingers}"]
    return "\n".join(lines) + "\n"


def write_design(path, amp, command):
    write_atomic(path, design_text(amp, command))
