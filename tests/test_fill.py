import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from layouts import magic_build
from rowsa.design import load_pixel
from rowsa.fill import FIGURES, FillError, measure
from rowsa.layout.pixel import geometry

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"

NWELL, DIFF, PSDM, PNP = (64, 20), (65, 20), (94, 20), (82, 44)
POLY, LICON, LI1 = (66, 20), (66, 44), (67, 20)
MET1, MET1_PIN, MET1_LABEL, MET2 = (68, 20), (68, 16), (68, 5), (69, 20)


# a GDSII writer of our own, so the measurement is not checked against itself

def record(kind, data_type, body=b""):
    if len(body) % 2:
        body += b"\0"
    return struct.pack(">HBB", 4 + len(body), kind, data_type) + body


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def nm(value_um):
    return round(value_um * 1000)


def gds(cells):
    """GDSII bytes of {cell: [((layer, datatype), (x1, y1, x2, y2) um) or ((layer, datatype), "text", x, y)]}."""
    date = struct.pack(">12h", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, date) + record(0x02, 0x06, b"probe")
    data += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, shapes in cells.items():
        data += record(0x05, 0x02, date) + record(0x06, 0x06, name.encode())
        for (layer, datatype), *shape in shapes:
            if shape[0] == "text":
                data += record(0x0C, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
                data += record(0x16, 0x02, struct.pack(">h", datatype))
                data += record(0x10, 0x03, struct.pack(">2i", nm(shape[1]), nm(shape[2])))
                data += record(0x19, 0x06, b"NODE") + record(0x11, 0x00)
                continue
            x1, y1, x2, y2 = (nm(value) for value in shape[0])
            data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
            data += record(0x0E, 0x02, struct.pack(">h", datatype))
            data += record(0x10, 0x03, struct.pack(">10i", x1, y1, x2, y1, x2, y2, x1, y2, x1, y1))
            data += record(0x11, 0x00)
        data += record(0x07, 0x00)
    return data + record(0x04, 0x00)


# one 3.4 um emitter in a 10 x 10 um cell, with a P diffusion outside the marker
EMITTER = (3.0, 3.0, 6.4, 6.4)
BARE = [
    (NWELL, (0.0, 0.0, 10.0, 10.0)),
    (DIFF, EMITTER),
    (PSDM, (2.875, 2.875, 6.525, 6.525)),
    (PNP, (2.6, 2.6, 6.8, 6.8)),
    (DIFF, (0.5, 8.0, 1.5, 9.0)),
    (PSDM, (0.375, 7.875, 1.625, 9.125)),
]

# li1 strip 0.85 x 3.4 um on the west edge with licons in it, poly half on the strip,
# met1 half over the east edge, and a met1 pin and label with no met1 under them
STRIP = BARE + [
    (LI1, (3.0, 3.0, 3.85, 6.4)),
    (LICON, (3.34, 3.2, 3.51, 3.37)),
    (LICON, (3.34, 4.5, 3.51, 4.67)),
    (LICON, (3.34, 6.0, 3.51, 6.17)),
    (POLY, (3.5, 5.0, 4.2, 5.5)),
    (MET1, (5.9, 4.0, 8.0, 4.6)),
    (MET1_PIN, (4.5, 3.5, 5.0, 4.0)),
    (MET1_LABEL, "text", 4.7, 3.7),
]

# emitter 3.4 * 3.4 = 11.56 um2
# li1 strip 0.85 * 3.4 = 2.89, the licons inside it add nothing
# poly east of the strip (4.2 - 3.85) * 0.5 = 0.175, its 0.175 on the strip is already gone
# met1 (6.4 - 5.9) * (4.6 - 4.0) = 0.30
# exposed 11.56 - 2.89 - 0.175 - 0.30 = 8.195 um2 of 100 um2
STRIP_FILL_PCT = 8.195


def run_fill(*args, env=None):
    return subprocess.run([sys.executable, "-m", "rowsa.cli", "fill", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env or dict(os.environ, PYTHONPATH=str(ROOT)))


def figures(done):
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(values) == list(FIGURES)
    return {name: float(value) for name, value in values.items()}


def written(tmp_path, cells, name="probe.gds"):
    path = tmp_path / name
    path.write_bytes(gds(cells))
    return path


def test_strip_against_hand_arithmetic(tmp_path):
    found = figures(run_fill(written(tmp_path, {"probe": STRIP})))
    assert found["fill_pct"] == pytest.approx(STRIP_FILL_PCT, abs=0.1)
    assert found["exposed_um2"] == pytest.approx(8.195, abs=1e-3)
    assert found["emitter_um2"] == pytest.approx(11.56, abs=1e-3)
    assert found["cell_um2"] == pytest.approx(100.0, abs=1e-3)
    assert found["emitters"] == 1


def test_strip_over_whole_emitter_gives_zero(tmp_path):
    found = figures(run_fill(written(tmp_path, {"probe": BARE + [(LI1, (2.9, 2.9, 6.5, 6.5))]})))
    assert found["fill_pct"] == 0
    assert found["exposed_um2"] == 0


def test_shapes_touching_the_edge_cover_nothing(tmp_path):
    touching = BARE + [(MET2, (6.4, 3.0, 7.0, 6.4)), (POLY, (3.0, 2.5, 6.4, 3.0)), (LI1, (2.0, 6.4, 7.0, 7.0))]
    found = figures(run_fill(written(tmp_path, {"probe": touching})))
    assert found["exposed_um2"] == pytest.approx(11.56, abs=1e-3)
    assert found["fill_pct"] == pytest.approx(11.56, abs=1e-3)


def test_named_cell_among_several(tmp_path):
    path = written(tmp_path, {"probe": STRIP, "other": BARE})
    assert figures(run_fill(path, "--cell", "probe"))["fill_pct"] == pytest.approx(STRIP_FILL_PCT, abs=0.1)
    assert figures(run_fill(path, "--cell", "other"))["fill_pct"] == pytest.approx(11.56, abs=0.1)


# failures

FAULTS = {
    "no_marker": lambda tmp: written(tmp, {"probe": [shape for shape in STRIP if shape[0] != PNP]}),
    "empty_marker": lambda tmp: written(tmp, {"probe": STRIP + [(PNP, (7.0, 0.5, 9.5, 2.5))]}),
    "unknown_layer_over_emitter": lambda tmp: written(tmp, {"probe": STRIP + [((200, 20), (4.0, 4.0, 5.0, 5.0))]}),
    "several_top_cells": lambda tmp: written(tmp, {"probe": STRIP, "other": BARE}),
    "missing_file": lambda tmp: tmp / "absent.gds",
    "garbled": lambda tmp: tmp / "garbled.gds",
    "garbled_after_header": lambda tmp: tmp / "garbled_body.gds",
    "cut_short": lambda tmp: tmp / "cut.gds",
    "text": lambda tmp: ROOT / "README.md",
}


@pytest.fixture
def faulty(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 8)
    (tmp_path / "garbled_body.gds").write_bytes(gds({"probe": STRIP})[:6] + bytes(range(256)) * 8)
    (tmp_path / "cut.gds").write_bytes(gds({"probe": STRIP})[:300])
    return tmp_path


def assert_refused(done):
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    assert "fill_pct" not in done.stdout


@pytest.mark.parametrize("fault", FAULTS)
def test_refused(faulty, fault):
    assert_refused(run_fill(FAULTS[fault](faulty)))


def test_missing_cell_is_refused(tmp_path):
    done = run_fill(written(tmp_path, {"probe": STRIP}), "--cell", "absent")
    assert_refused(done)
    assert "absent" in done.stderr


def test_no_klayout_is_refused(tmp_path):
    done = run_fill(written(tmp_path, {"probe": STRIP}), env=dict(PATH=str(tmp_path), PYTHONPATH=str(ROOT)))
    assert_refused(done)
    assert "klayout" in done.stderr


# what the command makes of klayout's output

def fake_klayout(tmp_path, monkeypatch, stdout, status=0):
    tool = tmp_path / "bin" / "klayout"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nprintf '{stdout}'\nexit {status}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tool.parent))


GOOD = "cell = probe\\nfill_pct = 22.6\\nemitters = 8\\nemitter_um2 = 92.48\\nexposed_um2 = 90.62\\ncell_um2 = 400\\n"


def test_fake_klayout_output_is_read(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, GOOD)
    cell, found = measure("any.gds")
    assert cell == "probe"
    assert found["fill_pct"] == 22.6


@pytest.mark.parametrize("stdout, status", [
    (GOOD + "Warning: something\\n", 0),
    (GOOD.replace("fill_pct = 22.6\\n", ""), 0),
    (GOOD.replace("cell = probe\\n", ""), 0),
    (GOOD.replace("22.6", "nan"), 0),
    (GOOD + "fill_pct = 30\\n", 0),
    (GOOD, 1),
])
def test_unread_klayout_output_fails(tmp_path, monkeypatch, stdout, status):
    fake_klayout(tmp_path, monkeypatch, stdout, status)
    with pytest.raises(FillError):
        measure("any.gds")


# emitters against the netlist's PNPs

CASES = ROOT / "tests" / "cases"

# a second, smaller emitter in the south-east corner
TWO_EMITTERS = STRIP + [(DIFF, (8.0, 0.5, 9.0, 1.5)), (PSDM, (7.875, 0.375, 9.125, 1.625)), (PNP, (7.6, 0.1, 9.4, 1.9))]


def test_netlist_with_as_many_pnps(tmp_path):
    done = run_fill(written(tmp_path, {"probe": STRIP}), "--netlist", CASES / "fill_probe_one_pnp.spice")
    assert figures(done)["fill_pct"] == pytest.approx(STRIP_FILL_PCT, abs=0.1)


@pytest.mark.parametrize("cells, cell, netlist", [
    ({"probe": TWO_EMITTERS}, "probe", "fill_probe_one_pnp.spice"),
    ({"probe": STRIP, "other": BARE}, "other", "fill_probe_one_pnp.spice"),
    ({"probe": STRIP}, "probe", "fill_probe_multiplied_pnp.spice"),
    ({"probe": STRIP, "third": BARE}, "third", "fill_probe_one_pnp.spice"),
    ({"probe": STRIP}, "probe", "fill_probe_no_ends.spice"),
    ({"probe": STRIP}, "probe", "absent.spice"),
], ids=["fewer_pnps", "more_pnps", "multiplied_pnp", "no_subcircuit", "no_ends", "missing_netlist"])
def test_netlist_refused(tmp_path, cells, cell, netlist):
    assert_refused(run_fill(written(tmp_path, cells), "--cell", cell, "--netlist", CASES / netlist))


# the pixel as Magic draws it

@pytest.fixture(scope="module")
def pixel_gds(tmp_path_factory):
    return magic_build(DESIGN, tmp_path_factory.mktemp("fill")) / "gds" / "pixel.gds"


def test_pixel_agrees_with_the_writer(pixel_gds):
    found = figures(run_fill(pixel_gds))
    drawn = geometry(load_pixel(DESIGN))
    assert found["emitters"] == drawn.emitters
    assert found["cell_um2"] == pytest.approx(drawn.width_um * drawn.height_um, abs=1e-3)
    assert found["exposed_um2"] == pytest.approx(drawn.exposed_um2, abs=1e-3)
    assert found["fill_pct"] == pytest.approx(drawn.fill_pct, abs=0.01)
