"""Magic layout of the column sense amplifier.

The devices sit in six rows stacked bottom up: the latch nfets with the resets, the latch pfets, the tail,
the input pair in two rows and the sampling switches, with the two holds side by side on top. Each row
reaches met1 tracks beside it, its diffusion on one side and its gates on the other, and met2 verticals
join a net's tracks. Every differential net is drawn mirror-symmetric about the cell's centre line, and the
input pair is common-centroid across its two rows (ABBA over BAAB, with a dummy at each end).
"""

from dataclasses import dataclass, field

from ..senseamp import SENSEAMP_PORTS
from .canvas import Box, LayoutError, snap
from .devices import TOLERANCE, Drawing
from .pixel.rules import RULE_TABLE as PIXEL_RULE_TABLE
from .pixel.rules import kit, ours

# the kit's lengths that the pixel's writer already names
SHARED = ("contact", "contact_to_gate", "diff_past_contact", "gate_endcap", "mv_diff_space", "li_enclose_contact",
          "poly_pad", "m1_signal", "mcon_space", "via", "via_end_extra", "via2", "via2_m2_extra", "via2_m3_enclose",
          "via3", "via3_m3_extra", "via3_m4_enclose", "via4", "m5_enclose_via4", "m3_area", "m5_width", "m5_space",
          "mim_m4_surround", "mim_contact", "edge_to_mv", "nwell_space", "tap_contact_inset", "substrate_tap")

RULE_TABLE = {name: PIXEL_RULE_TABLE[name] for name in SHARED} | {
    "pitch": ours(20.0, "the array's column pitch"),
    "columns": ours(2, "columns whose pitch the amplifier's width takes; two amplifiers are stacked in the slot"),
    "m1_space": kit(0.14, "m1.2"),
    "m2_space": kit(0.14, "m2.2"),
    "m3_space": kit(0.30, "m3.2"),
    "m4_space": kit(0.30, "m4.2"),
    "mim_unrelated_m4": kit(1.34, "cap2m.11 as Magic's deck checks it, to unrelated met4"),
    "mim_via3_space": kit(0.08, "cap2m.8 - via3.4 as Magic's deck checks it"),

    # tracks and rows
    "track_pad": ours(0.30, "met1 space above and below a track, which gives a 0.60 track pitch, above m1.2's 0.14"),
    "gate_side_pad": ours(0.45, "row diffusion to the first gate track's edge, so the poly contact keeps licon.14's "
                                "0.19 from the diffusion and its li pad li.3's 0.17 from the diffusion contacts' li"),
    "diff_side_pad": ours(0.30, "row diffusion to the first diffusion track's edge"),
    "rail_pad": ours(0.35, "tap rail to the next track's met1, above m1.2's 0.14"),
    "well_gap": ours(2.00, "room about an n-well edge, 1 um to the nearest track on either side, so every diffusion "
                           "is well clear of the edge"),
    "ntap_inset": ours(1.20, "N tap rails in from the cell edges, 0.565 um inside the n-well"),
    "m2_vertical": ours(0.30, "met2 vertical width, above m2.1's 0.14"),
    "m2_power": ours(0.40, "met2 AVDD and AGND vertical width"),
    "vertical_pitch": ours(0.80, "met2 vertical pitch near the centre line"),

    # devices
    "pair_fingers": ours(8, "fingers of each input device: two 2-finger units in each of the pair's two rows"),
    "tail_finger": ours(2.0, "finger of the reference, the mirror and the clocked switch, the reference's own"),

    # holds
    "hold_gap": ours(4.0, "centre line to each hold's plate, so the HOLD1 and HOLD2 met5 keep m5.2's 1.6 apart"),
    "hold_stack": ours(1.8, "centre line to each hold's stack down to met2"),
    "hold_band_pad": ours(1.0, "holds' met4 above the sampling row's tracks"),
    "top_pad": ours(0.50, "cell top above the holds' met4"),
}

RULES = {name: rule.value for name, rule in RULE_TABLE.items()}

P_TYPES = ("mvpdiff", "mvpdc")
N_TYPES = ("mvndiff", "mvndc")
PORT_USE = {"AVDD": "power", "AGND": "ground"}
PAIRS = {"XP": "XN", "XN": "XP", "OUTP": "OUTN", "OUTN": "OUTP", "HOLD1": "HOLD2", "HOLD2": "HOLD1"}


def net(name):
    return (name, 0.0)


def mirror(parts, names):
    """The parts reversed, with nets and devices renamed by names."""
    flipped = []
    for part in reversed(parts):
        if part is None:
            flipped.append(None)
        elif isinstance(part, tuple):
            flipped.append((names.get(part[0], part[0]), part[1]))
        else:
            flipped.append(names.get(part, part))
    return flipped


@dataclass
class Row:
    name: str
    kind: str
    parts: list
    fingers: dict
    gates: dict
    gate_side: str
    strip: object = None
    y: float = None

    @property
    def height(self):
        return max(max(widths) for widths, _ in self.fingers.values())


@dataclass
class Plan:
    rows: dict = field(default_factory=dict)
    # (row, "gate" or "diff", net) -> y of the track it reaches
    tracks: dict = field(default_factory=dict)
    # (net, y1, y2) of each tap rail, and the n-well's bottom and top
    rails: list = field(default_factory=list)
    nwell: list = field(default_factory=list)
    hold_y: float = None
    verticals: dict = field(default_factory=dict)


class Senseamp(Drawing):
    """One drawing of the sense amplifier from a checked design."""

    def __init__(self, design, rules=RULES, holds=None):
        super().__init__(design, rules, "senseamp")
        # plate (w, l) of each hold; the design's for both unless given
        self.holds = holds or {"HOLD1": (design.hold_w, design.hold_l), "HOLD2": (design.hold_w, design.hold_l)}

    @property
    def width(self):
        return self.rules["pitch"] * self.rules["columns"]

    # devices

    def folded(self, name, count):
        device = self.design.tail if name == "ptail" else self.design.device(name)
        width = snap(device.w / count)
        if abs(width * count - device.w) > TOLERANCE or width < 0.42 - TOLERANCE:
            raise LayoutError(f"{self.design.path}: device.{name}.w: {device.w:g} um does not fold into {count} "
                              f"fingers on the grid")
        return [width] * count, device.l

    def rows(self):
        rules = self.rules
        design = self.design
        pair = rules["pair_fingers"]
        if pair % 8:
            raise LayoutError(f"pair_fingers: {pair} is not a multiple of 8")
        reset = self.folded("nreset", 1)
        latch_n = self.folded("nl1", design.device("nl1").fingers), self.folded("nl2", design.device("nl2").fingers)
        latch_p = self.folded("pl1", design.device("pl1").fingers), self.folded("pl2", design.device("pl2").fingers)

        # latch nfets and resets, mirrored about NR5
        left = [net("XP"), "nr3", net("AGND"), "nr1", net("OUTP")]
        for index in range(len(latch_n[0][0])):
            left += ["nl1", net("AGND" if index % 2 == 0 else "OUTP")]
        sides = {"XP": "XN", "OUTP": "OUTN", "nr3": "nr4", "nr1": "nr2", "nl1": "nl2"}
        middle = [None, net("AGND"), "nr5", net("TAIL"), "nr5", net("AGND"), None]
        nr5 = self.folded("nreset", 2)
        latch = Row("latch_n", "n", left + middle + mirror(left, sides),
                    {"nr1": reset, "nr2": reset, "nr3": reset, "nr4": reset, "nr5": nr5,
                     "nl1": latch_n[0], "nl2": latch_n[1]},
                    {"nr1": "RESET", "nr2": "RESET", "nr3": "RESET", "nr4": "RESET", "nr5": "RESET",
                     "nl1": "OUTN", "nl2": "OUTP"}, "up")

        left = [net("XP")]
        for index in range(len(latch_p[0][0])):
            left += ["pl1", net("OUTP" if index % 2 == 0 else "XP")]
        loads = Row("latch_p", "p", left + [None] + mirror(left, sides | {"pl1": "pl2"}),
                    {"pl1": latch_p[0], "pl2": latch_p[1]}, {"pl1": "OUTN", "pl2": "OUTP"}, "down")

        finger = rules["tail_finger"]
        reference = self.folded("pref", round(design.device("pref").w / finger))
        mirrored = self.folded("ptail", round(design.tail.w / finger))
        clocked = self.folded("pclk", round(design.device("pclk").w / finger))
        parts = self.device_parts("pref", "AVDD", "IREF", len(reference[0])) + [None]
        parts += self.chain(self.device_parts("ptail", "TAILM", "TAIL", len(mirrored[0])),
                            self.device_parts("pclk", "TAILM", "AVDD", len(clocked[0])))
        tail = Row("tail", "p", parts, {"pref": reference, "ptail": mirrored, "pclk": clocked},
                   {"pref": "IREF", "ptail": "IREF", "pclk": "RESET"}, "up")

        # the pair: 2-finger units ABBA in the lower row and BAAB in the upper, a dummy at each end
        units = pair // 8
        pin1, pin2 = self.folded("pin1", pair), self.folded("pin2", pair)
        dummy = ([pin2[0][0]] * 2, pin2[1])
        pairs = []
        for name, first, second, side in (("pair_low", "pin1", "pin2", "up"), ("pair_high", "pin2", "pin1", "down")):
            order = [first] * units + [second] * (2 * units) + [first] * units
            parts = [net("TAIL"), "dummy", net("TAIL")]
            for device in order:
                drain = "XP" if device == "pin1" else "XN"
                parts += [device, net(drain), device, net("TAIL")]
            parts += ["dummy", net("TAIL")]
            fingers = {"pin1": (pin1[0][:pair // 2], pin1[1]), "pin2": (pin2[0][:pair // 2], pin2[1]),
                       "dummy": dummy}
            pairs.append(Row(name, "p", parts, fingers, {"pin1": "HOLD1", "pin2": "HOLD2", "dummy": "TAIL"}, side))

        switch = self.folded("ns1", 1), self.folded("ns2", 1)
        sampling = Row("sampling", "n", [net("HOLD1"), "ns1", net("COL"), "ns2", net("HOLD2")],
                       {"ns1": switch[0], "ns2": switch[1]}, {"ns1": "S1", "ns2": "S2"}, "down")
        return [latch, loads, tail, *pairs, sampling]

    # floorplan

    def floorplan(self):
        """Rails, tracks and rows bottom up, each a least space past the one below.

        Tracks are listed bottom up; a row's diffusion reaches the tracks on its diffusion side and its gates
        the tracks on the other. A tuple shares one height among nets whose tracks don't meet."""
        rules = self.rules
        rows = {row.name: row for row in self.rows()}
        stack = [
            ("rail", "AGND"),
            ("tracks", "latch_n", ["XP", "OUTP", "TAIL", "OUTN", "XN", "AGND"]),
            ("row", "latch_n"),
            ("tracks", "latch_n", ["OUTN", "RESET", "OUTP"]),
            ("well", "bottom"),
            ("tracks", "latch_p", ["OUTN", "OUTP"]),
            ("row", "latch_p"),
            ("tracks", "latch_p", ["OUTP", "XP", "XN", "OUTN"]),
            ("tracks", "tail", ["TAIL", "TAILM", "IREF", "AVDD"]),
            ("row", "tail"),
            ("tracks", "tail", ["IREF", "RESET"]),
            ("rail", "AVDD"),
            ("tracks", "pair_low", ["XP", "TAIL", "XN"]),
            ("row", "pair_low"),
            ("tracks", "pair_low", ["HOLD1", "TAIL", "HOLD2"]),
            ("tracks", "pair_high", ["HOLD1", "TAIL", "HOLD2"]),
            ("row", "pair_high"),
            ("tracks", "pair_high", ["XP", "TAIL", "XN"]),
            ("rail", "AVDD"),
            ("well", "top"),
            ("rail", "AGND"),
            ("tracks", "sampling", ["S1", "S2"]),
            ("row", "sampling"),
            ("tracks", "sampling", [("HOLD1", "COL", "HOLD2")]),
        ]
        plan = Plan(rows=rows)
        track = rules["m1_signal"]
        rail = rules["substrate_tap"]
        top, pad_above = rules["edge_to_mv"], 0.0
        seen = set()
        for kind, *what in stack:
            if kind == "rail":
                y1 = snap(top + max(pad_above, rules["rail_pad"])) if plan.rails else top
                plan.rails.append((what[0], y1, snap(y1 + rail)))
                top, pad_above = snap(y1 + rail), rules["rail_pad"]
            elif kind == "well":
                plan.nwell.append(snap(top + rules["well_gap"] / 2))
                top, pad_above = snap(top + rules["well_gap"]), 0.0
            elif kind == "tracks":
                row = rows[what[0]]
                if row.name in seen:
                    side = "gate" if row.gate_side == "up" else "diff"
                else:
                    side = "diff" if row.gate_side == "up" else "gate"
                row_pad = rules["gate_side_pad"] if side == "gate" else rules["diff_side_pad"]
                first = True
                for slot in what[1]:
                    pad = rules["track_pad"]
                    if first and row.name in seen:
                        pad = max(pad, row_pad)
                    y1 = snap(top + max(pad_above, pad))
                    centre = snap(y1 + track / 2)
                    for name in (slot if isinstance(slot, tuple) else (slot,)):
                        plan.tracks[(row.name, side, name)] = centre
                    top, pad_above, first = snap(y1 + track), rules["track_pad"], False
                if row.name not in seen:
                    pad_above = max(pad_above, row_pad)
            elif kind == "row":
                row = rows[what[0]]
                row.y = snap(top + pad_above)
                top = snap(row.y + row.height)
                pad_above = rules["gate_side_pad"] if row.gate_side == "up" else rules["diff_side_pad"]
                seen.add(row.name)

        surround = rules["mim_m4_surround"]
        plan.hold_y = snap(top + rules["hold_band_pad"] + surround)
        longest = max(l for _, l in self.holds.values())
        self.canvas.width = self.width
        self.canvas.height = snap(plan.hold_y + longest + surround + rules["top_pad"])
        self.place_verticals(plan)
        return plan

    def place_verticals(self, plan):
        """met2 x of every net that joins tracks, mirrored about the centre line for each differential pair."""
        rules = self.rules
        width = self.width
        centre = width / 2
        step = rules["vertical_pitch"]
        power = rules["m2_space"] / 2 + rules["m2_power"] / 2
        plan.verticals = {
            "AGND": [snap(power), snap(width - power)],
            "AVDD": [snap(power + rules["m2_power"] + rules["m2_space"] * 2),
                     snap(width - power - rules["m2_power"] - rules["m2_space"] * 2)],
            "RESET": [snap(power + 2 * step + 0.6)],
            "IREF": [snap(power + 3 * step + 0.6)],
            "TAIL": [snap(centre)],
            "COL": [snap(centre)],
        }
        for offset, (left, right) in zip((rules["hold_stack"], rules["hold_stack"] + step,
                                          rules["hold_stack"] + 2 * step),
                                         (("HOLD1", "HOLD2"), ("XP", "XN"), ("OUTP", "OUTN"))):
            plan.verticals[left] = [snap(centre - offset)]
            plan.verticals[right] = [snap(centre + offset)]

    # drawing

    def draw(self):
        plan = self.floorplan()
        rules = self.rules
        width = self.width

        # strips, centred
        for row in plan.rows.values():
            self.diff, self.diff_contact = P_TYPES if row.kind == "p" else N_TYPES
            trial = self.trial_strip(0.0, row.y, row.parts, row.fingers)
            start = snap((width - (trial.x2 - trial.x1)) / 2)
            row.strip = self.strip(start, row.y, row.parts, row.fingers)
            if row.strip.x1 < rules["ntap_inset"] or row.strip.x2 > width - rules["ntap_inset"]:
                raise LayoutError(f"{self.design.path}: the {row.name} row ({row.strip.x2 - row.strip.x1:.2f} um) "
                                  f"does not fit {width:g} um")

        self.wells_and_rails(plan)
        reach = self.wire_rows(plan)
        self.tracks_and_verticals(plan, reach)
        self.hold_capacitors(plan)
        return self.canvas

    def wells_and_rails(self, plan):
        rules = self.rules
        width = self.width
        edge = rules["nwell_space"] / 2
        self.shape("nwell", edge, plan.nwell[0], width - edge, plan.nwell[1])
        half = rules["contact"] / 2
        inset = rules["tap_contact_inset"]
        for name, y1, y2 in plan.rails:
            tap, contact = ("mvpsubdiff", "mvpsc") if name == "AGND" else ("mvnsubdiff", "mvnsc")
            x1 = rules["edge_to_mv"] if name == "AGND" else rules["ntap_inset"]
            x2 = width - x1
            middle = snap((y1 + y2) / 2)
            self.shape(tap, x1, y1, x2, y2)
            self.shape(contact, x1 + inset, middle - half, x2 - inset, middle + half)
            li_inset = inset - rules["li_enclose_contact"]
            self.shape("locali", x1 + li_inset, middle - half, x2 - li_inset, middle + half, name)
            self.shape("mcon", x1 + inset, middle - half, x2 - inset, middle + half)
            self.shape("metal1", 0, y1, width, y2, name)
            for x in plan.verticals[name]:
                self.via(x, middle, name)

    def wire_rows(self, plan):
        """Diffusion and gates to their tracks; returns the x of every contact on each track."""
        reach = {}
        for row in plan.rows.values():
            for region in row.strip.regions:
                y = plan.tracks[(row.name, "diff", region.net)]
                x = self.li_to_line(region, y)
                reach.setdefault((y, region.net), []).append(x)
            for gate in row.strip.gates:
                name = row.gates[gate.device]
                y = plan.tracks[(row.name, "gate", name)]
                x = self.gate_to_line(gate, y, name)
                reach.setdefault((y, name), []).append(x)
        return reach

    def tracks_and_verticals(self, plan, reach):
        rules = self.rules
        width, height = self.width, self.canvas.height
        half = rules["m1_signal"] / 2
        rail_ys = {snap((y1 + y2) / 2) for _, y1, y2 in plan.rails}
        spans = {}
        for (y, name), xs in reach.items():
            spans.setdefault(name, []).append(y)
            if y in rail_ys:
                continue
            if name in ("S1", "S2"):
                line = self.shape("metal1", 0, y - half, width, y + half, name)
                self.label_ends(name, "metal1", line)
                continue
            ends = xs + plan.verticals.get(name, [])
            self.shape("metal1", min(ends) - half, y - half, max(ends) + half, y + half, name)

        # pins leave at the bottom edge, COL at the top
        bottom_pins = ("RESET", "IREF", "OUTP", "OUTN")
        for name, xs in plan.verticals.items():
            if name in ("AGND", "AVDD"):
                for x in xs:
                    thick = rules["m2_power"] / 2
                    line = self.shape("metal2", x - thick, 0, x + thick, height, name)
                    self.label_ends(name, "metal2", line)
                    for y in spans.get(name, []):
                        if y not in rail_ys:
                            self.via(x, y, name)
                continue
            ys = sorted(spans.get(name, []))
            if name in ("HOLD1", "HOLD2"):
                ys.append(plan.hold_y + self.holds[name][1] / 2)
            if name == "TAIL":
                ys = [y for y in ys if y < plan.tracks[("sampling", "diff", "COL")]]
            if name == "COL":
                ys = [plan.tracks[("sampling", "diff", "COL")]]
            # both nets of a pair run over the same height, so neither carries a longer stub
            if name in PAIRS:
                ys += spans.get(PAIRS[name], [])
            low, high = min(ys) - rules["via"] / 2 - rules["via_end_extra"], max(ys) + rules["via"] / 2 + \
                rules["via_end_extra"]
            if name in bottom_pins:
                low = 0.0
            if name == "COL":
                high = height
            thick = rules["m2_vertical"] / 2
            for x in xs:
                line = self.shape("metal2", x - thick, low, x + thick, high, name)
                for y in spans.get(name, []):
                    if name != "TAIL" or y < plan.tracks[("sampling", "diff", "COL")]:
                        self.via(x, y, name)
                if name in bottom_pins:
                    self.pin(name, Box(line.x1, 0.0, line.x2, snap(line.x2 - line.x1)))
                elif name == "COL":
                    self.pin(name, Box(line.x1, snap(height - (line.x2 - line.x1)), line.x2, height))

    def hold_capacitors(self, plan):
        """Both holds on the second MIM, mirrored, each plate's met4 on AGND and its top plate in met5 to a stack."""
        rules = self.rules
        centre = self.width / 2
        surround = rules["mim_m4_surround"]
        reach = rules["via3"] / 2 + rules["via3_m4_enclose"]
        contact = rules["mim_contact"] / 2
        strap = rules["m5_width"] / 2
        for name, side in (("HOLD1", -1), ("HOLD2", 1)):
            w, l = self.holds[name]
            inner = centre + side * rules["hold_gap"]
            x1, x2 = sorted((inner, inner + side * w))
            y1 = plan.hold_y
            y2 = snap(y1 + l)
            middle = snap(plan.hold_y + l / 2)
            agnd = plan.verticals["AGND"][0 if side < 0 else 1]
            self.shape("mimcap2", x1, y1, x2, y2)
            plate_x1 = agnd - reach if side < 0 else x1 - surround
            plate_x2 = x2 + surround if side < 0 else agnd + reach
            self.shape("metal4", plate_x1, y1 - surround, plate_x2, y2 + surround, "AGND")
            self.stack(agnd, middle, "AGND", 2, 4)

            stack_x = snap(centre + side * rules["hold_stack"])
            room = abs(stack_x - inner) - rules["via4"] / 2 - surround
            if room < rules["mim_unrelated_m4"] - TOLERANCE:
                raise LayoutError(f"{name}: the stack's met4 is {room:.2f} um from the plate")
            plate_x = snap((x1 + x2) / 2)
            self.shape("mim2cc", plate_x - contact, middle - contact, plate_x + contact, middle + contact)
            self.shape("metal5", min(plate_x, stack_x) - strap, middle - strap, max(plate_x, stack_x) + strap,
                       middle + strap, name)
            self.stack(stack_x, middle, name, 2, 5)

    # labels

    def pin(self, name, box, layer="metal2"):
        self.canvas.label(name, layer, box, SENSEAMP_PORTS.index(name) + 1, PORT_USE.get(name, "signal"))

    def label_ends(self, name, layer, box):
        """A port label on both ends of a line that crosses the cell, so a cut along it shows as an open port."""
        for end in self.canvas.edge_squares(layer, box):
            self.pin(name, end, layer)


def senseamp_canvas(design, **options):
    return Senseamp(design, **options).draw()


def senseamp_tcl(design, build="build"):
    return senseamp_canvas(design).tcl(build=build, kit=design.kit)
