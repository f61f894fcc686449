from pathlib import Path

import pytest

from decks import DeckError, keepers_not_grounded, lone_pixel, pixel_instances
from rowsa.design import load_pixel
from rowsa.netlist import pixel_netlist
from rowsa.render import number
from rowsa.spice import run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "pixel.toml"

# largest AVDD current of a dark pixel with the keeper off, and the band around the keeper current with it on
DARK_MAX_A = 1e-12
KEEPER_BAND = (0.5, 2.0)


def dark_deck(pixel, netlist, keeper):
    nk = pixel.device("nk")
    if keeper:
        # the replica has its own supply, so that AVDD carries the pixel's current alone
        bias = [
            f"Vbias bias 0 {number(pixel.avdd)}",
            f"Ikeep bias vkeep {number(pixel.keeper_na)}n",
            f"XNKR vkeep vkeep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={number(nk.w)} l={number(nk.l)}",
        ]
        vkeep = "vkeep"
    else:
        bias = []
        vkeep = "0"
    return "\n".join([
        *lone_pixel(pixel, netlist, f"dark pixel from {pixel.path}, keeper {'on' if keeper else 'off'}", vkeep, bias),
        ".control",
        "op",
        "let supply = -i(vavdd)",
        "echo supply_a = $&supply",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("keeper", [False, True], ids=["keeper_off", "keeper_on"])
def test_dark_supply_current(tmp_path, keeper):
    pixel = load_pixel(DESIGN)
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(pixel_netlist(pixel))
    supply = run("dark", dark_deck(pixel, netlist, keeper), ("supply_a",), runs=tmp_path)["supply_a"]

    if keeper:
        keeper_a = pixel.keeper_na * 1e-9
        assert KEEPER_BAND[0] * keeper_a < supply < KEEPER_BAND[1] * keeper_a
    else:
        assert 0 < supply < DARK_MAX_A


# the committed benches that read the network from AVDD

@pytest.mark.parametrize("name, count", [("ladder", 16), ("logslope", 1)])
def test_committed_bench_grounds_vkeep(name, count):
    path = ROOT / "benches" / f"{name}.sp"
    text = path.read_text()
    assert len(pixel_instances(text, path)) == count
    assert keepers_not_grounded(text, path) == []


def test_biased_keeper_found():
    path = CASES / "keeper_biased.sp"
    assert keepers_not_grounded(path.read_text(), path) == ["Xp2"]
    assert pixel_instances(path.read_text(), path)["Xp2"]["BASE"] == "base2"


@pytest.mark.parametrize("case, text", [
    ("keeper_short_instance.sp", "Xp1 has 10 nets for the pixel's 11 ports"),
    ("keeper_no_pixel.sp", "no instance of pixel"),
])
def test_unreadable_deck_fails(case, text):
    path = CASES / case
    with pytest.raises(DeckError, match=text):
        keepers_not_grounded(path.read_text(), path)
