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

Each part of the cell has a module of its own: detector (emitters, well and tap ring), matched_row
(NH1, NH2 and NV), follower_row (NSEL, NK and NSF), capacitor (the MIM) and tracks (the met1 lines,
the met2 tracks and their labels). cell stacks them and draws them in order, rules holds every length
with the kit rule or the reason it comes from, and fill works out the fill factor of the drawing.
"""

from ..devices import DIFF, DIFF_CONTACT, TOLERANCE
from .cell import Floorplan, Pixel, pixel_canvas, pixel_tcl
from .fill import UNDER_EMITTER, Geometry, covered_area, geometry
from .rules import RULE_TABLE, RULES, Rule
from .tracks import PORT_USE

__all__ = ["DIFF", "DIFF_CONTACT", "PORT_USE", "RULES", "RULE_TABLE", "TOLERANCE", "UNDER_EMITTER", "Floorplan",
           "Geometry", "Pixel", "Rule", "covered_area", "geometry", "pixel_canvas", "pixel_tcl"]
