"""Magic Tcl that places the pixel on the array's grid and labels the array's ports."""

from dataclasses import dataclass

from ..array import GLOBALS, array_ports, instance_name, south_port
from ..design import pdk_root
from .canvas import Box, LayoutError, feedback_tcl, snap
from .pixel import PORT_USE, pixel_canvas


@dataclass(frozen=True)
class Placed:
    name: str
    row: int
    column: int
    x: float
    y: float


@dataclass(frozen=True)
class PortLabel:
    text: str
    layer: str
    box: Box
    port: int | None
    use: str


def placements(shape, width, height):
    """Pixel (r, c) at x = c * width and y = (rows - 1 - r) * height, so row 0 is the north row."""
    return [Placed(instance_name(r, c), r, c, snap(c * width), snap((shape.rows - 1 - r) * height))
            for r, c in shape.pixels()]


def edge_pixel(shape, port):
    """(row, column, pixel label, layer) whose metal carries an array port, or None for a global."""
    last_row, last_column = shape.rows - 1, shape.columns - 1
    if port in GLOBALS:
        return None
    if port.startswith("BASE"):
        row, column = port[4:].split("_")
        return int(row), int(column), "BASE", "metal1"
    for prefix, where in (("SEL", lambda n: (n, 0, "SEL", "metal1")),
                          ("OUT", lambda n: (0, n, "OUT", "metal2")),
                          ("WEST", lambda n: (n, 0, "WEST", "metal1")),
                          ("NORTH", lambda n: (0, n, "NORTH", "metal2")),
                          ("EAST", lambda n: (n, last_column, "NODE", "metal1")),
                          ("SOUTH", lambda n: (last_row, n, "NODE", "metal2"))):
        if port.startswith(prefix) and port[len(prefix):].isdigit():
            return where(int(port[len(prefix):]))
    raise LayoutError(f"{shape.name}: no pixel carries the port {port}")


def port_labels(shape, canvas):
    """Every array port's labels, on the pixel metal that carries it; the globals on both metals of pixel (0, 0)."""
    own = {}
    for label in canvas.labels:
        own.setdefault((label.text, label.layer), []).append(label.box)
    places = {(spot.row, spot.column): spot for spot in placements(shape, canvas.width, canvas.height)}

    def moved(row, column, text, layer, port):
        boxes = own.get((text, layer))
        if not boxes:
            raise LayoutError(f"{shape.name}: the pixel has no {text} label on {layer} for {port}")
        # The pixel labels each through wire at both ends, so the array's label takes the end on the
        # array's own edge: east for EAST, south for SOUTH, north on met2 and west on met1 otherwise.
        if port.startswith("EAST"):
            box = max(boxes, key=lambda box: box.x2)
        elif port.startswith("SOUTH"):
            box = min(boxes, key=lambda box: box.y1)
        elif layer == "metal2":
            box = max(boxes, key=lambda box: box.y2)
        else:
            box = min(boxes, key=lambda box: box.x1)
        spot = places[row, column]
        return Box(snap(box.x1 + spot.x), snap(box.y1 + spot.y), snap(box.x2 + spot.x), snap(box.y2 + spot.y))

    labels = []
    for number, port in enumerate(array_ports(shape), 1):
        found = edge_pixel(shape, port)
        spots = [(0, 0, port, layer) for layer in ("metal1", "metal2")] if found is None else [found]
        for row, column, text, layer in spots:
            labels.append(PortLabel(port, layer, moved(row, column, text, layer, port), number,
                                    PORT_USE.get(port, "signal")))

    # The corner's south end is on EAST{R-1}, which is its port. This plain label only marks the end for
    # whoever abuts an array below; as a second port it would short two port names.
    corner = south_port(shape.columns - 1)
    box = moved(shape.rows - 1, shape.columns - 1, "NODE", "metal2", corner)
    labels.append(PortLabel(corner, "metal2", box, None, "signal"))
    return labels


def array_tcl(design, shape, build="build"):
    canvas = pixel_canvas(design)
    magicrc = pdk_root() / design.kit / "libs.tech" / "magic" / f"{design.kit}.magicrc"
    name = shape.name

    # Magic runs in the .mag folder, so that each use of the pixel is saved without a path.
    body = [
        f"cd {build}/mag",
        "if {![file exists pixel.mag]} {error \"there is no pixel.mag: draw the pixel first\"}",
        f"cellname rename (UNNAMED) {name}",
        f"load {name}",
        "",
        f"# {canvas.width} x {canvas.height} um pitch",
    ]
    for spot in placements(shape, canvas.width, canvas.height):
        body.append(f"box {spot.x}um {spot.y}um {spot.x}um {spot.y}um; getcell pixel; identify {spot.name}")
    body += ["select clear", ""]
    for label in port_labels(shape, canvas):
        box = label.box
        body.append(f"box {box.x1}um {box.y1}um {box.x2}um {box.y2}um")
        body.append(f"label {label.text} FreeSans 0.1um 0 0 0 c {label.layer}")
        if label.port is not None:
            body += [f"port make {label.port}", f"port use {label.use}", "port class inout"]
    body += ["", f"save {name}", "cd $here", f"gds write {build}/gds/{name}.gds",
             *feedback_tcl(f"rowsa array {shape.size}")]

    lines = [
        f"# generated by rowsa array {shape.size}; places the pixel of {build}/mag and writes {name}'s .mag and GDS",
        f"source {magicrc}",
        "drc off",
        "set here [pwd]",
        "if {[catch {",
        *[f"    {line}" if line else "" for line in body],
        "} problem]} {",
        f"    puts stderr \"rowsa array {shape.size}: $problem\"",
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)
