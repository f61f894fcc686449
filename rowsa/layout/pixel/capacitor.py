"""The node capacitor CN: the second MIM over the transistor rows, below the emitters and clear of them all.

Its met4 bottom plate is on AGND and reaches the AGND track through a met4 strap; the top plate is
contacted at its east end and taken in met5 to a NODE contact near the east edge, which drops to the
NODE line.
"""

from ..canvas import LayoutError, snap
from ..devices import TOLERANCE


class NodeCapacitor:
    """Where the plate may lie, and the plate with its contacts."""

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
