"""The fill factor of the drawing, worked out without Magic: the emitter area that no shape covers."""

from dataclasses import dataclass

from ..canvas import Box
from .cell import Pixel
from .rules import RULES

# Layers that leave an emitter exposed. Any other layer counts as covering it, so a layer
# added to the writer later lowers the fill figure rather than passing unseen.
UNDER_EMITTER = {"nwell", "nbase", "pdiff", "mvndiff", "nsubdiff", "mvpsubdiff"}


@dataclass(frozen=True)
class Geometry:
    pitch_um: float
    width_um: float
    height_um: float
    emitters: int
    emitter_um2: float
    exposed_um2: float
    exposed_each_um2: tuple
    fill_pct: float


def covered_area(target, boxes):
    """Area of target under the union of boxes, each clipped to target."""
    clipped = []
    for box in boxes:
        x1, y1 = max(box.x1, target.x1), max(box.y1, target.y1)
        x2, y2 = min(box.x2, target.x2), min(box.y2, target.y2)
        if x1 < x2 and y1 < y2:
            clipped.append(Box(x1, y1, x2, y2))

    # compressed grid, whose every cell lies wholly inside or outside each box
    xs = sorted({box.x1 for box in clipped} | {box.x2 for box in clipped})
    ys = sorted({box.y1 for box in clipped} | {box.y2 for box in clipped})
    area = 0.0
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if any(box.x1 <= left and right <= box.x2 and box.y1 <= bottom and top <= box.y2 for box in clipped):
                area += (right - left) * (top - bottom)
    return area


def geometry(design, pitch_um=None):
    """Cell size and exposed emitter area of the drawing at a pitch, without Magic."""
    rules = RULES if pitch_um is None else dict(RULES, pitch=float(pitch_um))
    canvas = Pixel(design, rules=rules).draw()

    markers = [box for layer, box in canvas.shapes if layer == "nbase"]
    emitters = [box for layer, box in canvas.shapes if layer == "pdiff"
                and any(m.x1 <= box.x1 and box.x2 <= m.x2 and m.y1 <= box.y1 and box.y2 <= m.y2 for m in markers)]
    covering = [box for layer, box in canvas.shapes if layer not in UNDER_EMITTER]

    drawn = [(box.x2 - box.x1) * (box.y2 - box.y1) for box in emitters]
    exposed = tuple(area - covered_area(box, covering) for box, area in zip(emitters, drawn))
    return Geometry(
        pitch_um=rules["pitch"],
        width_um=canvas.width,
        height_um=canvas.height,
        emitters=len(emitters),
        emitter_um2=sum(drawn),
        exposed_um2=sum(exposed),
        exposed_each_um2=exposed,
        fill_pct=100 * sum(exposed) / (canvas.width * canvas.height),
    )
