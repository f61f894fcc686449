import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest

from rowsa.benches import render_bench
from rowsa.cli import main
from rowsa.constants import UT
from rowsa.design import Device, RowsaError, load_pixel
from rowsa.ladder import bias_for, closed_form, predictions
from rowsa.pixel import SizeError, size_pixel, write_biases

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"


def resized(pixel, name, w, l):
    return dataclasses.replace(pixel, devices=dict(pixel.devices, **{name: Device(name, w, l)}))


def with_ss_specific(fit, specific):
    corners = dict(fit.corners, ss=dataclasses.replace(fit.corners["ss"], specific_a=specific))
    return dataclasses.replace(fit, corners=corners)


# stored biases

def test_committed_biases_current(pixel, fit):
    stored = size_pixel(pixel, fit, 1.0, 20)[2]
    assert stored == {"vgv": pixel.vgv, "vgh_r1": pixel.vgh_r1, "vgh_r0p1": pixel.vgh_r0p1}


def test_wide_nh1_moves_the_bias_but_not_the_bench(pixel, fit):
    tt = fit.corner("tt")
    step = -(UT / tt.kappa) * math.log(10)
    assert bias_for(pixel, tt, 0.1) == pytest.approx(step, rel=1e-6)

    nh1 = pixel.device("nh1")
    wide = resized(pixel, "nh1", 10 * nh1.w, nh1.l)
    assert bias_for(wide, tt, 0.1) - bias_for(pixel, tt, 0.1) == pytest.approx(step, rel=1e-6)

    # the bench reads the stored VGH, so the NH1 fault is not compensated
    def alters(design):
        return re.findall(r"^alter vgh dc = .*$", render_bench("ladder", design, fit), re.MULTILINE)

    assert alters(wide) == alters(pixel) == [f"alter vgh dc = {pixel.vgh_r1:g}", f"alter vgh dc = {pixel.vgh_r0p1:g}"]


# limits

# With equal W/L the gate factor of a lambda is its Gh/Gv, at every corner.
@pytest.mark.parametrize("nodes", [10.0, closed_form(10.1), closed_form(0.099)], ids=["10", "10.1", "0.099"])
def test_lambda_refused(pixel, fit, nodes):
    with pytest.raises(SizeError, match="outside 0.1 to 10"):
        size_pixel(pixel, fit, nodes, 20)


@pytest.mark.parametrize("ratio", [9.9, 0.101])
def test_lambda_inside(pixel, fit, ratio):
    sizing = size_pixel(pixel, fit, closed_form(ratio), 20)[0]
    kappa = fit.corner("tt").kappa
    assert sizing["tt"].requested_mv == pytest.approx(UT / kappa * math.log(ratio) * 1e3, rel=1e-6)


# under 19.37 um the emitter columns do not fit, and under 19.92 um the AGND shield beside OUT does not
@pytest.mark.parametrize("pitch", [15.0, 19.35, 19.4, 19.91])
def test_pitch_refused(pixel, fit, pitch):
    with pytest.raises(RowsaError, match=f"{pitch} um pitch"):
        size_pixel(pixel, fit, 1.0, pitch)


def test_devices_over_pitch_refused(pixel, fit):
    with pytest.raises(SizeError, match="over the 20 um pitch"):
        size_pixel(resized(pixel, "nsf", 1.0, 20.0), fit, 1.0, 20)


def test_pitch_inside(pixel, fit):
    shape = size_pixel(pixel, fit, 1.0, 19.92)[1]
    assert (shape.width_um, shape.height_um) == (19.92, 19.92)


def test_weak_inversion_at_ss(pixel, fit):
    # 10 nA against 0.1 of 99 nA; at W/L 0.5 the least W/L is 10 nA / (0.1 x 198 nA) = 0.505
    with pytest.raises(SizeError, match=r"specific current at ss, above the weak-inversion limit of 0\.1 "
                                        r"\(W/L must be at least 0\.505\)"):
        size_pixel(pixel, with_ss_specific(fit, 99e-9), 1.0, 20)

    sizing = size_pixel(pixel, with_ss_specific(fit, 101e-9), 1.0, 20)[0]
    assert sizing["ss"].top_share == pytest.approx(10e-9 / 101e-9)


# the printed table

def test_table_labels_its_predictions(capsys):
    assert main(["size", "pixel", "--design", str(DESIGN), "--fit", str(FIT)]) == 0
    out = capsys.readouterr().out
    rows = [line.split("|")[1].strip() for line in out.splitlines() if line.startswith("| ") and "---" not in line]
    assert rows[0] == ""
    figures = rows[1:]
    assert all(re.search(r"\([^()]+\)$", label) for label in figures[1:]), figures
    # kappa is fitted, the assignment's slope is a given, and every other figure is a prediction
    assert [label for label in figures if "predicted" not in label] == [
        "kappa, fitted", "log slope, assignment (4 decades in 300 mV) (mV/decade)"]
    assert "predicted fill 22.66%" in out


# writing the biases

def test_write_biases(tmp_path):
    path = tmp_path / "pixel.toml"
    shutil.copy(DESIGN, path)
    write_biases(path, {"vgv": 3.1, "vgh_r1": 3.05, "vgh_r0p1": 2.93457})

    before = DESIGN.read_text().splitlines()
    after = path.read_text().splitlines()
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [old.split("=")[0].strip() for old, _ in changed] == ["vgv", "vgh_r1", "vgh_r0p1"]
    assert [new for _, new in changed] == ["vgv = 3.1000", "vgh_r1 = 3.0500", "vgh_r0p1 = 2.9346"]

    loaded = load_pixel(path)
    assert (loaded.vgv, loaded.vgh_r1, loaded.vgh_r0p1) == (3.1, 3.05, 2.9346)


def test_table_gives_each_light_level(capsys, pixel, fit):
    assert main(["size", "pixel", "--design", str(DESIGN), "--fit", str(FIT)]) == 0
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in capsys.readouterr().out.splitlines() if line.startswith("| ")}
    for name, spoken in (("r1", "Gh = Gv"), ("r0p1", "Gh = 0.1 Gv")):
        for light, level in ((1e-12, "1 pA"), (1e-10, "100 pA"), (1e-8, "10 nA")):
            where = f"at the stored VGH for {spoken} and {level}"
            expected = [predictions(pixel, fit.corner(corner), light)[name] for corner in ("tt", "ss", "ff")]
            assert rows[f"Gh/Gv {where}, predicted (S/S)"] == [f"{ratio:.4f}" for ratio, _ in expected]
            assert rows[f"lambda/L {where}, predicted (nodes)"] == [f"{space:.4f}" for _, space in expected]
