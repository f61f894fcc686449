"""Fill factor of a drawn cell, measured on its GDS by KLayout."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from .design import RowsaError

# We run the script in the klayout binary rather than import KLayout's Python module,
# because CI has only the binary and the module is not in the project's .venv.
SCRIPT = Path(__file__).with_name("fill_klayout.py")

FIGURES = ("fill_pct", "emitters", "emitter_um2", "exposed_um2", "cell_um2")

# Safety stop for a hung KLayout only. The pixel takes about 2 s.
TIMEOUT_S = 300

LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
PNP_MODEL = re.compile(r"^(sky130_fd_pr__)?pnp_", re.IGNORECASE)


class FillError(RowsaError):
    pass


def measure(gds, cell=None):
    """The cell's name and its FIGURES, by name."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise FillError("klayout is not on the PATH")
    command = [klayout, "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"cell={cell or ''}"]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FillError(f"{gds}: klayout still running after {TIMEOUT_S} s, stopped") from None

    if done.returncode != 0:
        lines = [line.strip() for line in done.stderr.splitlines() if line.strip()]
        raise FillError(lines[0] if lines else f"{gds}: klayout exited with status {done.returncode}")

    found = {}
    for line in done.stdout.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in ("cell", *FIGURES) or match.group(1) in found:
            raise FillError(f"{gds}: cannot read klayout's line {line.strip()!r}")
        name, text = match.groups()
        if name == "cell":
            found[name] = text
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FillError(f"{gds}: cannot read klayout's line {line.strip()!r}")
        found[name] = value

    missing = [name for name in ("cell", *FIGURES) if name not in found]
    if missing:
        raise FillError(f"{gds}: klayout printed no {', '.join(missing)}")
    return found["cell"], {name: found[name] for name in FIGURES}


def netlist_pnps(path, cell):
    """PNP devices in a cell's subcircuit of a flat SPICE netlist, m= counted."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FillError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FillError(f"{path}: cannot read ({error})") from None

    # continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    count = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            count = 0
        elif keyword == ".ends" and count is not None:
            return count
        elif count is not None and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and PNP_MODEL.match(plain[-1]):
                multiple = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
                try:
                    count += int(multiple[-1]) if multiple else 1
                except ValueError:
                    raise FillError(f"{path}: cannot read the multiplier of {words[0]}") from None
    if count is None:
        raise FillError(f"{path}: no subcircuit {cell}")
    raise FillError(f"{path}: subcircuit {cell} has no .ends")


def fill_figures(gds, cell=None, netlist=None):
    """The figures of a cell in a GDS file, its emitters checked against a netlist when one is given."""
    name, figures = measure(gds, cell)
    if netlist is not None:
        devices = netlist_pnps(netlist, name)
        if devices != figures["emitters"]:
            raise FillError(f"{netlist}: the PNP count of subcircuit {name} is {devices}, while {gds} draws "
                            f"{figures['emitters']:.0f} emitters")
    return figures


def report(figures):
    return "".join(f"{name} = {figures[name]:.0f}\n" if name == "emitters" else f"{name} = {figures[name]:.4f}\n"
                   for name in FIGURES)
