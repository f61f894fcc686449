import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rowsa.layout.magiclog import log_problems
from rowsa.layout.senseamp import RULE_TABLE, RULES, Senseamp
from rowsa.senseamp import SENSEAMP_PORTS, load_senseamp

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "senseamp.toml"
KIT_RULE = re.compile(r"\b(difftap|hvdifftap|licon|ct|li|poly|nwell|hvi|cap2m|m[1-5]|via[2-4]?)\.\d+[a-z]?\b")


@pytest.fixture(scope="module")
def drawn():
    drawing = Senseamp(load_senseamp(DESIGN))
    canvas = drawing.draw()
    return drawing, canvas


def boxes(canvas, layer):
    return [box for name, box in canvas.shapes if name == layer]


def centroid(items):
    area = sum((b.x2 - b.x1) * (b.y2 - b.y1) for b in items)
    x = sum(b.cx * (b.x2 - b.x1) * (b.y2 - b.y1) for b in items) / area
    y = sum(b.cy * (b.x2 - b.x1) * (b.y2 - b.y1) for b in items) / area
    return x, y


def gates(drawing, device):
    return [box for kind, net, box in drawing.nets if kind == "poly" and net == f"gate:{device}"]


def test_every_rule_is_a_kit_rule_or_ours():
    assert RULES == {name: rule.value for name, rule in RULE_TABLE.items()}
    for name, rule in RULE_TABLE.items():
        assert (rule.kit is None) != (rule.ours is None), name
        if rule.kit is not None:
            assert KIT_RULE.search(rule.kit), (name, rule.kit)


def test_two_column_pitches_wide(drawn):
    _, canvas = drawn
    assert canvas.width == 2 * RULES["pitch"] == 40.0


def test_holds_equal_and_mirrored(drawn):
    _, canvas = drawn
    plates = sorted(boxes(canvas, "mimcap2"), key=lambda box: box.x1)
    assert len(plates) == 2
    left, right = plates
    sides = [(round(box.x2 - box.x1, 3), round(box.y2 - box.y1, 3)) for box in plates]
    assert sides == [(11.0, 11.0)] * 2
    assert left.x1 + right.x2 == pytest.approx(canvas.width)
    assert (left.y1, left.y2) == (right.y1, right.y2)


def test_pair_is_common_centroid(drawn):
    drawing, _ = drawn
    first, second = gates(drawing, "pin1"), gates(drawing, "pin2")
    assert len(first) == len(second) == 2 * RULES["pair_fingers"] // 2
    assert centroid(first) == pytest.approx(centroid(second), abs=1e-6)
    # each row holds both devices, ABBA below and BAAB above
    assert {round(box.y1, 3) for box in first} == {round(box.y1, 3) for box in second}


def test_differential_nets_mirrored(drawn):
    drawing, canvas = drawn
    middle = canvas.width / 2

    def shapes(kind, name):
        return [box for k, n, box in drawing.nets if k == kind and n == name]

    for left, right in (("XP", "XN"), ("OUTP", "OUTN"), ("HOLD1", "HOLD2")):
        # the tracks of one row lie at different heights, but each pair has the same lengths and the same verticals
        for kind in ("m1", "m2"):
            lengths = [sorted(round(max(b.x2 - b.x1, b.y2 - b.y1), 3) for b in shapes(kind, name))
                       for name in (left, right)]
            assert lengths[0] == lengths[1], (left, right, kind)
        verticals = [sorted(round(b.cx - middle, 3) for b in shapes("m2", name) if b.y2 - b.y1 > 1)
                     for name in (left, right)]
        assert verticals[0] == sorted(-x for x in verticals[1]), (left, right)


def test_clocks_and_holds_apart(drawn):
    drawing, _ = drawn
    hold_tracks = [box for kind, net, box in drawing.nets if kind == "m1" and net in ("HOLD1", "HOLD2")]
    clock_lines = [box for kind, net, box in drawing.nets if kind == "m1" and net in ("S1", "S2", "RESET")]
    for hold in hold_tracks:
        for clock in clock_lines:
            gap = max(clock.y1 - hold.y2, hold.y1 - clock.y2)
            assert gap >= 0.6 or clock.x2 < hold.x1 or hold.x2 < clock.x1


def test_every_port_labelled_on_metal(drawn):
    _, canvas = drawn
    assert {label.text for label in canvas.labels} == set(SENSEAMP_PORTS)
    assert all(label.layer in ("metal1", "metal2") for label in canvas.labels)


def test_layout_draws(tmp_path):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    tcl = subprocess.run([sys.executable, "-m", "rowsa.cli", "layout", "senseamp", "--build", "out"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    result = subprocess.run([magic, "-dnull", "-noconsole"], input=tcl, cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    log = tmp_path / "senseamp.magic.log"
    log.write_text(result.stdout + result.stderr)
    assert not log_problems(log)
    assert (tmp_path / "out" / "gds" / "senseamp.gds").stat().st_size > 0
    assert (tmp_path / "out" / "mag" / "senseamp.mag").stat().st_size > 0


def test_hold_fault_patch_applies(tmp_path):
    shutil.copytree(ROOT / "rowsa", tmp_path / "rowsa", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "senseamp_hold_small.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    patched = subprocess.run([sys.executable, "-c", "from rowsa.layout.senseamp import Senseamp\n"
                              "from rowsa.senseamp import load_senseamp\n"
                              f"canvas = Senseamp(load_senseamp({str(DESIGN)!r})).draw()\n"
                              "print(sorted(round(b.x2 - b.x1, 3) for n, b in canvas.shapes if n == 'mimcap2'))"],
                             cwd=tmp_path, capture_output=True, text=True, check=True,
                             env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert patched.stdout.strip() == "[10.0, 11.0]"
