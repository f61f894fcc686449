"""Pixel instances of a SPICE deck, read against the pixel's port order, and a lone pixel's deck."""

from rowsa.constants import TEMP_C
from rowsa.design import PIXEL_PORTS
from rowsa.render import number
from rowsa.spice import library


class DeckError(Exception):
    pass


def cards(text):
    """Netlist cards with continuation lines joined, leaving out comments and the .control block."""
    result = []
    control = False
    for line in text.splitlines():
        stripped = line.split("$", 1)[0].strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not stripped or stripped.startswith("*"):
            continue
        elif stripped.startswith("+") and result:
            result[-1] += " " + stripped[1:]
        else:
            result.append(stripped)
    return result


def pixel_instances(text, where="deck"):
    """Instance name to {port: net} for every X card of the pixel; a card with the wrong net count fails."""
    found = {}
    for card in cards(text):
        words = card.split()
        if not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets or nets[-1].lower() != "pixel":
            continue
        nets = nets[:-1]
        if len(nets) != len(PIXEL_PORTS):
            raise DeckError(f"{where}: {words[0]} has {len(nets)} nets for the pixel's {len(PIXEL_PORTS)} ports")
        found[words[0]] = dict(zip(PIXEL_PORTS, nets))
    if not found:
        raise DeckError(f"{where}: no instance of pixel")
    return found


def keepers_not_grounded(text, where="deck"):
    """Pixel instances whose VKEEP is on any net but 0."""
    return sorted(name for name, ports in pixel_instances(text, where).items() if ports["VKEEP"] != "0")


def lone_pixel(pixel, netlist, title, vkeep="0", extra=()):
    """Cards of one unselected pixel at tt with its neighbours on its own node, before the .control block."""
    return [
        f"* {title}",
        f'.lib "{library(pixel.kit)}" tt',
        f".temp {TEMP_C:g}",
        ".options gmin=1e-15",
        f'.include "{netlist}"',
        f"Vavdd avdd 0 {number(pixel.avdd)}",
        f"Vgv vgv 0 {number(pixel.vgv)}",
        f"Vgh vgh 0 {number(pixel.vgh_r1)}",
        "Vsel sel 0 0",
        *extra,
        f"xdut node node node sel out vgv vgh {vkeep} avdd 0 base pixel",
    ]

