"""KLayout side of rowsa fill: klayout -b -r fill_klayout.py -rd gds=FILE [-rd cell=NAME]."""

import sys

import klayout.db as db

# sky130A GDS layers as Magic writes them, (layer, datatype)
DIFF = (65, 20)
PSDM = (94, 20)
PNP = (82, 44)

COVERING = {
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "rdl": (74, 20),
    "capm": (89, 44),
    "capm2": (97, 44),
}

# Wells, implants and markers let light through. A layer found over an emitter that is
# neither here nor in COVERING stops the measurement, because guessing either way would
# give a wrong figure without a word.
CLEAR = {
    "nwell": (64, 20),
    "diff": DIFF,
    "tap": (65, 44),
    "psdm": PSDM,
    "nsdm": (93, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "npc": (95, 20),
    "pnp": PNP,
    "prboundary": (235, 4),
}

# Pin and label purposes only mark metal that is drawn on its own drawing purpose,
# so their shapes are left out whatever lies under them.
MARKING_PURPOSES = {5, 16, 59}

GDS_HEADER = b"\x00\x06\x00\x02"


class FillError(Exception):
    pass


def read_layout(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise FillError(f"{path}: no such file") from None
    except OSError as error:
        raise FillError(f"{path}: cannot read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise FillError(f"{path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FillError(f"{path}: KLayout cannot read it ({error})") from None
    return layout


def pick_cell(layout, path, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise FillError(f"{path}: no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise FillError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise FillError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def measure(path, name):
    layout = read_layout(path)
    cell = pick_cell(layout, path, name)
    um2 = layout.dbu ** 2

    # emitters
    markers = shapes(layout, cell, PNP).merged()
    if markers.is_empty():
        raise FillError(f"{path}: cell {cell.name} has no PNP marker ({PNP[0]}/{PNP[1]})")
    emitters = shapes(layout, cell, DIFF) & shapes(layout, cell, PSDM) & markers
    empty = markers.not_overlapping(emitters)
    if not empty.is_empty():
        corner = empty.bbox().to_dtype(layout.dbu).p1
        raise FillError(f"{path}: cell {cell.name} has {empty.count()} PNP marker(s) with no P diffusion"
                        f" in it, the first at ({corner.x:g}, {corner.y:g}) um")

    # layers that are neither covering nor clear
    known = set(COVERING.values()) | set(CLEAR.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if layer in known or info.datatype in MARKING_PURPOSES:
            continue
        if not (db.Region(cell.begin_shapes_rec(index)) & emitters).is_empty():
            raise FillError(f"{path}: layer {layer[0]}/{layer[1]} lies over an emitter and is neither"
                            " covering nor known to be clear")

    # one union of every covering layer, so an overlap is taken away once
    covering = db.Region()
    for layer in COVERING.values():
        covering += shapes(layout, cell, layer)
    exposed = emitters - covering.merged()

    cell_um2 = cell.bbox().area() * um2
    if cell_um2 <= 0:
        raise FillError(f"{path}: cell {cell.name} has no area")
    emitter_um2 = emitters.area() * um2
    exposed_um2 = exposed.area() * um2
    return {
        "cell": cell.name,
        "fill_pct": 100 * exposed_um2 / cell_um2,
        "emitters": emitters.merged().count(),
        "emitter_um2": emitter_um2,
        "exposed_um2": exposed_um2,
        "cell_um2": cell_um2,
    }


def main():
    path = globals().get("gds", "")
    name = globals().get("cell", "")
    try:
        if not path:
            raise FillError("no GDS file given (-rd gds=FILE)")
        figures = measure(path, name)
    except FillError as error:
        print(" ".join(str(error).split()), file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(" ".join(f"{path}: {type(error).__name__}: {error}".split()), file=sys.stderr)
        sys.exit(2)
    print(f"cell = {figures.pop('cell')}")
    for key, value in figures.items():
        print(f"{key} = {value:.6f}" if isinstance(value, float) else f"{key} = {value}")


main()
