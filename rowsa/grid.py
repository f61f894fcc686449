"""Response of the two-dimensional network to one lit pixel, solved as a linear grid."""

import math

import numpy as np

from .design import RowsaError

# the array of the grid bench and its lit pixel, as (row, column) with row 0 north
ROWS = 4
COLUMNS = 4
LIT = (1, 1)

# neighbours of the lit pixel by figure name, as steps in (row, column)
NEIGHBOURS = {"x": (0, 1), "y": (1, 0), "west": (0, -1), "north": (-1, 0)}


class GridError(RowsaError):
    pass


def _check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise GridError(f"Gh/Gv must be a positive number, got {ratio!r}")


def _check_size(rows, columns):
    for name, count in (("rows", rows), ("columns", columns)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise GridError(f"a grid needs a whole number of {name} from 1 up, got {count!r}")


def _check_pixel(rows, columns, pixel, what):
    if len(pixel) != 2 or not all(isinstance(index, int) and not isinstance(index, bool) for index in pixel):
        raise GridError(f"the {what} must be a (row, column) pair, got {pixel!r}")
    row, column = pixel
    if not (0 <= row < rows and 0 <= column < columns):
        raise GridError(f"the {what} ({row}, {column}) is outside the {rows} x {columns} grid")


def solve(rows, columns, ratio, lit=LIT, vertical=None):
    """Rise of each node's NV current for a unit current into the lit pixel, with Gv = 1.

    ratio is Gh/Gv between west and east neighbours (NH1), and vertical between north and
    south neighbours (NH2), the same as ratio unless given. Each node's NV current is Gv x
    and the current between neighbours is Gh (x_a - x_b), with x = exp(-V / (n_s UT)), so
    the grid is linear in x. The edges are open, so an edge node has fewer neighbours and
    nothing else. The 16-node ladder is the grid of one row.
    """
    vertical = ratio if vertical is None else vertical
    _check_size(rows, columns)
    _check_ratio(ratio)
    _check_ratio(vertical)
    _check_pixel(rows, columns, lit, "lit pixel")
    size = rows * columns
    matrix = np.zeros((size, size))
    for row in range(rows):
        for column in range(columns):
            index = row * columns + column
            matrix[index, index] = 1.0
            for step_row, step_column, coupling in ((0, 1, ratio), (0, -1, ratio), (1, 0, vertical),
                                                    (-1, 0, vertical)):
                other_row, other_column = row + step_row, column + step_column
                if 0 <= other_row < rows and 0 <= other_column < columns:
                    matrix[index, index] += coupling
                    matrix[index, other_row * columns + other_column] -= coupling
    drive = np.zeros(size)
    drive[lit[0] * columns + lit[1]] = 1.0
    return np.linalg.solve(matrix, drive).reshape(rows, columns)


def neighbour_ratios(response, lit=LIT):
    """Each neighbour's response over the lit pixel's, by the names of NEIGHBOURS."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 2:
        raise GridError(f"a grid response has rows and columns, got an array of shape {response.shape}")
    rows, columns = response.shape
    _check_pixel(rows, columns, lit, "lit pixel")
    centre = response[lit]
    if not (math.isfinite(centre) and centre > 0):
        raise GridError(f"the lit pixel's response must be positive, got {centre!r}")
    ratios = {}
    for name, (step_row, step_column) in NEIGHBOURS.items():
        place = (lit[0] + step_row, lit[1] + step_column)
        _check_pixel(rows, columns, place, f"{name} neighbour")
        value = response[place]
        if not (math.isfinite(value) and 0 < value < centre):
            raise GridError(f"the {name} neighbour's response {value!r} is not between 0 and the lit pixel's "
                            f"{centre!r}")
        ratios[name] = float(value / centre)
    return ratios
