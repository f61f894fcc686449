import re
from pathlib import Path

import pytest

from decks import pixel_instances
from rowsa.benches import BENCHES, render_bench
from rowsa.constants import TEMP_C
from rowsa.design import RowsaError, load_pixel
from rowsa.fit import load_fit
from rowsa.netlist import pixel_netlist
from rowsa.spice import library, run

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
FIT = ROOT / "design" / "fit.toml"


def card(text, name):
    match = re.search(rf"^{name} .*$", text, re.MULTILINE)
    assert match, f"no {name} card"
    return match.group(0)


def test_committed_deck_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    pixel = load_pixel("design/pixel.toml")
    deck = render_bench("fpn", pixel, load_fit("design/fit.toml", pixel))
    assert Path("benches/fpn.sp").read_text() == deck


def test_light_is_the_fitted_base_current(pixel, fit):
    text = render_bench("fpn", pixel, fit)
    base, gain = fit.corner("tt").detector(1e-9)
    light = re.fullmatch(r"Ilight base 0 \{(\S+) \* iph / 1n\}", card(text, "Ilight"))
    assert light and float(light.group(1)) == pytest.approx(base, rel=1e-6)
    assert f"detector gain of\n* {gain:g} fitted at tt in {fit.path}" in text


def test_pixel_wiring(pixel, fit):
    text = render_bench("fpn", pixel, fit)
    [ports] = pixel_instances(text).values()
    assert ports["WEST"] == ports["NORTH"] == ports["NODE"] == "node"
    assert (ports["SEL"], ports["OUT"], ports["VKEEP"], ports["BASE"], ports["AGND"]) == (
        "sel", "out", "vkeep", "base", "0")
    assert card(text, "Vsel") == "Vsel sel 0 {vdd}"
    assert card(text, "Icol") == "Icol out 0 2u"
    assert card(text, "Vgv") == "Vgv vgv 0 3"
    assert card(text, "Vgh") == f"Vgh vgh 0 {pixel.vgh_r1:g}"


def test_replica_follows_the_design(tmp_path, fit):
    design = tmp_path / "pixel.toml"
    text = re.sub(r"(?m)^keeper_na = .*$", "keeper_na = 37.5", DESIGN.read_text())
    text = text.replace("[device.nk]\nw = 0.42\nl = 4.0", "[device.nk]\nw = 0.84\nl = 2.0")
    design.write_text(text)
    deck = render_bench("fpn", load_pixel(design), fit)
    assert card(deck, "Ikeep") == "Ikeep avdd vkeep 37.5n"
    assert card(deck, "XNKR") == "XNKR vkeep vkeep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2"


def test_refused_without_the_fit(pixel):
    with pytest.raises(RowsaError, match="needs the fit"):
        render_bench("fpn", pixel)


def test_schematic_at_one_nanoamp(tmp_path, pixel, fit):
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(pixel_netlist(pixel))
    title, rest = render_bench("fpn", pixel, fit).split("\n", 1)
    deck = f'{title}\n.lib "{library(pixel.kit)}" tt\n.temp {TEMP_C:g}\n.param vdd=3.3 iph=1n\n.include "{netlist}"\n{rest}'
    values = run("fpn", deck, BENCHES["fpn"], runs=tmp_path)

    # the deselected op reads the emitter current from AVDD, so the light is 1 nA as fitted
    assert values["emitter_na"] == pytest.approx(1.0, rel=0.01)
    assert values["node_v"] == pytest.approx(fit.corner("tt").detector_v[1], abs=0.002)
    # the sense amplifier's input range
    assert 400 < values["out_mv"] < 1400
