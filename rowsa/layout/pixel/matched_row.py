"""The matched row: NH1 and NH2 sharing the node diffusion, then NV apart, all with the same gate length,
orientation and source side, between the NODE line below and the VGH and VGV lines above."""

import math

from ..canvas import snap


class MatchedRow:
    """NH1, NH2 and NV: where they sit, and their wiring to the lines and the NORTH and AVDD tracks."""

    def place_matched_row(self, plan):
        """Draw the row's devices, with NH2's NORTH end moved right onto a free met2 track if it must."""
        rules = self.rules
        signal = rules["m1_signal"]
        edge = rules["edge_to_mv"]
        fingers_a, row_a, taken = plan.fingers_a, plan.row_a, plan.taken

        # NH1 and NH2 share the node diffusion, NV stands apart
        row_a_parts = self.chain(self.device_parts("nh1", "WEST", "NODE", len(fingers_a["nh1"][0])),
                                 self.device_parts("nh2", "NODE", "NORTH", len(fingers_a["nh2"][0])))
        nv_parts = self.device_parts("nv", "NODE", "AVDD", len(fingers_a["nv"][0]))
        start_a = edge + rules["row_inset"]
        trial = self.trial_strip(start_a, row_a, row_a_parts, fingers_a)

        north_regions = [r for r in trial.regions if r.net == "NORTH"]
        north_x = self.contact_x(north_regions[-1])
        track_north = self.free_track(north_x, rules["m2_track"], taken, math.inf)
        shift = snap(track_north - north_x)
        if shift > 0:
            first_north = row_a_parts.index("nh2") - 1
            net, _ = row_a_parts[first_north]
            row_a_parts[first_north] = (net, shift)
        taken["NORTH"] = (track_north, rules["m2_track"])
        shield = self.shield_half()
        plan.blocked = [(track_north - shield, track_north + shield)]

        strip_a = self.strip(start_a, row_a, row_a_parts, fingers_a)
        strip_nv = self.strip(strip_a.x2 + rules["nv_gap"], row_a, nv_parts, fingers_a)
        plan.strip_a, plan.strip_nv, plan.track_north = strip_a, strip_nv, track_north
        # the NODE line starts right of the WEST contact, which takes the line's west end
        plan.node_start = snap(self.contact_x(strip_a.regions[0]) + signal / 2 + rules["line_space"])

    def wire_matched_row(self, plan):
        """WEST and the node ends to their lines, NV's drains and NH2's north ends to their tracks, the gates
        to VGH and VGV. Returns the x of each node contact on the NODE line."""
        strip_a, strip_nv, taken = plan.strip_a, plan.strip_nv, plan.taken
        y_node, y_vgh, y_vgv, track_north = plan.y_node, plan.y_vgh, plan.y_vgv, plan.track_north
        west_region = strip_a.regions[0]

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
        plan.y_north = y_north
        return node_points
