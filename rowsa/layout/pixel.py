"""Magic layout of the retina pixel.

The photodetector sits on top: eight 3.40 um PNP emitters in two rows, each under its own
pnp marker, inside one plain n-well ringed by an N tap that connects to nothing but the
BASE pin. The nfets sit below in two rows, the matched NV, NH1 and NH2 on top with their
sources on the left, and the select switch NSEL, the keeper NK and the follower NSF below
them, over the SEL line and an AGND guard line. Horizontal nets run in met1 and vertical
nets in met2, and every met2 track runs through a gap between emitter columns, so nothing
covers an emitter but its own contact strip. NODE crosses SEL only in met3, over AGND
met2 with AGND met3 on both sides. The node capacitor, when drawn, is the second MIM
over the transistor rows below the emitters, at most 15.89 x 9.215 um at the starting sizes.
"""

import math
from dataclasses import dataclass, field

from ..design import NFET_MIN_W, PIXEL_PORTS
from .canvas import GRID, Box, Canvas, LayoutError, snap

# kit rules and drawing choices, um
RULES = {
    "pitch": 20.0,
    "contact": 0.17,
    "contact_to_gate": 0.07,
    "diff_past_contact": 0.06,
    "gate_endcap": 0.13,
    "mv_diff_space": 0.30,
    "mv_tap_space": 0.37,
    "hvi_grow": 0.185,
    "hvi_space": 0.70,
    "nwell_space": 1.27,
    "nwell_enclose_tap": 0.18,
    "diff_tap_space": 0.27,
    "tap_width": 0.15,
    "tap_contacted": 0.41,
    "emitter": 3.40,
    "emitter_gap": 1.10,
    "emitter_columns": 4,
    "li_enclose_contact": 0.08,
    "poly_pad": 0.33,
    "m1_signal": 0.30,
    "m1_power": 0.40,
    "m1_space": 0.14,
    "m1_enclose_mcon": 0.06,
    "mcon_space": 0.19,
    "line_space": 0.30,
    "via": 0.26,
    # met1 and met2 run this much past Magic's via1 on two opposite sides (via.5a - via.4a)
    "via_end_extra": 0.03,
    "m2_track": 0.26,
    "m2_power": 0.40,
    "m2_space": 0.28,
    # via2 to via4 as Magic draws them, each with its own enclosure in its size
    "via2": 0.28,
    "via2_m2_extra": 0.045,
    "via2_m3_enclose": 0.025,
    "via3": 0.32,
    "via3_m3_extra": 0.03,
    "via3_m4_enclose": 0.005,
    "via4": 1.18,
    "m5_enclose_via4": 0.12,
    "m3_space": 0.30,
    "m3_area": 0.24,
    "m4_space": 0.30,
    "m5_width": 1.60,
    "m5_space": 1.60,
    "corridor_margin": 0.15,
    "edge_to_mv": 0.55,
    "row_a_finger": 2.0,
    "row_b_finger": 1.0,
    "row_b_finger_min": 0.75,

    # rows and lines, bottom up
    # height of the P tap and the AGND rail over it
    "substrate_tap": 0.42,
    "tap_contact_inset": 0.20,
    "row_b_tap_margin": 0.06,
    # SEL runs under the follower row, clear of the P tap by the poly contact's 0.235 um
    "sel_above_tap": 0.32,
    # AGND met1 between SEL and the follower row, wide enough for the mcons that tie it down
    "guard_width": 0.23,
    "keep_above_endcap": 0.17,
    "row_a_above_node": 0.80,
    "vgh_above_endcap": 0.47,
    # met1 space from VGH to VGV, tighter than line_space
    "gate_line_space": 0.20,
    "pad_to_nwell": 0.30,

    # row ends and tracks
    "row_inset": 0.05,
    "nv_gap": 0.60,
    "row_end_margin": 0.30,
    "link_past_node_start": 0.30,
    # the n-well stops at least hvi_space - hvi_grow + edge_to_mv - top_trim below the top edge
    "top_trim": 0.20,

    # AGND met2 under NODE's met3 hop over SEL, past the AGND met3 beside the hop and past SEL's line
    "shield_overhang": 0.10,
    "shield_past_sel": 0.35,

    # node capacitor, second MIM
    "mim_space": 0.84,
    "mim_m4_surround": 0.14,
    "mim_contact": 1.18,
    "mim_contact_inset": 0.01,
    "mim_via3_space": 0.08,
    "mim_unrelated_m4": 1.34,

    # detector
    "ring_contact_inset": 0.30,
    "base_pad_width": 0.40,
    "emitter_contact": 0.85,
    "gap_bar_overhang": 0.30,
}

# comparisons of lengths on the 5 nm grid
TOLERANCE = 1e-9

DIFF = "mvndiff"
DIFF_CONTACT = "mvndc"

PORT_USE = {"AVDD": "power", "AGND": "ground"}

# Layers that leave an emitter exposed. Any other layer counts as covering it, so a layer
# added to the writer later lowers the fill figure rather than passing unseen.
UNDER_EMITTER = {"nwell", "nbase", "pdiff", "mvndiff", "nsubdiff", "mvpsubdiff"}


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


class Pixel:
    """One drawing of the pixel from a checked design."""

    def __init__(self, design, rules=RULES):
        self.design = design
        self.rules = rules
        self.canvas = Canvas("pixel")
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
            self.shape(DIFF, left.x1, gate.y1, right.x2, gate.y2)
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
            self.shape(DIFF_CONTACT, left, bottom, left + rules["contact"], top)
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

    # floorplan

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

    def corridors(self, width):
        rules = self.rules
        margin = rules["corridor_margin"]
        open_from = 0.0
        spans = []
        for left, right in self.emitter_columns:
            spans.append((open_from, left - margin))
            open_from = right + margin
        spans.append((open_from, width))
        return spans

    def free_track(self, x_min, width, taken, span_width, blocked=()):
        """Least track centre at or after x_min that fits a corridor and clears every placed track and blocked span."""
        rules = self.rules
        half = width / 2
        space = rules["m2_space"]
        candidates = [x_min] + [x + w / 2 + space + half for x, w in taken.values()]
        candidates += [right + space + half for _, right in blocked]
        candidates += [left + half for left, _ in self.corridors(span_width)]
        for x in sorted(set(snap(c) for c in candidates if c >= x_min - TOLERANCE)):
            inside = any(left - TOLERANCE <= x - half and x + half <= right + TOLERANCE
                         for left, right in self.corridors(span_width))
            clear = all(abs(x - other) >= half + w / 2 + space - TOLERANCE for other, w in taken.values())
            free = all(x + half + space <= left + TOLERANCE or right + space <= x - half + TOLERANCE
                       for left, right in blocked)
            if inside and clear and free:
                return x
        raise LayoutError(f"{self.design.path}: no room for a met2 track at or right of x = {x_min:.3f} um")

    def guard_offset(self):
        """Distance from NODE's met3 hop to each AGND met3 beside it, centre to centre."""
        rules = self.rules
        return snap(2 * (rules["via2"] / 2 + rules["via2_m3_enclose"]) + rules["m3_space"])

    def shield_half(self):
        """Half width of the AGND shield under NODE's hop, which also holds the via down to the rail."""
        rules = self.rules
        reach = rules["via2"] / 2 + rules["via2_m3_enclose"]
        leg = rules["via2"] / 2 + rules["m2_space"] + rules["via"]
        return snap(max(self.guard_offset() + reach + rules["shield_overhang"], leg))

    def draw(self):
        rules = self.rules
        design = self.design
        path = design.path
        signal = rules["m1_signal"]
        power = rules["m1_power"]
        edge = rules["edge_to_mv"]

        # emitter columns
        columns = rules["emitter_columns"]
        emitter = rules["emitter"]
        gap = rules["emitter_gap"]
        ring_side = rules["nwell_enclose_tap"] + rules["tap_width"] + rules["diff_tap_space"]
        block_width = columns * emitter + (columns - 1) * gap + 2 * ring_side
        nwell_x = (rules["pitch"] - block_width) / 2
        if nwell_x < rules["nwell_space"] / 2:
            raise LayoutError(f"{path}: detector: {columns} emitter columns do not fit the {rules['pitch']} um pitch "
                              f"(they need {block_width + rules['nwell_space']:.2f} um)")
        first = nwell_x + ring_side
        self.emitter_columns = [(first + i * (emitter + gap), first + i * (emitter + gap) + emitter)
                                for i in range(columns)]

        # horizontal lines, bottom up; SEL runs under the follower row, so NSF's gate reaches NODE without crossing it
        fingers_b = {name: self.fingers(name, rules["row_b_finger"], rules["row_b_finger_min"])
                     for name in ("nsf", "nsel", "nk")}
        fingers_a = {name: self.fingers(name, rules["row_a_finger"]) for name in ("nv", "nh1", "nh2")}
        tap = (edge, edge + rules["substrate_tap"])
        y_sel = snap(tap[1] + rules["sel_above_tap"])
        guard = rules["guard_width"]
        y_guard = snap(y_sel + signal / 2 + rules["m1_space"] + guard / 2)
        # the lowest met1 bar of the row may sit on the diffusion's bottom edge
        row_b = snap(max(tap[1] + rules["mv_tap_space"] + rules["row_b_tap_margin"],
                         y_guard + guard / 2 + rules["m1_space"]))
        height_b = max(max(heights) for heights, _ in fingers_b.values())
        y_keep = snap(row_b + height_b + rules["gate_endcap"] + rules["keep_above_endcap"])
        y_avdd = snap(y_keep + signal / 2 + rules["line_space"] + power / 2)
        y_node = snap(y_avdd + power / 2 + rules["line_space"] + signal / 2)
        row_a = snap(y_node + rules["row_a_above_node"])
        height_a = max(max(heights) for heights, _ in fingers_a.values())
        y_vgh = snap(row_a + height_a + rules["gate_endcap"] + rules["vgh_above_endcap"])
        y_vgv = snap(y_vgh + signal + rules["gate_line_space"])
        nwell_y = snap(max(row_a + height_a + rules["hvi_grow"] + rules["hvi_space"],
                           y_vgv + rules["poly_pad"] / 2 + rules["pad_to_nwell"]))

        # matched row: NH1 and NH2 share the node diffusion, NV stands apart
        row_a_parts = self.chain(self.device_parts("nh1", "WEST", "NODE", len(fingers_a["nh1"][0])),
                                 self.device_parts("nh2", "NODE", "NORTH", len(fingers_a["nh2"][0])))
        nv_parts = self.device_parts("nv", "NODE", "AVDD", len(fingers_a["nv"][0]))
        start_a = edge + rules["row_inset"]
        trial = self.trial_strip(start_a, row_a, row_a_parts, fingers_a)

        # power tracks sit half a met2 space in from the edges, so abutting cells keep m2_space between them
        power_track = rules["m2_space"] / 2 + rules["m2_power"] / 2
        north_regions = [r for r in trial.regions if r.net == "NORTH"]
        north_x = self.contact_x(north_regions[-1])
        taken = {"AGND": (power_track, rules["m2_power"])}
        track_north = self.free_track(north_x, rules["m2_track"], taken, math.inf)
        shift = snap(track_north - north_x)
        if shift > 0:
            first_north = row_a_parts.index("nh2") - 1
            net, _ = row_a_parts[first_north]
            row_a_parts[first_north] = (net, shift)
        taken["NORTH"] = (track_north, rules["m2_track"])
        shield = self.shield_half()
        blocked = [(track_north - shield, track_north + shield)]

        strip_a = self.strip(start_a, row_a, row_a_parts, fingers_a)
        strip_nv = self.strip(strip_a.x2 + rules["nv_gap"], row_a, nv_parts, fingers_a)

        # follower row: select, keeper, follower, so that NK's gate stands between those of NSEL and NSF
        row_b_parts = self.chain(
            self.chain(self.device_parts("nsel", "OUT", "OUTBUF", len(fingers_b["nsel"][0]), end="OUT"),
                       self.device_parts("nk", "OUTBUF", "AGND", len(fingers_b["nk"][0]), end="OUTBUF")),
            self.device_parts("nsf", "OUTBUF", "AVDD", len(fingers_b["nsf"][0]), end="OUTBUF"))
        trial = self.trial_strip(0.0, row_b, row_b_parts, fingers_b)
        out_offset = self.contact_x([r for r in trial.regions if r.net == "OUT"][0])
        west_region = strip_a.regions[0]
        node_start = snap(self.contact_x(west_region) + signal / 2 + rules["line_space"])
        # NSF's gates land on the NODE line, which starts right of the WEST contact
        first_gate = min(gate.cx for gate in trial.gates if gate.device == "nsf")
        start_b = max(edge + rules["row_inset"],
                      node_start + rules["contact"] / 2 + rules["m1_enclose_mcon"] - first_gate)
        track_out = self.free_track(start_b + out_offset, rules["m2_track"], taken, math.inf, blocked)
        taken["OUT"] = (track_out, rules["m2_track"])
        strip_b = self.strip(track_out - out_offset, row_b, row_b_parts, fingers_b)

        # cell size
        end_margin = rules["row_end_margin"]
        width = max(rules["pitch"], snap(strip_nv.x2 + edge + end_margin), snap(strip_b.x2 + edge + end_margin))
        rows = math.ceil(design.emitters / columns)
        row_pitch = emitter + gap
        first_row = nwell_y + rules["nwell_enclose_tap"] + rules["tap_contacted"] + rules["diff_tap_space"]
        # an unpaired top row faces a gap of its own under the tap ring
        top_tap = first_row + rows * emitter + (rows - 1 + rows % 2) * gap + rules["diff_tap_space"]
        nwell_top = top_tap + rules["tap_contacted"] + rules["nwell_enclose_tap"]
        height = max(rules["pitch"],
                     snap(nwell_top + rules["hvi_space"] - rules["hvi_grow"] + edge - rules["top_trim"]))
        self.canvas.width = width
        self.canvas.height = height
        if nwell_x + block_width > width - rules["nwell_space"] / 2:
            raise LayoutError(f"{path}: detector: the n-well does not fit the cell")

        taken["AVDD"] = (width - power_track, rules["m2_power"])
        for net in ("AGND", "AVDD"):
            x, w = taken[net]
            left, right = blocked[0]
            if x + w / 2 + rules["m2_space"] > left + TOLERANCE and right + rules["m2_space"] > x - w / 2 + TOLERANCE:
                raise LayoutError(f"{path}: the AGND shield under the NODE hop at x = {track_north:.3f} um "
                                  f"meets the {net} track")
        track_vgv = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VGV"] = (track_vgv, rules["m2_track"])
        track_vgh = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VGH"] = (track_vgh, rules["m2_track"])
        link_from = max(node_start + rules["link_past_node_start"], self.emitter_columns[0][1])
        track_link = self.free_track(link_from, rules["m2_track"], taken, width)
        if track_link > self.emitter_columns[-1][0]:
            raise LayoutError(f"{path}: no met2 track left for the emitter node")
        taken["LINK"] = (track_link, rules["m2_track"])
        track_keep = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VKEEP"] = (track_keep, rules["m2_track"])

        # substrate tap and AGND rail
        self.shape("mvpsubdiff", edge, tap[0], width - edge, tap[1])
        contact_y = (tap[0] + tap[1]) / 2
        half = rules["contact"] / 2
        inset = rules["tap_contact_inset"]
        li_inset = inset - rules["li_enclose_contact"]
        self.shape("mvpsc", edge + inset, contact_y - half, width - edge - inset, contact_y + half)
        self.shape("locali", edge + li_inset, contact_y - half, width - edge - li_inset, contact_y + half, "AGND")
        self.shape("mcon", edge + inset, contact_y - half, width - edge - inset, contact_y + half)
        rail = self.shape("metal1", 0, tap[0], width, tap[1], "AGND")
        self.label_ends("AGND", "metal1", rail)

        # horizontal lines
        lines = {}
        for net, y, thick in (("SEL", y_sel, signal), ("VKEEP", y_keep, signal), ("AVDD", y_avdd, power),
                              ("VGH", y_vgh, signal), ("VGV", y_vgv, signal)):
            lines[net] = self.shape("metal1", 0, y - thick / 2, width, y + thick / 2, net)
        west_end = snap(self.contact_x(west_region) + signal / 2)
        lines["WEST"] = self.shape("metal1", 0, y_node - signal / 2, west_end, y_node + signal / 2, "WEST")
        lines["NODE"] = self.shape("metal1", node_start, y_node - signal / 2, width, y_node + signal / 2, "NODE")
        for net in ("SEL", "VKEEP", "AVDD", "VGH", "VGV"):
            self.label_ends(net, "metal1", lines[net])
        for net in ("WEST", "NODE"):
            self.canvas.label(net, "metal1", lines[net], PIXEL_PORTS.index(net) + 1)
        # Field lines from SEL end on this AGND line rather than on NSF's gate above it.
        guard_line = self.shape("metal1", 0, y_guard - guard / 2, width, y_guard + guard / 2, "AGND")
        self.label_ends("AGND", "metal1", guard_line)

        # matched row wiring
        self.li_to_line(west_region, y_node)
        node_points = []
        wests = [r for r in strip_a.regions if r.net == "WEST"]
        if len(wests) > 1:
            self.bus(wests, self.bus_y(wests), "WEST")
        for region in strip_a.regions + strip_nv.regions:
            if region.net == "NODE":
                node_points.append(self.li_to_line(region, y_node, contact=False))
        # NV's drains reach the AVDD track in met1, so no li crosses the NODE line where NSF's gates land
        drains = [r for r in strip_nv.regions if r.net == "AVDD"]
        y_drain = self.bus_y(drains)
        self.bus(drains, y_drain, "AVDD", reach=taken["AVDD"][0])
        self.via(taken["AVDD"][0], y_drain, "AVDD")
        norths = [r for r in strip_a.regions if r.net == "NORTH"]
        y_north = self.bus_y(norths)
        self.bus(norths, y_north, "NORTH")
        self.via(track_north, y_north, "NORTH")
        for gate in strip_a.gates:
            self.gate_to_line(gate, y_vgh, "VGH")
        for gate in strip_nv.gates:
            self.gate_to_line(gate, y_vgv, "VGV")

        # follower row wiring
        for region in strip_b.regions:
            if region.net == "AVDD":
                self.li_to_line(region, y_avdd)
            elif region.net == "AGND":
                self.li_to_line(region, contact_y, contact=False)
                self.mcon(self.contact_x(region), y_guard, "AGND")
        buffers = [r for r in strip_b.regions if r.net == "OUTBUF"]
        outs = [r for r in strip_b.regions if r.net == "OUT"]
        y_out, y_buffer = self.bus_y(outs), self.bus_y(buffers)
        buffer_xs = [self.contact_x(r) for r in buffers]
        out_xs = [self.contact_x(r) for r in outs] + [track_out]
        if (any(min(buffer_xs) < x < max(buffer_xs) for x in out_xs)
                or any(min(out_xs) < x < max(out_xs) for x in buffer_xs)):
            # one bar passes over a contact of the other, so the two bars take separate heights
            finger = min(fingers_b["nsel"][0])
            y_buffer = snap(row_b + signal / 2)
            y_out = snap(row_b + finger - signal / 2)
            if y_out - y_buffer < signal + rules["m1_space"] - TOLERANCE:
                raise LayoutError(f"{path}: device.nsel.w: {finger} um fingers leave no room for two met1 bars")
        if len(buffers) > 1:
            self.bus(buffers, y_buffer, "OUTBUF")
        self.bus(outs, y_out, "OUT", reach=track_out)
        self.via(track_out, y_out, "OUT")
        for gate in strip_b.gates:
            if gate.device == "nsf":
                node_points.append(self.gate_to_line(gate, y_node, "NODE", contact=False))
            elif gate.device == "nk":
                self.gate_to_line(gate, y_keep, "VKEEP")
            else:
                self.gate_to_line(gate, y_sel, "SEL")

        self.li_bar(node_points, y_node, "NODE")

        # vertical tracks
        vertical = {}
        for net in ("AGND", "AVDD", "VGV", "VGH", "VKEEP", "OUT"):
            x, w = taken[net]
            vertical[net] = self.shape("metal2", x - w / 2, 0, x + w / 2, height, net)
        self.via(taken["AGND"][0], contact_y, "AGND")
        self.via(taken["AVDD"][0], y_avdd, "AVDD")
        self.via(track_vgv, y_vgv, "VGV")
        self.via(track_vgh, y_vgh, "VGH")
        self.via(track_keep, y_keep, "VKEEP")
        vertical["NODE"] = self.node_south(track_north, y_node, contact_y, y_sel)
        half = rules["m2_track"] / 2
        via_reach = rules["via"] / 2 + rules["via_end_extra"]
        vertical["NORTH"] = self.shape("metal2", track_north - half, y_north - via_reach, track_north + half, height,
                                       "NORTH")
        for net in ("AGND", "AVDD", "VGV", "VGH", "VKEEP", "OUT"):
            self.label_ends(net, "metal2", vertical[net])
        for net in ("NODE", "NORTH"):
            self.canvas.label(net, "metal2", vertical[net], PIXEL_PORTS.index(net) + 1)

        # detector
        self.detector(nwell_x, nwell_y, block_width, nwell_top, first_row, rows, row_pitch, track_link, y_node)

        if design.capacitor.drawn:
            self.capacitor(first_row, y_node, taken)
        return self.canvas

    def label_ends(self, net, layer, box):
        """Port labels on both ends of a line or track that crosses the cell, each a square of its width at the edge.

        A cut anywhere along it then leaves two pieces under one port name, which LVS reports as an open port,
        where a single label would stay on one piece and leave the other floating unseen in the pixel."""
        port = PIXEL_PORTS.index(net) + 1
        use = PORT_USE.get(net, "signal")
        width, height = self.canvas.width, self.canvas.height
        if layer == "metal1":
            side = box.y2 - box.y1
            ends = [Box(0.0, box.y1, snap(side), box.y2), Box(snap(width - side), box.y1, width, box.y2)]
        else:
            side = box.x2 - box.x1
            ends = [Box(box.x1, 0.0, box.x2, snap(side)), Box(box.x1, snap(height - side), box.x2, height)]
        for end in ends:
            self.canvas.label(net, layer, end, port, use)

    def node_south(self, x, y_node, y_rail, y_sel):
        """NODE's met2 from the south edge up to its line, crossing SEL in met3 over an AGND met2 shield.

        Returns the piece at the south edge, which carries the port label."""
        rules = self.rules
        via2 = rules["via2"] / 2
        m3_reach = via2 + rules["via2_m3_enclose"]
        space = rules["m2_space"]

        # south piece, then the shield above it, tied to the rail beside it
        y_low = snap(rules["m3_space"] / 2 + m3_reach)
        south = self.shape("metal2", x - via2, 0, x + via2, y_low + via2 + rules["via2_m2_extra"], "NODE")
        self.via2(x, y_low)
        shield = self.shield_half()
        shield_low = south.y2 + space
        shield_high = snap(y_sel + rules["m1_signal"] / 2 + rules["shield_past_sel"])
        self.shape("metal2", x - shield, shield_low, x + shield, shield_high, "AGND")
        leg = snap(x + via2 + space + rules["via"] / 2)
        self.via(leg, y_rail, "AGND")
        self.shape("metal2", leg - rules["via"] / 2, y_rail, x + shield, shield_low, "AGND")

        # back to met2 above the shield, and up to the NODE line
        y_high = snap(shield_high + space + rules["via2_m2_extra"] + via2)
        self.shape("metal2", x - via2, shield_high + space, x + via2, y_high + via2 + rules["via2_m2_extra"], "NODE")
        self.via2(x, y_high)
        self.shape("metal3", x - m3_reach, y_low - m3_reach, x + m3_reach, y_high + m3_reach, "NODE")

        # AGND met3 on both sides of the hop, so that its edges see no SEL past the shield
        y_tie = snap((shield_low + shield_high) / 2)
        for side in (-1, 1):
            guard = snap(x + side * self.guard_offset())
            self.shape("metal3", guard - m3_reach, y_low - m3_reach, guard + m3_reach, y_high + m3_reach, "AGND")
            self.via2(guard, y_tie)
        half = rules["m2_track"] / 2
        self.shape("metal2", x - half, y_high, x + half, y_node + rules["via"] / 2 + rules["via_end_extra"], "NODE")
        self.via(x, y_node, "NODE")
        return south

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

    def capacitor_room(self, first_row, agnd_x):
        """Where the plate may lie: (least x1, greatest x2, least y1, greatest y2, node contact x)."""
        rules = self.rules
        width = self.canvas.width
        edge = rules["mim_space"] / 2
        x1 = max(edge, agnd_x + rules["via3"] / 2 + rules["mim_via3_space"])
        contact_x = snap(width - rules["m5_space"] / 2 - rules["m5_width"] / 2)
        x2 = contact_x - rules["via4"] / 2 - rules["mim_unrelated_m4"]
        y1 = max(edge, rules["m4_space"] / 2 + rules["mim_m4_surround"])
        y2 = first_row - rules["mim_m4_surround"]
        return snap(x1), snap(x2), snap(y1), snap(y2), contact_x

    def capacitor(self, first_row, y_node, taken):
        """CN: the second MIM below the emitters, met4 plate on AGND and met5 down to the NODE line."""
        rules = self.rules
        path = self.design.path
        w, l = self.design.capacitor.w, self.design.capacitor.l
        agnd_x = taken["AGND"][0]
        x_low, x_high, y_low, y_high, contact_x = self.capacitor_room(first_row, agnd_x)
        if w > x_high - x_low + TOLERANCE:
            raise LayoutError(f"{path}: capacitor.w: a {w} um plate does not fit, {x_high - x_low:.3f} um does")
        if l > y_high - y_low + TOLERANCE:
            raise LayoutError(f"{path}: capacitor.l: a {l} um plate does not fit, {y_high - y_low:.3f} um does")

        # The plate sits next to the node contact and is centred on the NODE line where it can be, so the
        # met5 on NODE stays short; a met4 strap takes AGND across to its track.
        middle = min(max(y_node, y_low + l / 2), y_high - l / 2)
        y1 = snap(middle - l / 2)
        x2 = x_high
        x1, y2 = snap(x2 - w), snap(y1 + l)
        middle = snap((y1 + y2) / 2)
        self.shape("mimcap2", x1, y1, x2, y2)
        surround = rules["mim_m4_surround"]
        self.shape("metal4", x1 - surround, y1 - surround, x2 + surround, y2 + surround, "AGND")
        reach = rules["via3"] / 2 + rules["via3_m4_enclose"]
        self.shape("metal4", agnd_x - reach, middle - reach, x1, middle + reach, "AGND")
        self.stack(agnd_x, middle, "AGND", 2, 4)

        # top plate contact at the plate's east end, met5 over to the node contact
        inset = rules["mim_contact_inset"]
        contact = rules["mim_contact"]
        self.shape("mim2cc", x2 - inset - contact, middle - contact / 2, x2 - inset, middle + contact / 2)
        pad = rules["via2"] / 2 + rules["m2_space"]
        for net, (x, w) in taken.items():
            if net != "LINK" and abs(x - contact_x) < pad + w / 2 - TOLERANCE:
                raise LayoutError(f"{path}: capacitor: the node contact at x = {contact_x:.3f} um "
                                  f"meets the {net} track")
        reach = rules["m5_width"] / 2
        m5 = self.shape("metal5", x2 - inset - contact - rules["m5_enclose_via4"], min(middle, y_node) - reach,
                        contact_x + reach, max(middle, y_node) + reach, "NODE")
        if m5.y1 < rules["m5_space"] / 2 - TOLERANCE or m5.y2 > first_row + TOLERANCE:
            raise LayoutError(f"{path}: capacitor: the met5 from the plate to the NODE line leaves the band under "
                              f"the emitters")
        self.stack(contact_x, y_node, "NODE", 1, 5)

    def detector(self, nwell_x, nwell_y, block_width, nwell_top, first_row, rows, row_pitch, track_link, y_node):
        rules = self.rules
        emitter = rules["emitter"]
        enclose = rules["nwell_enclose_tap"]
        tap_width = rules["tap_width"]
        left, right = nwell_x, nwell_x + block_width
        self.shape("nwell", left, nwell_y, right, nwell_top)

        # base tap ring, contacted along the top and bottom so that every emitter has a tap within 15 um
        ring = (left + enclose, nwell_y + enclose, right - enclose, nwell_top - enclose)
        self.shape("nsubdiff", ring[0], ring[1], ring[0] + tap_width, ring[3])
        self.shape("nsubdiff", ring[2] - tap_width, ring[1], ring[2], ring[3])
        bottom = self.shape("nsubdiff", ring[0], ring[1], ring[2], ring[1] + rules["tap_contacted"])
        top = self.shape("nsubdiff", ring[0], ring[3] - rules["tap_contacted"], ring[2], ring[3])
        half = rules["contact"] / 2
        inset = rules["ring_contact_inset"]
        li_inset = inset - rules["li_enclose_contact"]
        for side in (bottom, top):
            self.shape("nsc", ring[0] + inset, side.cy - half, ring[2] - inset, side.cy + half)
            self.shape("locali", ring[0] + li_inset, side.cy - half, ring[2] - li_inset, side.cy + half, "BASE")
        contact_y = top.cy
        base_x = (left + right) / 2
        self.shape("mcon", base_x - half, contact_y - half, base_x + half, contact_y + half)
        pad_x = rules["base_pad_width"] / 2
        pad_y = half + rules["m1_enclose_mcon"]
        pad = self.shape("metal1", base_x - pad_x, contact_y - pad_y, base_x + pad_x, contact_y + pad_y, "BASE")
        self.canvas.label("BASE", "metal1", pad, PIXEL_PORTS.index("BASE") + 1)

        # emitters, each under its own marker, contacted on the edge that faces the middle gap
        count = self.design.emitters
        strip_half = rules["emitter_contact"] / 2
        placed = 0
        strips = []
        for row in range(rows):
            y1 = first_row + row * row_pitch
            y2 = y1 + emitter
            for x1, x2 in self.emitter_columns:
                if placed == count:
                    break
                placed += 1
                self.shape("nbase", x1, y1, x2, y2)
                self.shape("pdiff", x1, y1, x2, y2)
                cx = (x1 + x2) / 2
                faces_up = row % 2 == 0
                if faces_up:
                    c1, c2 = y2 - rules["diff_past_contact"] - rules["contact"], y2 - rules["diff_past_contact"]
                else:
                    c1, c2 = y1 + rules["diff_past_contact"], y1 + rules["diff_past_contact"] + rules["contact"]
                self.shape("pdc", cx - strip_half, c1, cx + strip_half, c2)
                strips.append((cx, c1, c2, row))

        # emitter contacts join on li in each gap between row pairs, then reach the node track
        li_half = strip_half + rules["li_enclose_contact"]
        gaps = {}
        for cx, c1, c2, row in strips:
            pair = row // 2
            gap_low = first_row + (2 * pair) * row_pitch + emitter
            gap_y = gap_low + rules["emitter_gap"] / 2
            gaps.setdefault(pair, (gap_y, []))[1].append(cx)
            low, high = (c1, gap_y + half) if row % 2 == 0 else (gap_y - half, c2)
            self.shape("locali", cx - li_half, low, cx + li_half, high, "NODE")
        overhang = rules["gap_bar_overhang"]
        link_y = []
        for pair, (gap_y, xs) in sorted(gaps.items()):
            reach = sorted(xs + [track_link])
            self.shape("locali", reach[0] - overhang, gap_y - half, reach[-1] + overhang, gap_y + half, "NODE")
            self.mcon(track_link, gap_y, "NODE")
            self.via(track_link, gap_y, "NODE")
            link_y.append(gap_y)
        track_half = rules["m2_track"] / 2
        via_reach = rules["via"] / 2 + rules["via_end_extra"]
        self.shape("metal2", track_link - track_half, y_node - via_reach,
                   track_link + track_half, max(link_y) + via_reach, "NODE")
        self.via(track_link, y_node, "NODE")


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


def pixel_canvas(design):
    return Pixel(design).draw()


def pixel_tcl(design, build="build"):
    return pixel_canvas(design).tcl(build=build, kit=design.kit)
