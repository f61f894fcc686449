"""The pixel cell: where its lines and rows go, bottom up, and the order in which its parts are drawn."""

from dataclasses import dataclass

from ..canvas import LayoutError, snap
from ..devices import Drawing
from .capacitor import NodeCapacitor
from .detector import Detector
from .follower_row import FollowerRow
from .matched_row import MatchedRow
from .rules import RULES
from .tracks import Tracks


@dataclass
class Floorplan:
    """Positions in um, worked out step by step before and while the shapes are drawn."""

    # the detector's block of emitter columns, with the tap ring and the n-well around it
    nwell_x: float = None
    block_width: float = None
    # fingers of each device: name -> (finger widths, gate length)
    fingers_a: dict = None
    fingers_b: dict = None
    # lines and rows, bottom up: the P tap and AGND rail (y1, y2), its contact row, then the rest
    tap: tuple = None
    contact_y: float = None
    y_sel: float = None
    y_guard: float = None
    row_b: float = None
    y_keep: float = None
    y_avdd: float = None
    y_node: float = None
    row_a: float = None
    y_vgh: float = None
    y_vgv: float = None
    nwell_y: float = None
    # matched row: NH1 and NH2, NV, the NORTH track and where the NODE line starts
    strip_a: object = None
    strip_nv: object = None
    track_north: float = None
    node_start: float = None
    y_north: float = None
    # follower row: NSEL, NK and NSF, and the OUT track
    strip_b: object = None
    track_out: float = None
    # detector rows
    rows: int = None
    row_pitch: float = None
    first_row: float = None
    nwell_top: float = None
    # met2 tracks, net -> (centre x, width), and the spans that the signal tracks keep clear of
    taken: dict = None
    blocked: list = None
    # AGND met2 strips (x1, x2) beside the OUT track, between it and the emitters
    out_shields: list = None


class Pixel(Detector, MatchedRow, FollowerRow, NodeCapacitor, Tracks, Drawing):
    """One drawing of the pixel from a checked design."""

    def __init__(self, design, rules=RULES):
        super().__init__(design, rules, "pixel")

    def draw(self):
        plan = Floorplan()
        self.place_emitter_columns(plan)
        self.place_lines(plan)
        self.start_tracks(plan)
        self.place_matched_row(plan)
        self.place_follower_row(plan)
        self.size_cell(plan)
        self.place_tracks(plan)

        self.substrate_rail(plan)
        self.horizontal_lines(plan)
        node_points = self.wire_matched_row(plan)
        self.wire_follower_row(plan, node_points)
        self.li_bar(node_points, plan.y_node, "NODE")
        self.vertical_tracks(plan)
        self.detector(plan)
        if self.design.capacitor.drawn:
            self.capacitor(plan.first_row, plan.y_node, plan.taken)
        return self.canvas

    def place_lines(self, plan):
        """Fold the devices, then stack the lines and rows bottom up; SEL runs under the follower row, so NSF's
        gate reaches NODE without crossing it."""
        rules = self.rules
        signal = rules["m1_signal"]
        power = rules["m1_power"]
        edge = rules["edge_to_mv"]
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

        plan.fingers_a, plan.fingers_b = fingers_a, fingers_b
        plan.tap, plan.contact_y = tap, (tap[0] + tap[1]) / 2
        plan.y_sel, plan.y_guard, plan.row_b, plan.y_keep, plan.y_avdd = y_sel, y_guard, row_b, y_keep, y_avdd
        plan.y_node, plan.row_a, plan.y_vgh, plan.y_vgv, plan.nwell_y = y_node, row_a, y_vgh, y_vgv, nwell_y

    def size_cell(self, plan):
        """The pitch, or more where the rows or the detector need it."""
        rules = self.rules
        edge = rules["edge_to_mv"]
        end_margin = rules["row_end_margin"]
        width = max(rules["pitch"], snap(plan.strip_nv.x2 + edge + end_margin),
                    snap(plan.strip_b.x2 + edge + end_margin))
        self.place_detector_rows(plan)
        height = max(rules["pitch"],
                     snap(plan.nwell_top + rules["hvi_space"] - rules["hvi_grow"] + edge - rules["top_trim"]))
        self.canvas.width = width
        self.canvas.height = height
        if plan.nwell_x + plan.block_width > width - rules["nwell_space"] / 2:
            raise LayoutError(f"{self.design.path}: detector: the n-well does not fit the cell")


def pixel_canvas(design):
    return Pixel(design).draw()


def pixel_tcl(design, build="build"):
    return pixel_canvas(design).tcl(build=build, kit=design.kit)
