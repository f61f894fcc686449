"""Shapes, contacts and folded transistor strips in microns, drawn on a Canvas.

The drawing machinery of a cell writer: a shape records the net it carries, contacts and vias are drawn
as Magic's contact types with the metal around them, and a strip lays devices' fingers left to right
along one diffusion, sharing the diffusion where neighbouring nets meet. The rules dict a drawing is
given names the kit's sizes that these use (see rowsa/layout/pixel/rules.py).
"""

import math
from dataclasses import dataclass, field

from ..design import NFET_MIN_W
from .canvas import GRID, Canvas, LayoutError, snap

# comparisons of lengths on the 5 nm grid
TOLERANCE = 1e-9

DIFF = "mvndiff"
DIFF_CONTACT = "mvndc"


@dataclass
class Span:
    x1: float
    x2: float
    y1: float
    y2: float

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2


@dataclass
class Region(Span):
    net: str = field(kw_only=True)
    contact_x1: float | None = field(default=None, kw_only=True)


@dataclass
class Gate(Span):
    device: str = field(kw_only=True)


@dataclass
class Strip:
    regions: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def x1(self):
        return self.regions[0].x1

    @property
    def x2(self):
        return self.regions[-1].x2


class Drawing:
    """Shapes of one cell on its canvas, with the net of each li, metal and poly shape."""

    # diffusion and contact types of the next strip; a cell with pfets sets the mv p types before drawing theirs
    diff = DIFF
    diff_contact = DIFF_CONTACT

    def __init__(self, design, rules, name):
        self.design = design
        self.rules = rules
        self.canvas = Canvas(name)
        # (layer, net, box) of every li, metal and poly shape drawn with a net
        self.nets = []

    # shapes

    def shape(self, layer, x1, y1, x2, y2, net=None):
        box = self.canvas.rect(layer, x1, y1, x2, y2)
        kind = {"locali": "li", "metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5",
                "poly": "poly"}.get(layer)
        if kind and net:
            self.nets.append((kind, net, box))
        return box

    def mcon(self, x, y, net):
        x, y = snap(x), snap(y)
        half = self.rules["contact"] / 2
        self.shape("locali", x - half, y - half, x + half, y + half, net)
        self.shape("mcon", x - half, y - half, x + half, y + half)

    def via(self, x, y, net):
        x, y = snap(x), snap(y)
        half = self.rules["via"] / 2
        extra = self.rules["via_end_extra"]
        self.shape("metal1", x - half - extra, y - half, x + half + extra, y + half, net)
        self.shape("metal2", x - half, y - half - extra, x + half, y + half + extra, net)
        self.shape("via1", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = self.rules["via2"] / 2
        self.shape("via2", x - half, y - half, x + half, y + half)

    def stack(self, x, y, net, low, high):
        """Vias from metal low up to metal high at one point, with the least pads between them."""
        rules = self.rules
        x, y = snap(x), snap(y)
        if low == 1:
            self.via(x, y, net)
        if low <= 2 < high:
            half = rules["via2"] / 2
            extra = rules["via2_m2_extra"]
            self.shape("metal2", x - half, y - half - extra, x + half, y + half + extra, net)
            self.via2(x, y)
        if low <= 3 < high:
            half = rules["via3"] / 2
            self.shape("via3", x - half, y - half, x + half, y + half)
            side = half + rules["via3_m3_extra"]
            # the pad grows upright to its least area, so it keeps half a met3 space from a cell edge beside it
            rise = max(side, snap(rules["m3_area"] / (4 * side) + GRID))
            self.shape("metal3", x - side, y - rise, x + side, y + rise, net)
        if high == 5:
            half = rules["via4"] / 2
            self.shape("via4", x - half, y - half, x + half, y + half)
            self.shape("metal4", x - half, y - half, x + half, y + half, net)

    # devices

    def fingers(self, name, finger_max, finger_min=NFET_MIN_W):
        """Finger widths of a device folded so that no finger is wider than finger_max, where finger_min allows."""
        device = self.design.device(name)
        count = max(1, math.ceil(device.w / finger_max - TOLERANCE))
        while count > 1 and device.w / count < finger_min - TOLERANCE:
            count -= 1
        units = round(device.w / GRID)
        base, extra = divmod(units, count)
        widths = [GRID * (base + (1 if index < extra else 0)) for index in range(count)]
        if min(widths) < NFET_MIN_W - TOLERANCE:
            raise LayoutError(f"{self.design.path}: device.{name}.w: {device.w} um folds into fingers "
                              f"under {NFET_MIN_W} um")
        return [snap(width) for width in widths], device.l

    def strip(self, x, y, parts, height_of):
        """Draw diffusion and gates left to right from parts: nets, device names and None for a break."""
        strip = Strip()
        used = {}
        segment = []
        cursor = x
        for part in self.split_unequal(parts, height_of) + [None]:
            if part is not None:
                segment.append(part)
                continue
            if segment:
                piece = self.segment(cursor, y, segment, height_of, used)
                strip.regions += piece.regions
                strip.gates += piece.gates
                cursor = piece.x2 + self.rules["mv_diff_space"]
            segment = []
        return strip

    @staticmethod
    def split_unequal(parts, height_of):
        """Break the diffusion between neighbouring fingers of unequal width, so that no gate edge has a jog."""
        count = {}
        heights = []
        for part in parts:
            if isinstance(part, str):
                widths, _ = height_of[part]
                heights.append(widths[count.get(part, 0)])
                count[part] = count.get(part, 0) + 1
        result = []
        gate = 0
        last = None
        for part in parts:
            if part is None:
                last = None
            elif isinstance(part, str):
                if last is not None and abs(heights[gate] - last) > TOLERANCE:
                    shared = result.pop()
                    result += [(shared[0], 0.0), None, shared]
                last = heights[gate]
                gate += 1
            result.append(part)
        return result

    def trial_strip(self, x, y, parts, height_of):
        """Place a strip on a scratch canvas, to read its positions before drawing it."""
        saved = self.canvas, self.nets
        self.canvas, self.nets = Canvas("probe"), []
        try:
            return self.strip(x, y, parts, height_of)
        finally:
            self.canvas, self.nets = saved

    def segment(self, x, y, parts, height_of, used):
        rules = self.rules
        end = rules["contact_to_gate"] + rules["contact"] + rules["diff_past_contact"]
        middle = 2 * rules["contact_to_gate"] + rules["contact"]
        strip = Strip()
        cursor = x
        for index, part in enumerate(parts):
            if index % 2 == 0:
                net, extra = part
                width = (end if index in (0, len(parts) - 1) else middle) + extra
                strip.regions.append(Region(cursor, cursor + width, y, y, net=net))
                cursor += width
            else:
                device = part
                heights, length = height_of[device]
                height = heights[used.get(device, 0)]
                used[device] = used.get(device, 0) + 1
                strip.gates.append(Gate(cursor, cursor + length, y, y + height, device=device))
                cursor += length

        for index, region in enumerate(strip.regions):
            neighbours = [strip.gates[i] for i in (index - 1, index) if 0 <= i < len(strip.gates)]
            region.y2 = y + min(gate.y2 - gate.y1 for gate in neighbours)
        for gate, left, right in zip(strip.gates, strip.regions, strip.regions[1:]):
            self.shape(self.diff, left.x1, gate.y1, right.x2, gate.y2)
        for gate in strip.gates:
            self.shape("poly", gate.x1, gate.y1 - rules["gate_endcap"], gate.x2, gate.y2 + rules["gate_endcap"],
                       f"gate:{gate.device}")
        for index, region in enumerate(strip.regions):
            left = region.x1 + rules["diff_past_contact"]
            if index == len(strip.regions) - 1:
                left = region.x2 - rules["diff_past_contact"] - rules["contact"]
            elif index > 0:
                left = region.cx - rules["contact"] / 2
            region.contact_x1 = snap(left)
            left = region.contact_x1
            top = region.y2 - rules["diff_past_contact"]
            bottom = region.y1 + rules["diff_past_contact"]
            self.shape(self.diff_contact, left, bottom, left + rules["contact"], top)
            self.shape("locali", left, bottom - rules["li_enclose_contact"], left + rules["contact"],
                       top + rules["li_enclose_contact"], region.net)
        return strip

    def contact_x(self, region):
        return region.contact_x1 + self.rules["contact"] / 2

    def li_to_line(self, region, y_line, contact=True):
        x = self.contact_x(region)
        half = self.rules["contact"] / 2
        low, high = sorted((region.y1, y_line))
        self.shape("locali", x - half, low - half if y_line < region.y1 else region.y1, x + half,
                   high + half if y_line > region.y2 else region.y2, region.net)
        if contact:
            self.mcon(x, y_line, region.net)
        return snap(x)

    def gate_to_line(self, gate, y_line, net, contact=True):
        rules = self.rules
        pad = rules["poly_pad"] / 2
        if y_line > gate.y2:
            self.shape("poly", gate.x1, gate.y2, gate.x2, y_line + pad, net)
        else:
            self.shape("poly", gate.x1, y_line - pad, gate.x2, gate.y1, net)
        self.shape("poly", gate.x1, y_line - pad, gate.x2, y_line + pad, net)
        half = rules["contact"] / 2
        y_line = snap(y_line)
        cx = snap(gate.cx)
        self.shape("pc", cx - half, y_line - half, cx + half, y_line + half)
        li_half = half + rules["li_enclose_contact"]
        self.shape("locali", cx - li_half, y_line - half, cx + li_half, y_line + half, net)
        if contact:
            self.shape("mcon", cx - half, y_line - half, cx + half, y_line + half)
        return cx

    def li_bar(self, xs, y, net):
        """Join contact points on one line with an li bar, and drop mcons where they would crowd."""
        rules = self.rules
        half = rules["contact"] / 2
        reach = half + rules["li_enclose_contact"]
        xs = sorted(xs)
        self.shape("locali", xs[0] - reach, y - half, xs[-1] + reach, y + half, net)
        placed = []
        for x in xs:
            if not placed or x - placed[-1] >= rules["contact"] + rules["mcon_space"] - TOLERANCE:
                placed.append(x)
                self.mcon(x, y, net)

    @staticmethod
    def bus_y(regions):
        """Middle of the lowest of the regions, where a bar reaches every contact."""
        return snap(regions[0].y1 + min(region.y2 - region.y1 for region in regions) / 2)

    def bus(self, regions, y, net, reach=None):
        """Join regions of one net by an mcon on each and a met1 bar at y, out to x = reach if given."""
        xs = [snap(self.contact_x(region)) for region in regions]
        y = snap(y)
        half = self.rules["m1_signal"] / 2
        contact = self.rules["contact"] / 2
        for x in xs:
            self.shape("mcon", x - contact, y - contact, x + contact, y + contact)
        ends = xs + ([snap(reach)] if reach is not None else [])
        self.shape("metal1", min(ends) - half, y - half, max(ends) + half, y + half, net)

    # parts of a strip

    @staticmethod
    def device_parts(name, source, drain, count, end=None):
        """Alternating nets and fingers of one device; with end given, an even count starts there too."""
        if end is not None and count % 2 == 0:
            source, drain = (end, drain if end == source else source)
        parts = [(source, 0.0)]
        for index in range(count):
            parts += [name, (drain if index % 2 == 0 else source, 0.0)]
        return parts

    @staticmethod
    def chain(first, second):
        """Join two devices' parts, sharing the diffusion where the nets meet and breaking it where not."""
        if first[-1][0] == second[0][0]:
            return first + second[1:]
        return first + [None] + second
