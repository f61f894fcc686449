"""Schematic netlists of the cells."""

from .design import PIXEL_PORTS
from .render import render


def pixel_netlist(pixel):
    return render("pixel.spice.j2", pixel=pixel, ports=PIXEL_PORTS, **pixel.devices)
