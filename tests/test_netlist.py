import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from rowsa.cli import main
from rowsa.design import PIXEL_PORTS, load_pixel
from rowsa.netlist import pixel_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "pixel.toml"

EMITTER = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
KIT_CELL = "sky130_fd_pr__"


def rendered_pixel(tmp_path):
    output = tmp_path / "pixel.spice"
    assert main(["netlist", "pixel", "--design", str(DESIGN), "-o", str(output)]) == 0
    return output.read_text()


def instances(text):
    """Each X card, continuation lines joined, as (name, subcircuit, parameters)."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    result = []
    for card in cards:
        card = re.sub(r"\s*=\s*", "=", card.split("$")[0])
        words = card.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words[1:] if "=" in word}
        positional = [word for word in words[1:] if "=" not in word]
        result.append((words[0], positional[-1], parameters))
    return result


def multiplied_own_cells(text):
    return [name for name, cell, parameters in instances(text)
            if not cell.lower().startswith(KIT_CELL) and "m" in parameters]


# ports

def test_port_order(tmp_path):
    headers = [line.split() for line in rendered_pixel(tmp_path).splitlines() if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "pixel", *PIXEL_PORTS]]


def test_configuration_names_the_same_ports():
    configuration = tomllib.loads((ROOT / "signoff" / "pixel.toml").read_text())
    cells = {cell["name"]: cell["ports"].split() for cell in configuration["cell"]}
    assert cells["pixel"] == list(PIXEL_PORTS)


# emitters

@pytest.mark.parametrize("count", [3, 12])
def test_emitters_render_as_instances(count):
    pixel = dataclasses.replace(load_pixel(DESIGN), emitters=count)
    emitters = [name for name, cell, _ in instances(pixel_netlist(pixel)) if cell == EMITTER]
    assert emitters == [f"XQ{index}" for index in range(1, count + 1)]


# multipliers

def test_multiplier_check_passes_repeated_instances():
    assert multiplied_own_cells((CASES / "own_cells.spice").read_text()) == []


@pytest.mark.parametrize("case, name", [("own_cells_multiplied.spice", "Xside"),
                                        ("own_cells_multiplied_inline.spice", "X1")])
def test_multiplier_check_finds_m(case, name):
    assert multiplied_own_cells((CASES / case).read_text()) == [name]


def committed_netlists():
    found = []
    for pattern in ("cells/*.spice", "benches/*.sp", "studies/**/*.sp", "studies/**/*.spice"):
        found += sorted(ROOT.glob(pattern))
    return found


def test_committed_netlists_hold_own_instances():
    # the check below must have own instances to judge
    own = [name for path in committed_netlists() for name, cell, _ in instances(path.read_text())
           if not cell.lower().startswith(KIT_CELL)]
    assert own


@pytest.mark.parametrize("path", committed_netlists(), ids=lambda path: str(path.relative_to(ROOT)))
def test_no_multiplier_on_own_cells(path):
    assert multiplied_own_cells(path.read_text()) == []
