"""The pixel drawn by Magic from a design file, as make layout does, with its log kept and checked."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from rowsa.layout.magiclog import log_problems

ROOT = Path(__file__).resolve().parents[1]


def magic_build(design, folder):
    """Run rowsa layout pixel through Magic in folder and return the out/ folder it wrote into."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    tcl = subprocess.run([sys.executable, "-m", "rowsa.cli", "layout", "pixel", "--design", str(design),
                          "--build", "out"], cwd=ROOT, capture_output=True, text=True, check=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT))).stdout
    result = subprocess.run([magic, "-dnull", "-noconsole"], input=tcl, cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    out = Path(folder) / "out"
    log = out / "pixel.magic.log"
    log.write_text(result.stdout + result.stderr)
    assert not log_problems(log), log_problems(log)
    return out
