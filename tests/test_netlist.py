from pathlib import Path

from rowsa.cli import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"

PORTS = ["NODE", "WEST", "NORTH", "SEL", "OUT", "VGV", "VGH", "AVDD", "AGND", "BASE"]
EMITTER = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def rendered_pixel(tmp_path):
    output = tmp_path / "pixel.spice"
    assert main(["netlist", "pixel", "--design", str(DESIGN), "-o", str(output)]) == 0
    return output.read_text().splitlines()


def instances(lines):
    """Each X line as (name, subcircuit, parameters)."""
    result = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = [word for word in words[1:] if "=" in word]
        positional = [word for word in words[1:] if "=" not in word]
        result.append((words[0], positional[-1], parameters))
    return result


def test_eight_emitters(tmp_path):
    emitters = [name for name, cell, _ in instances(rendered_pixel(tmp_path)) if cell == EMITTER]
    assert len(emitters) == 8


def test_port_order(tmp_path):
    headers = [line.split() for line in rendered_pixel(tmp_path) if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "pixel", *PORTS]]


def test_no_multiplier_on_own_cells(tmp_path):
    for name, cell, parameters in instances(rendered_pixel(tmp_path)):
        if cell.startswith("sky130_fd_pr__"):
            continue
        assert not [word for word in parameters if word.lower().startswith("m=")], name
