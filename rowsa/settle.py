"""Settle time and kick of the column output, the post script of the settle bench."""

import math
import os
import sys
from pathlib import Path

# emitter current of each light level, A
LEVELS = {"1p": 1e-12, "10n": 1e-8}
SPOKEN = {"1p": "1 pA", "10n": "10 nA"}

# what the column held before the measured row: a row at a level, or no row at all for a long time
IDLE = "idle"

# (measured level, previous level or IDLE) of each case
CASES = (("1p", "10n"), ("1p", "1p"), ("10n", "1p"), ("10n", "10n"), ("1p", IDLE), ("10n", IDLE))

BAND_V = 1e-3
WINDOW_S = 4e-6
# the review's reading of the bare pixel, after the edge
SAMPLE_S = 2e-6

# select edges
PREVIOUS_FALL_S = 100e-9
MEASURED_RISE_S = 110e-9
EDGE_S = 5e-9
STEP_S = 1e-9

WAVEFORMS = "settle_window.txt"
FINALS = "settle_final.txt"

# a select line counts as at its rail within this
RAIL_V = 1e-3


class SettleError(Exception):
    """A run folder whose files can't give the figures."""


def case_name(measured, previous):
    return f"{measured}_after_{previous}"


CASE_NAMES = tuple(case_name(*case) for case in CASES)

FIGURES = ("settle_ns", "kick_mv", "out_low_v", "out_high_v") + tuple(
    f"{kind}_{name}_{unit}" for name in CASE_NAMES
    for kind, unit in (("settle", "ns"), ("kick", "mv"), ("out", "v"), ("out_2us", "mv")))


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SettleError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SettleError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise SettleError(f"{path}: empty")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise SettleError(f"{path}: a column name is repeated in {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SettleError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise SettleError(f"{path}: line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise SettleError(f"{path}: line {number}: {word} is not a finite number")
            columns[name].append(value)
    if not columns[names[0]]:
        raise SettleError(f"{path}: no values under its names")
    return columns


def column(table, name, path):
    try:
        return table[name]
    except KeyError:
        raise SettleError(f"{path}: no column {name}") from None


def rising(time, values, level):
    """Time at which the values first rise through the level, interpolated, or None."""
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def sample(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return None


def settle_time(time, output, final, start, band=BAND_V):
    """Time after start of the last entry into the band about final.

    None when the output is outside the band at the last sample, and 0 when it
    never leaves the band after start.
    """
    errors = [abs(value - final) for value in output]
    if errors[-1] > band:
        return None
    outside = None
    for index in range(len(time) - 1, -1, -1):
        if time[index] < start:
            break
        if errors[index] > band:
            outside = index
            break
    if outside is None:
        return 0.0
    inside = outside + 1
    share = (errors[outside] - band) / (errors[outside] - errors[inside])
    entry = time[outside] + share * (time[inside] - time[outside])
    return max(entry - start, 0.0)


def kick(values):
    """Signed excursion of largest magnitude from the first value."""
    return worst(value - values[0] for value in values)


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal ones."""
    return max(values, key=abs)


def check_selects(window, final, window_path, final_path):
    """The rows as meant: previous selected at the start, measured at the end and in the final point."""
    measured = column(window, "v(sel_measured)", window_path)
    previous = column(window, "v(sel_previous)", window_path)
    high = measured[-1]
    if high < 1.0:
        raise SettleError(f"{window_path}: the measured row's select ends at {high:.4g} V, so it is never selected")
    wanted = [
        (window_path, measured[0], 0.0, "the measured row's select at the start"),
        (window_path, previous[0], high, "the previous row's select at the start"),
        (window_path, previous[-1], 0.0, "the previous row's select at the end"),
        (final_path, column(final, "v(sel_measured)", final_path)[0], high, "the measured row's select"),
        (final_path, column(final, "v(sel_previous)", final_path)[0], 0.0, "the previous row's select"),
    ]
    for path, value, meant, what in wanted:
        if abs(value - meant) > RAIL_V:
            raise SettleError(f"{path}: {what} is {value:.6g} V, not {meant:.6g} V")
    return measured, high


def figures(folder):
    """The bench's figures from a run folder, and notes on cases that never settled."""
    folder = Path(folder)
    window_path, final_path = folder / WAVEFORMS, folder / FINALS
    window = read_table(window_path)
    final = read_table(final_path)
    if len(next(iter(final.values()))) != 1:
        raise SettleError(f"{final_path}: holds more than one operating point")

    time = column(window, "time", window_path)
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SettleError(f"{window_path}: time does not rise from line to line")
    measured, high = check_selects(window, final, window_path, final_path)

    edge = rising(time, measured, high / 2)
    if edge is None:
        raise SettleError(f"{window_path}: the measured row's select never rises")
    if time[-1] < edge + WINDOW_S * (1 - 1e-9):
        raise SettleError(f"{window_path}: ends {(time[-1] - edge) * 1e9:.1f} ns after the select edge, "
                          f"short of the {WINDOW_S * 1e9:.0f} ns window")

    found, notes = {}, []
    for name in CASE_NAMES:
        output = column(window, f"v(out_{name})", window_path)
        node = column(window, f"v(node_measured_{name})", window_path)
        settled = column(final, f"v(out_{name})", final_path)[0]

        # A case that never settles is given the window's length, which fails the row because the window is longer.
        seconds = settle_time(time, output, settled, edge)
        if seconds is None:
            seconds = time[-1] - edge
            notes.append(f"{name} is still {(output[-1] - settled) * 1e3:+.3f} mV from its final value at the end "
                         f"of the window, so its settle time is given as the window, {seconds * 1e9:.1f} ns")
        elif seconds == 0:
            raise SettleError(f"{window_path}: {name} never leaves {BAND_V * 1e3:g} mV of its final value "
                              "after the select edge, so the selects did not reach its column")

        found[f"settle_{name}_ns"] = seconds * 1e9
        found[f"kick_{name}_mv"] = kick(node) * 1e3
        found[f"out_{name}_v"] = settled
        found[f"out_2us_{name}_mv"] = (sample(time, output, edge + SAMPLE_S) - settled) * 1e3

    found["settle_ns"] = max(found[f"settle_{name}_ns"] for name in CASE_NAMES)
    found["kick_mv"] = worst(found[f"kick_{name}_mv"] for name in CASE_NAMES)
    levels = dict(zip(CASE_NAMES, (measured for measured, _ in CASES)))
    found["out_low_v"] = min(found[f"out_{name}_v"] for name in CASE_NAMES if levels[name] == "10n")
    found["out_high_v"] = max(found[f"out_{name}_v"] for name in CASE_NAMES if levels[name] == "1p")
    return found, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle: give the run folder, or set SIGNOFF_DIR as the sign-off command does", file=sys.stderr)
        return 2
    try:
        found, notes = figures(folder)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"settle: {note}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
