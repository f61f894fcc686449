"""The pixel array by abutment: its size, ports and nets."""

import re
from dataclasses import dataclass

from .design import PIXEL_PORTS, RowsaError
from .render import render

MAX_SIDE = 16
GLOBALS = ("VGV", "VGH", "VKEEP", "AVDD", "AGND")


@dataclass(frozen=True)
class Shape:
    rows: int
    columns: int

    @property
    def name(self):
        return f"pixel_array{self.rows}x{self.columns}"

    @property
    def size(self):
        return f"{self.rows}x{self.columns}"

    def pixels(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)]


def parse_shape(text):
    match = re.fullmatch(r"(\d+)x(\d+)", text)
    if not match:
        raise RowsaError(f"array size {text!r}: expected ROWSxCOLUMNS, such as 4x4")
    rows, columns = int(match.group(1)), int(match.group(2))
    if not (1 <= rows <= MAX_SIDE and 1 <= columns <= MAX_SIDE):
        raise RowsaError(f"array size {text!r}: rows and columns must each be 1 to {MAX_SIDE}")
    return Shape(rows, columns)


def south_port(column):
    return f"SOUTH{column}"


def base_port(row, column):
    return f"BASE{row}_{column}"


def instance_name(row, column):
    return f"X{row}_{column}"


def array_ports(shape):
    rows, columns = range(shape.rows), range(shape.columns)
    return ([f"SEL{r}" for r in rows] + [f"OUT{c}" for c in columns]
            + [f"WEST{r}" for r in rows] + [f"NORTH{c}" for c in columns]
            + [f"EAST{r}" for r in rows] + [south_port(c) for c in columns[:-1]]
            + list(GLOBALS) + [base_port(r, c) for r, c in shape.pixels()])


def node_net(shape, row, column):
    """Net of pixel (row, column)'s own node; the east column and the south row are on the edge ports.

    The south-east corner's node is EAST{R-1} alone. Its south end carries a plain SOUTH{C-1} label in the
    layout, but a subcircuit can't give one net two port names without an element between them."""
    if column == shape.columns - 1:
        return f"EAST{row}"
    if row == shape.rows - 1:
        return south_port(column)
    return f"N{row}_{column}"


def pixel_nets(shape, row, column):
    """{pixel port: array net} of one pixel, in the pixel's port order."""
    nets = {
        "NODE": node_net(shape, row, column),
        "WEST": node_net(shape, row, column - 1) if column else f"WEST{row}",
        "NORTH": node_net(shape, row - 1, column) if row else f"NORTH{column}",
        "SEL": f"SEL{row}",
        "OUT": f"OUT{column}",
        **{net: net for net in GLOBALS},
        "BASE": base_port(row, column),
    }
    return {port: nets[port] for port in PIXEL_PORTS}


def wrapped(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = ""
        line = f"{line} {word}" if line else word
    return lines + [line]


def array_netlist(shape):
    instances = [(instance_name(r, c), list(pixel_nets(shape, r, c).values())) for r, c in shape.pixels()]
    return render("pixel_array.spice.j2", shape=shape, ports=wrapped(array_ports(shape)), instances=instances)
