"""The tracks: met1 lines across the cell and met2 tracks over its height, each labelled at both ends.

Horizontal nets run in met1 and vertical nets in met2, and every met2 track passes through a gap between
emitter columns, so nothing covers an emitter but its own contact strip. NODE crosses SEL only in met3,
over AGND met2 with AGND met3 on both sides.
"""

from ...design import PIXEL_PORTS
from ..canvas import LayoutError, snap
from ..devices import TOLERANCE

PORT_USE = {"AVDD": "power", "AGND": "ground"}


class Tracks:
    """The P tap with its AGND rail, the met1 lines, the met2 tracks and where each track goes."""

    # where the met2 tracks go

    def power_track(self):
        """Centre of the AGND track from the west edge, and of the AVDD track from the east edge.

        The power tracks sit half a met2 space in from the edges, so abutting cells keep m2_space between them."""
        rules = self.rules
        return rules["m2_space"] / 2 + rules["m2_power"] / 2

    def start_tracks(self, plan):
        plan.taken = {"AGND": (self.power_track(), self.rules["m2_power"])}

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


    def place_tracks(self, plan):
        """AVDD at the east edge, then VGV, VGH, the emitter node's link and VKEEP, each on the least free track."""
        rules = self.rules
        path = self.design.path
        width = self.canvas.width
        taken, blocked, track_north = plan.taken, plan.blocked, plan.track_north
        taken["AVDD"] = (width - self.power_track(), rules["m2_power"])
        for net in ("AGND", "AVDD"):
            x, w = taken[net]
            left, right = blocked[0]
            if x + w / 2 + rules["m2_space"] > left + TOLERANCE and right + rules["m2_space"] > x - w / 2 + TOLERANCE:
                raise LayoutError(f"{path}: the AGND shield under the NODE hop at x = {track_north:.3f} um "
                                  f"meets the {net} track")
        plan.out_shields = self.out_shields(plan)
        for side, (x1, x2) in zip(("first", "second"), plan.out_shields):
            taken[f"OUT's {side} AGND shield"] = (snap((x1 + x2) / 2), snap(x2 - x1))
        track_vgv = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VGV"] = (track_vgv, rules["m2_track"])
        track_vgh = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VGH"] = (track_vgh, rules["m2_track"])
        link_from = max(plan.node_start + rules["link_past_node_start"], self.emitter_columns[0][1])
        track_link = self.free_track(link_from, rules["m2_track"], taken, width)
        if track_link > self.emitter_columns[-1][0]:
            raise LayoutError(f"{path}: no met2 track left for the emitter node")
        taken["LINK"] = (track_link, rules["m2_track"])
        track_keep = self.free_track(0.0, rules["m2_track"], taken, width, blocked)
        taken["VKEEP"] = (track_keep, rules["m2_track"])

    def out_shields(self, plan):
        """(x1, x2) of an AGND met2 strip on each side of the OUT track that faces an emitter column.

        A selected row swings OUT by a volt, and the emitters, which are NODE, pick up that swing from OUT's
        met2 beside them (0.171 fF at the committed sizes, with OUT in the corridor west of the first column).
        The strip runs from out_shield_space past OUT to the corridor's edge, or to a met2 space short of
        the next track where one stands between OUT and the column (at a wider pitch). The AGND track
        already stands on the side that faces the cell's edge."""
        rules = self.rules
        path = self.design.path
        width = self.canvas.width
        x, half = plan.track_out, rules["m2_track"] / 2
        space = rules["out_shield_space"]
        (left, right), = [(left, right) for left, right in self.corridors(width)
                          if left - TOLERANCE <= x - half and x + half <= right + TOLERANCE]
        others = [(other - w / 2, other + w / 2) for net, (other, w) in plan.taken.items() if net != "OUT"]
        shields = []
        if left > TOLERANCE:
            edges = [x2 + rules["m2_space"] for x1, x2 in others if left - TOLERANCE < x2 < x - half]
            shields.append((snap(max([left] + edges)), snap(x - half - space)))
        if right < width - TOLERANCE:
            edges = [x1 - rules["m2_space"] for x1, x2 in others if x + half < x1 < right + TOLERANCE]
            shields.append((snap(x + half + space), snap(min([right] + edges))))
        for x1, x2 in shields:
            if x2 - x1 < rules["m2_width"] - TOLERANCE:
                raise LayoutError(f"{path}: the AGND shield beside the OUT track at x = {x:.3f} um does not fit "
                                  f"the {rules['pitch']} um pitch ({max(x2 - x1, 0.0):.3f} um of corridor, "
                                  f"{rules['m2_width']} um needed)")
            for net, (other, w) in plan.taken.items():
                if net != "OUT" and other + w / 2 + rules["m2_space"] > x1 + TOLERANCE \
                        and x2 + rules["m2_space"] > other - w / 2 + TOLERANCE:
                    raise LayoutError(f"{path}: the AGND shield beside the OUT track at x = {x:.3f} um "
                                      f"meets the {net} track")
        return shields

    # shapes

    def substrate_rail(self, plan):
        """The P tap along the bottom edge, contacted along its length, under the AGND rail."""
        rules = self.rules
        edge = rules["edge_to_mv"]
        width = self.canvas.width
        tap, contact_y = plan.tap, plan.contact_y
        self.shape("mvpsubdiff", edge, tap[0], width - edge, tap[1])
        half = rules["contact"] / 2
        inset = rules["tap_contact_inset"]
        li_inset = inset - rules["li_enclose_contact"]
        self.shape("mvpsc", edge + inset, contact_y - half, width - edge - inset, contact_y + half)
        self.shape("locali", edge + li_inset, contact_y - half, width - edge - li_inset, contact_y + half, "AGND")
        self.shape("mcon", edge + inset, contact_y - half, width - edge - inset, contact_y + half)
        rail = self.shape("metal1", 0, tap[0], width, tap[1], "AGND")
        self.label_ends("AGND", "metal1", rail)

    def horizontal_lines(self, plan):
        """SEL, VKEEP, AVDD, VGH and VGV across the cell, WEST and NODE on one height, and the AGND guard line."""
        rules = self.rules
        signal = rules["m1_signal"]
        power = rules["m1_power"]
        guard = rules["guard_width"]
        width = self.canvas.width
        y_sel, y_keep, y_avdd, y_vgh, y_vgv = plan.y_sel, plan.y_keep, plan.y_avdd, plan.y_vgh, plan.y_vgv
        y_node, y_guard, node_start = plan.y_node, plan.y_guard, plan.node_start
        west_region = plan.strip_a.regions[0]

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

    def vertical_tracks(self, plan):
        """The met2 tracks over the cell's height with their vias to the lines, NODE to the south edge and NORTH
        to the north edge."""
        rules = self.rules
        height = self.canvas.height
        taken, track_north, y_north = plan.taken, plan.track_north, plan.y_north
        contact_y, y_avdd, y_keep, y_node, y_sel = plan.contact_y, plan.y_avdd, plan.y_keep, plan.y_node, plan.y_sel
        y_vgv, y_vgh = plan.y_vgv, plan.y_vgh
        track_vgv, track_vgh, track_keep = taken["VGV"][0], taken["VGH"][0], taken["VKEEP"][0]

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

        # OUT's shields, from a via on the AGND rail up to half a met2 space under the top edge
        via_half = rules["via"] / 2
        for x1, x2 in plan.out_shields:
            via_x = x1 + via_half if x1 > plan.track_out else x2 - via_half
            self.via(via_x, contact_y, "AGND")
            self.shape("metal2", x1, contact_y, x2, height - rules["m2_space"] / 2, "AGND")

    # labels and the NODE hop

    def label_ends(self, net, layer, box):
        """Port labels on both ends of a line or track that crosses the cell, each a square of its width at the edge.

        A cut anywhere along it then leaves two pieces under one port name, which LVS reports as an open port,
        where a single label would stay on one piece and leave the other floating unseen in the pixel."""
        port = PIXEL_PORTS.index(net) + 1
        use = PORT_USE.get(net, "signal")
        for end in self.canvas.edge_squares(layer, box):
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
