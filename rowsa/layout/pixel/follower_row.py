"""The follower row: the select switch NSEL, the keeper NK and the follower NSF in that order, so that NK's
gate stands between those of NSEL and NSF, over the SEL line and an AGND guard line."""

import math

from ..canvas import LayoutError, snap
from ..devices import TOLERANCE


class FollowerRow:
    """NSEL, NK and NSF: where they sit under the NODE line, and their wiring to the lines and the OUT track."""

    def place_follower_row(self, plan):
        """Draw the row so that NSF's first gate lands on the NODE line and OUT's end sits on a free met2 track."""
        rules = self.rules
        edge = rules["edge_to_mv"]
        fingers_b, row_b, taken = plan.fingers_b, plan.row_b, plan.taken

        row_b_parts = self.chain(
            self.chain(self.device_parts("nsel", "OUT", "OUTBUF", len(fingers_b["nsel"][0]), end="OUT"),
                       self.device_parts("nk", "OUTBUF", "AGND", len(fingers_b["nk"][0]), end="OUTBUF")),
            self.device_parts("nsf", "OUTBUF", "AVDD", len(fingers_b["nsf"][0]), end="OUTBUF"))
        trial = self.trial_strip(0.0, row_b, row_b_parts, fingers_b)
        out_offset = self.contact_x([r for r in trial.regions if r.net == "OUT"][0])
        # NSF's gates land on the NODE line, which starts right of the WEST contact
        first_gate = min(gate.cx for gate in trial.gates if gate.device == "nsf")
        start_b = max(edge + rules["row_inset"],
                      plan.node_start + rules["contact"] / 2 + rules["m1_enclose_mcon"] - first_gate)
        track_out = self.free_track(start_b + out_offset, rules["m2_track"], taken, math.inf, plan.blocked)
        taken["OUT"] = (track_out, rules["m2_track"])
        plan.strip_b = self.strip(track_out - out_offset, row_b, row_b_parts, fingers_b)
        plan.track_out = track_out

    def wire_follower_row(self, plan, node_points):
        """NSF's drain to AVDD, NK's source to the rail and the guard line, OUTBUF and OUT on met1 bars, the
        gates to NODE, VKEEP and SEL. Adds NSF's gate contacts to node_points."""
        rules = self.rules
        path = self.design.path
        signal = rules["m1_signal"]
        strip_b, track_out, fingers_b, row_b = plan.strip_b, plan.track_out, plan.fingers_b, plan.row_b
        y_avdd, contact_y, y_guard = plan.y_avdd, plan.contact_y, plan.y_guard
        y_node, y_keep, y_sel = plan.y_node, plan.y_keep, plan.y_sel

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
