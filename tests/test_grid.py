import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import cards
from rowsa.array import Shape, array_netlist, array_ports
from rowsa.benches import BENCHES, GRID_EMITTER_A, GRID_IMPULSE_SHARE, render_bench
from rowsa.constants import TEMP_C
from rowsa.design import RowsaError, load_pixel
from rowsa.fit import load_fit
from rowsa.grid import GridError, neighbour_ratios, solve
from rowsa.ladder import grid_predictions as predictions
from rowsa.netlist import pixel_netlist
from rowsa.spice import library, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NEIGHBOURS = {"x": (1, 2), "y": (2, 1), "west": (1, 0), "north": (0, 1)}


# the linear grid against a 2 x 2 grid worked by hand

def hand_worked(g):
    """Unit current into (0, 0) of a 2 x 2 grid with Gv = 1: c at (0, 0), a at (0, 1) and (1, 0), b at (1, 1)."""
    a_over_c = g * (1 + 2 * g) / ((1 + 2 * g) ** 2 - 2 * g * g)
    b_over_a = 2 * g / (1 + 2 * g)
    # the four Gv currents add up to the unit current
    c = 1 / (1 + 2 * a_over_c + a_over_c * b_over_a)
    return c, a_over_c * c, a_over_c * b_over_a * c


@pytest.mark.parametrize("g", [1.0, 0.1, 7.5])
def test_two_by_two_by_hand(g):
    c, a, b = hand_worked(g)
    response = solve(2, 2, g, lit=(0, 0))
    assert response == pytest.approx(np.array([[c, a], [a, b]]), rel=1e-12)


def test_two_by_two_at_unit_ratio():
    response = solve(2, 2, 1.0, lit=(0, 0))
    assert response[0, 1] / response[0, 0] == pytest.approx(3 / 7, rel=1e-12)
    assert response[1, 0] / response[0, 0] == pytest.approx(3 / 7, rel=1e-12)


def test_currents_add_up():
    assert solve(4, 4, 0.3).sum() == pytest.approx(1.0, rel=1e-12)


def test_one_node_keeps_everything():
    assert solve(1, 1, 5.0, lit=(0, 0)) == pytest.approx(np.array([[1.0]]), rel=1e-12)


def test_square_grid_is_symmetric():
    ratios = neighbour_ratios(solve(4, 4, 1.0))
    assert ratios["x"] == pytest.approx(ratios["y"], rel=1e-12)
    assert ratios["west"] == pytest.approx(ratios["north"], rel=1e-12)
    # the edge pixels lose less to their own neighbours, so they keep more
    assert ratios["west"] > ratios["x"]


@pytest.mark.parametrize("horizontal, vertical", [(2.0, 0.5), (0.5, 2.0)])
def test_unequal_couplings_in_both_orders(horizontal, vertical):
    response = solve(4, 4, horizontal, vertical=vertical)
    turned = solve(4, 4, vertical, vertical=horizontal)
    assert turned == pytest.approx(response.T, rel=1e-12)
    ratios = neighbour_ratios(response)
    assert (ratios["x"] > ratios["y"]) is (horizontal > vertical)
    assert (ratios["west"] > ratios["north"]) is (horizontal > vertical)


@pytest.mark.parametrize("ratio", [0, -1.0, math.nan, math.inf, True, "1"])
def test_bad_ratio_refused(ratio):
    with pytest.raises(GridError, match="positive"):
        solve(4, 4, ratio)
    with pytest.raises(GridError, match="positive"):
        solve(4, 4, 1.0, vertical=ratio)


def test_tiny_ratio_taken():
    assert neighbour_ratios(solve(4, 4, 1e-9))["x"] == pytest.approx(1e-9, rel=1e-6)


@pytest.mark.parametrize("rows, columns", [(0, 4), (4, 0), (4.0, 4), (-1, 4)])
def test_bad_size_refused(rows, columns):
    with pytest.raises(GridError, match="whole number"):
        solve(rows, columns, 1.0)


@pytest.mark.parametrize("lit", [(4, 1), (1, 4), (-1, 1), (1,), (1.0, 1)])
def test_lit_pixel_outside_refused(lit):
    with pytest.raises(GridError, match="lit pixel"):
        solve(4, 4, 1.0, lit=lit)


# neighbour ratios of a response

def response_map(east, west, south, north, centre=1.0):
    response = np.full((4, 4), 0.01)
    response[1, 1] = centre
    response[1, 2], response[1, 0], response[2, 1], response[0, 1] = east, west, south, north
    return response


@pytest.mark.parametrize("east, west", [(0.3, 0.2), (0.2, 0.3)])
def test_each_neighbour_by_its_side(east, west):
    ratios = neighbour_ratios(response_map(east, west, south=0.25, north=0.15, centre=2.0))
    assert ratios == pytest.approx({"x": east / 2, "y": 0.125, "west": west / 2, "north": 0.075}, rel=1e-12)


def test_neighbours_just_inside_the_bounds():
    ratios = neighbour_ratios(response_map(east=1 - 1e-9, west=1e-12, south=0.5, north=0.5))
    assert ratios["x"] == pytest.approx(1 - 1e-9, rel=1e-12)
    assert ratios["west"] == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("east", [1.0, 1.5, 0.0, -0.2, math.nan])
def test_neighbour_past_the_bounds_refused(east):
    with pytest.raises(GridError, match="x neighbour"):
        neighbour_ratios(response_map(east=east, west=0.2, south=0.2, north=0.2))


@pytest.mark.parametrize("centre", [0.0, -1.0, math.nan])
def test_centre_not_positive_refused(centre):
    with pytest.raises(GridError, match="lit pixel's response"):
        neighbour_ratios(response_map(0.3, 0.3, 0.3, 0.3, centre=centre))


@pytest.mark.parametrize("lit, side", [((0, 1), "north"), ((1, 0), "west"), ((3, 1), "y"), ((1, 3), "x")])
def test_lit_pixel_on_an_edge_refused(lit, side):
    with pytest.raises(GridError, match=f"{side} neighbour"):
        neighbour_ratios(solve(4, 4, 1.0, lit=lit), lit=lit)


@pytest.mark.parametrize("response", [np.ones(16), np.ones((2, 2, 2)), [[1.0]]])
def test_garbled_response_refused(response):
    with pytest.raises(GridError):
        neighbour_ratios(response)


# predictions at the stored biases

def test_predictions_at_stored_biases(pixel, fit):
    # the grid bench lights every node at 1 nA, the fourth point of the fit per light
    tt = fit.corner("tt")
    assert GRID_EMITTER_A == 1e-9
    for vgh, conductances in ((pixel.vgh_r1, tt.light_gh_r1_s), (pixel.vgh_r0p1, tt.light_gh_r0p1_s)):
        horizontal, vertical, ratios = predictions(pixel, tt, vgh, GRID_EMITTER_A)
        assert horizontal == vertical == pytest.approx(conductances[3] / tt.light_gv_s[3], rel=1e-12)
        assert ratios == pytest.approx(neighbour_ratios(solve(4, 4, horizontal)), rel=1e-12)


def test_wider_nh1_couples_more_in_x(pixel, fit, tmp_path):
    design = tmp_path / "pixel.toml"
    width = pixel.device("nh1").w
    design.write_text((ROOT / "design" / "pixel.toml").read_text().replace(f"[device.nh1]\nw = {width:.1f}",
                                                                           f"[device.nh1]\nw = {10 * width:.1f}"))
    horizontal, vertical, ratios = predictions(load_pixel(design), fit.corner("tt"), pixel.vgh_r1, GRID_EMITTER_A)
    _, alike, _ = predictions(pixel, fit.corner("tt"), pixel.vgh_r1, GRID_EMITTER_A)
    assert (horizontal, vertical) == pytest.approx((10 * alike, alike), rel=1e-12)
    assert ratios["x"] > ratios["y"]


# the deck

def test_committed_deck_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    pixel = load_pixel("design/pixel.toml")
    assert Path("benches/grid.sp").read_text() == render_bench("grid", pixel, load_fit("design/fit.toml", pixel))


def test_refused_without_the_fit(pixel):
    with pytest.raises(RowsaError, match="needs the fit"):
        render_bench("grid", pixel)


def test_refused_without_the_sized_corner(pixel):
    with pytest.raises(RowsaError, match="no fit for corner tt"):
        render_bench("grid", pixel, load_fit(CASES / "ss_only_fit.toml", pixel))


def array_card(text):
    [card] = [card for card in cards(text) if card.split()[-1] == "pixel_array4x4"]
    return card.split()[1:-1]


def test_array_wiring(pixel, fit):
    text = render_bench("grid", pixel, fit)
    nets = array_card(text)
    ports = array_ports(Shape(4, 4))
    assert len(nets) == len(ports)
    wired = dict(zip(ports, nets))
    assert [wired[f"SEL{row}"] for row in range(4)] == ["sel0", "sel1", "sel2", "sel3"]
    assert [wired[f"OUT{column}"] for column in range(4)] == ["out0", "out1", "out2", "out3"]
    assert (wired["VGV"], wired["VGH"], wired["VKEEP"], wired["AVDD"], wired["AGND"]) == (
        "vgv", "vgh", "vkeep", "avdd", "0")
    assert len(set(nets) - {"0"}) == len(nets) - 1

    # the open edges: every edge net is on the array alone
    body = [card for card in cards(text) if card.split()[-1] != "pixel_array4x4"]
    edges = [port for port in ports if re.fullmatch(r"(WEST|NORTH|EAST|SOUTH)\d", port)]
    assert len(edges) == 15
    for port in edges:
        assert not [card for card in body if wired[port] in card.split()[1:]]


def test_light_and_loads(pixel, fit):
    text = render_bench("grid", pixel, fit)
    base, _ = fit.corner("tt").detector(1e-9)
    found = {card.split()[0]: card.split()[1:] for card in cards(text)}
    lights = {name: nets for name, nets in found.items() if name.startswith("Ilight")}
    assert sorted(nets[0] for nets in lights.values()) == sorted(f"base{r}_{c}" for r in range(4) for c in range(4))
    assert [float(nets[2]) for nets in lights.values()] == pytest.approx([base] * 16, rel=1e-5)
    assert found["Iimpulse"] == ["base1_1", "0", "0"]
    impulses = sorted({float(value) for value in re.findall(r"^alter iimpulse dc = (\S+)$", text, re.MULTILINE)})
    assert impulses == pytest.approx([0.0, base * GRID_IMPULSE_SHARE], rel=1e-5)
    assert [found[f"Icol{column}"] for column in range(4)] == [[f"out{column}", "0", "2u"] for column in range(4)]
    assert found["Ikeep"] == ["avdd", "vkeep", f"{pixel.keeper_na:g}n"]
    assert found["Vgh"] == ["vgh", "0", f"{pixel.vgh_r1:g}"]
    assert [found[f"Esel{row}"] for row in range(4)] == [[f"sel{row}", "0", "avdd", "0", "0"] for row in range(4)]


def test_one_row_at_a_time(pixel, fit):
    text = render_bench("grid", pixel, fit)
    control = text[text.index(".control"):]
    steps = re.findall(r"^(alter esel(\d) gain = (\d)|op|alter vgh dc = \S+)$", control, re.MULTILINE)
    selected, ops = set(), 0
    for step, row, gain in steps:
        if step == "op":
            assert len(selected) == 1
            ops += 1
        elif row:
            (selected.add if gain == "1" else selected.discard)(row)
    assert ops == 2 * 4 * 2


def test_predictions_printed_for_every_corner(pixel, fit):
    text = render_bench("grid", pixel, fit)
    lines = re.findall(r"^echo rowsa predicts (\w+) at (\w+): x (\S+) y (\S+) west (\S+) north (\S+)", text,
                       re.MULTILINE)
    assert [(case, corner) for case, corner, *_ in lines] == [
        (case, corner) for case in ("r1", "r0p1") for corner in ("tt", "ss", "ff")]
    for case, corner, *figures in lines:
        vgh = pixel.vgh_r1 if case == "r1" else pixel.vgh_r0p1
        _, _, ratios = predictions(pixel, fit.corner(corner), vgh, GRID_EMITTER_A)
        assert [float(value) for value in figures] == pytest.approx(list(ratios.values()), abs=5e-5)


# the deck in ngspice, on the array's schematic

def schematic_run(pixel, fit, folder, name, share=GRID_IMPULSE_SHARE, probes=False):
    from rowsa.benches import bench_grid

    cells = folder / "cells.spice"
    cells.write_text(pixel_netlist(pixel) + array_netlist(Shape(4, 4)))
    title, rest = bench_grid(pixel, fit, share=share).split("\n", 1)
    if probes:
        places = sorted({(1, 1), *NEIGHBOURS.values()})
        rest = rest.replace("set background = $curplot\n", "set background = $curplot\n" + "".join(
            f"let node{r}_{c} = v(xarray.n{r}_{c})\n" for r, c in places))
        rest = re.sub(r"^(alter esel\d gain = 0)$", lambda match: "".join(
            f"let rise = 1e6 * (v(xarray.n{r}_{c}) - {{$background}}.node{r}_{c})\necho node {r} {c} $&rise\n"
            for r, c in places) + match[1], rest, flags=re.MULTILINE)
    deck = f'{title}\n.lib "{library(pixel.kit)}" tt\n.temp {TEMP_C:g}\n.param vdd=3.3\n.include "{cells}"\n{rest}'
    values = run(name, deck, BENCHES["grid"], runs=folder)
    return values, (folder / name / "stdout.log").read_text()


@pytest.fixture(scope="module")
def schematic(pixel, fit, tmp_path_factory):
    return schematic_run(pixel, fit, tmp_path_factory.mktemp("grid"), "grid", probes=True)


def test_schematic_converges(schematic):
    values, log = schematic
    assert "Transient op" not in log
    assert values["centre_uv_r1"] < 0 and values["centre_uv_r0p1"] < 0


def test_schematic_meets_the_solve(pixel, fit, schematic):
    values, _ = schematic
    # With the conductances at the bench's own light the solve lands within 0.25% of the extracted array at every
    # corner (signoff sim at the commit of this test), where the single kappa of the window fit left the bench 3.5%
    # and 9% above it.
    for case, vgh in (("r1", pixel.vgh_r1), ("r0p1", pixel.vgh_r0p1)):
        _, _, predicted = predictions(pixel, fit.corner("tt"), vgh, GRID_EMITTER_A)
        for name, value in predicted.items():
            assert values[f"{name}_{case}"] == pytest.approx(value, rel=0.01)
    # the array is square and its pixels alike, so x and y differ only by the solver's grain
    assert values["x_r1"] == pytest.approx(values["y_r1"], rel=2e-3)
    assert values["west_r1"] == pytest.approx(values["north_r1"], rel=2e-3)


def test_output_rises_follow_the_nodes(schematic):
    values, log = schematic
    # each case's probes come before its last row's rises, and the first reading of each node is kept
    split = log.index("r1 row 3 rises")
    nodes = {}
    for case, part in (("r1", log[:split]), ("r0p1", log[split:])):
        for row, column, rise in re.findall(r"^node (\d) (\d) (\S+)$", part, re.MULTILINE):
            nodes.setdefault((case, int(row), int(column)), float(rise))
    for case in ("r1", "r0p1"):
        outputs = {(1, 1): values[f"centre_uv_{case}"]}
        gain = outputs[(1, 1)] / nodes[(case, 1, 1)]
        assert 0.7 < gain < 0.95
        for name, place in NEIGHBOURS.items():
            node_ratio = nodes[(case, *place)] / nodes[(case, 1, 1)]
            assert values[f"{name}_{case}"] == pytest.approx(node_ratio, rel=1e-3)


def test_half_impulse_keeps_the_ratios(pixel, fit, schematic, tmp_path):
    values, _ = schematic
    halved, _ = schematic_run(pixel, fit, tmp_path, "grid_half", share=GRID_IMPULSE_SHARE / 2)
    assert halved["centre_uv_r1"] == pytest.approx(values["centre_uv_r1"] / 2, rel=0.01)
    for case in ("r1", "r0p1"):
        for name in NEIGHBOURS:
            assert halved[f"{name}_{case}"] == pytest.approx(values[f"{name}_{case}"], rel=5e-3)
