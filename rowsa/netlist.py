"""Schematic netlists of the cells."""

from .render import render

PIXEL_PORTS = ("NODE", "WEST", "NORTH", "SEL", "OUT", "VGV", "VGH", "AVDD", "AGND", "BASE")


def pixel_netlist(pixel):
    return render("pixel.spice.j2", pixel=pixel, **pixel.devices)
