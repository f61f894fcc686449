"""Batch runs of ngspice, one folder and one thread per deck."""

import math
import os
import re
import subprocess
from pathlib import Path

from .design import RowsaError, pdk_root

RUNS = Path("build/runs")
SEED = 1

# Safety stop for a hung run only. A deck that reaches it has failed, however
# far it got.
TIMEOUT_S = 1800

SPICEINIT = f"""set num_threads=1
set rndseed={SEED}
option gmin=1e-15
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
TROUBLE = re.compile(r"\berror\b|aborted|ignored", re.IGNORECASE)


def library(kit):
    """The kit's combined model library, which ngspice loads fastest."""
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RowsaError(f"{path}: the kit's combined model library is missing")
    return path


def run(name, deck, figures, runs=RUNS, timeout=TIMEOUT_S):
    folder = Path(runs) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)

    try:
        done = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise RowsaError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RowsaError(f"{folder}: ngspice still running after {timeout} s, stopped") from None

    (folder / "stdout.log").write_text(done.stdout)
    (folder / "stderr.log").write_text(done.stderr)

    # ngspice exits 0 after many faults, so its messages are read as well
    trouble = [line.strip() for line in done.stderr.splitlines() if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit status {done.returncode}"
        raise RowsaError(f"{folder}: ngspice failed: {detail}")

    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RowsaError(f"{folder}: {key}: cannot read {text!r} as a number")
        values[key] = value

    missing = [key for key in figures if key not in values]
    if missing:
        raise RowsaError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return values
