import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from rowsa.design import RowsaError
from rowsa.mismatch import (MIN_SAMPLES, SIZES, MismatchError, Pelgrom, deck, fit_avt, kit_avt, main,
                            measure_pelgrom)


# the fit

def test_exact_law_gives_the_coefficient_back():
    points = [(w, l, 12.5 / math.sqrt(w * l)) for w, l in SIZES]
    assert fit_avt(points) == pytest.approx(12.5, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_points_by_hand(order):
    # x = 1/sqrt(WL) is 1 and 0.5, so A = (1 * 10 + 0.5 * 6) / (1 + 0.25) = 10.4
    points = [(1.0, 1.0, 10.0), (2.0, 2.0, 6.0)][::order]
    assert fit_avt(points) == pytest.approx(10.4, rel=1e-12)


def test_three_points_by_hand():
    # x = 1, 0.5, 0.25: A = (12 + 0.5 * 5 + 0.25 * 3.5) / (1 + 0.25 + 0.0625) = 15.375 / 1.3125
    points = [(0.5, 2.0, 12.0), (4.0, 1.0, 5.0), (8.0, 2.0, 3.5)]
    assert fit_avt(points) == pytest.approx(15.375 / 1.3125, rel=1e-12)


@pytest.mark.parametrize("points", [[], [(1.0, 1.0, 0.0)], [(1.0, 1.0, math.nan)], [(0.0, 1.0, 5.0)]])
def test_fit_refuses_bad_points(points):
    with pytest.raises(MismatchError):
        fit_avt(points)


def test_pelgrom_sizes_a_pair():
    result = Pelgrom("pfet", 16.0, 60, ())
    assert result.sigma_mv(4.0, 4.0) == pytest.approx(4.0)
    assert result.area_um2(2.0) == pytest.approx(64.0)


# refused before a run

@pytest.mark.parametrize("arguments, message", [
    ({"samples": MIN_SAMPLES - 1}, "samples"),
    ({"samples": 2.5 * MIN_SAMPLES}, "samples"),
    ({"seed": 0}, "seed"),
    ({"sizes": ((2.0, 0.5), (0.5, 2.0))}, "two gate areas"),
    ({"sizes": ((0.3, 1.0), (4.0, 1.0))}, "outside the kit"),
    ({"kit": "nokit"}, "nokit"),
])
def test_refused(tmp_path, arguments, message):
    with pytest.raises(MismatchError, match=message) as error:
        measure_pelgrom("pfet", runs=tmp_path, **arguments)
    assert len(str(error.value).splitlines()) == 1


def test_unknown_kind_refused(tmp_path):
    with pytest.raises(MismatchError, match="kind"):
        measure_pelgrom("nmos", runs=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_too_few_samples_on_the_command_line(capsys):
    assert main(["--samples", "3"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "samples" in error[0]


def test_kit_file_refused_for_nokit():
    with pytest.raises(MismatchError, match="nokit"):
        kit_avt("pfet", "nokit")


# a fake ngspice, for outputs the real one never gives

def fake_ngspice(tmp_path, monkeypatch, lines):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    quoted = " ".join(f"'{line}'" for line in lines)
    tool.write_text(f"#!/bin/sh\nprintf '%s\\n' {quoted}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def figures(samples, value=lambda index, sample: 0.1 * sample - 0.3 * index):
    return [line for index in range(len(SIZES)) for sample in range(samples)
            for line in (f"dv_{index}_{sample} = {value(index, sample)}", f"vg_{index}_{sample} = 1.4")]


def test_fake_output_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, figures(MIN_SAMPLES))
    result = measure_pelgrom("pfet", samples=MIN_SAMPLES, runs=tmp_path / "runs")
    spread = math.sqrt(sum((0.1 * (sample - 4.5)) ** 2 for sample in range(MIN_SAMPLES)) / (MIN_SAMPLES - 1))
    assert [sigma for _, _, sigma in result.points] == pytest.approx([spread] * len(SIZES))
    assert result.vgs_v == pytest.approx([1.9] * len(SIZES))


@pytest.mark.parametrize("lines, message", [
    (figures(MIN_SAMPLES)[:-2], "printed no dv_2_9"),
    ([], "printed no"),
    (figures(MIN_SAMPLES, lambda index, sample: "volts"), "cannot read"),
    (figures(MIN_SAMPLES, lambda index, sample: 1.5), "no mismatch was drawn"),
])
def test_bad_output_fails_in_one_line(tmp_path, monkeypatch, lines, message):
    fake_ngspice(tmp_path, monkeypatch, lines)
    with pytest.raises(MismatchError, match=message) as error:
        measure_pelgrom("pfet", samples=MIN_SAMPLES, runs=tmp_path / "runs")
    assert isinstance(error.value, RowsaError)
    assert len(str(error.value).splitlines()) == 1


def test_deck_sets_the_seed_and_the_mismatch_corner():
    text = deck("pfet", "sky130A", SIZES, MIN_SAMPLES, 7)
    assert "seed=7" in text
    assert text.splitlines()[1].endswith(" tt_mm")
    assert text.count("sky130_fd_pr__pfet_g5v0d10v5 w=") == 2 * MIN_SAMPLES * len(SIZES)


# the kit's Monte Carlo, three pfet runs at once

def test_kit_monte_carlo(tmp_path):
    samples = 20
    seeds = (5, 5, 6)
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        futures = [pool.submit(measure_pelgrom, "pfet", samples=samples, seed=seed, runs=tmp_path / f"run{index}")
                   for index, seed in enumerate(seeds)]
    first, again, other = (future.result() for future in futures)

    assert first.points == again.points
    assert first.points != other.points

    # a pfet gate near 1.4 V under a 3.3 V source
    assert all(1.5 < gate < 2.3 for gate in first.vgs_v)

    # a second estimate from other seeds, and the kit's own coefficient for a pair
    assert 0.5 < first.avt_mv_um / other.avt_mv_um < 2
    assert 0.5 < first.avt_mv_um / kit_avt("pfet") < 2
