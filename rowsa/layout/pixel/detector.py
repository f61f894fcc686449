"""The detector: eight PNP emitters in rows under their pnp markers, in one n-well ringed by a base tap.

Each emitter is contacted by an li strip on the edge that faces the gap between its row pair, and the
strips join in that gap and reach the NODE line on a met2 link through a gap between emitter columns.
The tap ring connects to the BASE pin alone.
"""

import math

from ...design import PIXEL_PORTS
from ..canvas import LayoutError


class Detector:
    """The emitter columns, the rows of emitters above the transistor rows, and the drawing of both."""

    def place_emitter_columns(self, plan):
        """x of each emitter column, centred on the pitch with the tap ring and the n-well around them."""
        rules = self.rules
        columns = rules["emitter_columns"]
        emitter = rules["emitter"]
        gap = rules["emitter_gap"]
        ring_side = rules["nwell_enclose_tap"] + rules["tap_width"] + rules["diff_tap_space"]
        block_width = columns * emitter + (columns - 1) * gap + 2 * ring_side
        nwell_x = (rules["pitch"] - block_width) / 2
        if nwell_x < rules["nwell_space"] / 2:
            raise LayoutError(f"{self.design.path}: detector: {columns} emitter columns do not fit the "
                              f"{rules['pitch']} um pitch (they need {block_width + rules['nwell_space']:.2f} um)")
        first = nwell_x + ring_side
        self.emitter_columns = [(first + i * (emitter + gap), first + i * (emitter + gap) + emitter)
                                for i in range(columns)]
        plan.nwell_x, plan.block_width = nwell_x, block_width

    def place_detector_rows(self, plan):
        """The emitter rows from the n-well's bottom up, and the n-well's top over the tap ring."""
        rules = self.rules
        emitter = rules["emitter"]
        gap = rules["emitter_gap"]
        rows = math.ceil(self.design.emitters / rules["emitter_columns"])
        row_pitch = emitter + gap
        first_row = plan.nwell_y + rules["nwell_enclose_tap"] + rules["tap_contacted"] + rules["diff_tap_space"]
        # an unpaired top row faces a gap of its own under the tap ring
        top_tap = first_row + rows * emitter + (rows - 1 + rows % 2) * gap + rules["diff_tap_space"]
        nwell_top = top_tap + rules["tap_contacted"] + rules["nwell_enclose_tap"]
        plan.rows, plan.row_pitch, plan.first_row, plan.nwell_top = rows, row_pitch, first_row, nwell_top

    def detector(self, plan):
        """The n-well, the base tap ring with its BASE pad, the emitters and their li to the NODE link."""
        nwell_x, nwell_y, block_width, nwell_top = plan.nwell_x, plan.nwell_y, plan.block_width, plan.nwell_top
        first_row, rows, row_pitch = plan.first_row, plan.rows, plan.row_pitch
        track_link, y_node = plan.taken["LINK"][0], plan.y_node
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
