"""The pixel writer's lengths in um, each either a kit rule or a drawing choice of ours.

A kit entry names the sky130 rule it comes from, as the periphery rules of the SkyWater documentation
spell it; a size that Magic draws for a contact type is the rule's cut with its enclosure on every side
(via.1a + 2 x via.4a, say). Magic's deck gives some of them other names in its messages: difftap and
hvdifftap are diff/tap, m1 to m5 are met1 to met5 and ct is mcon. Where Magic's deck checks a rule with
another figure than the document, the entry says so. An entry of ours gives the reason, and the kit rule
it must stay above where there is one.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    value: float
    kit: str | None = None
    ours: str | None = None


def kit(value, rule):
    """A length the kit sets, with the rule or rules it comes from."""
    return Rule(value, kit=rule)


def ours(value, why):
    """A length we chose, with why."""
    return Rule(value, ours=why)


RULE_TABLE = {
    "pitch": ours(20.0, "the specification's pixel pitch"),
    "contact": kit(0.17, "licon.1, ct.1"),
    "contact_to_gate": ours(0.07, "diffusion contact to gate, above licon.11's 0.055"),
    "diff_past_contact": kit(0.06, "licon.5c, drawn on every side"),
    "gate_endcap": kit(0.13, "poly.8"),
    "mv_diff_space": kit(0.30, "hvdifftap.15a"),
    "mv_tap_space": kit(0.37, "hvdifftap.15b"),
    "hvi_grow": kit(0.185, "hvdifftap.22: Magic's GDS output grows HVI this far around MV diffusion"),
    "hvi_space": kit(0.70, "hvi.5"),
    "nwell_space": kit(1.27, "nwell.2a"),
    "nwell_enclose_tap": kit(0.18, "difftap.10"),
    "diff_tap_space": kit(0.27, "difftap.3"),
    "tap_width": kit(0.15, "difftap.1"),
    "tap_contacted": kit(0.41, "licon.1 + 2 x licon.7"),
    "emitter": kit(3.40, "the kit's fixed sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    "emitter_gap": ours(1.10, "room between emitter rows and columns for the emitter li and the met2 tracks"),
    "emitter_columns": ours(4, "emitters in a row, which with the gaps fills the pitch"),
    "li_enclose_contact": kit(0.08, "li.5"),
    "poly_pad": kit(0.33, "licon.1 + 2 x licon.8a"),
    "m1_signal": ours(0.30, "met1 signal line width, above m1.1's 0.14"),
    "m1_power": ours(0.40, "met1 AVDD line width, above m1.1's 0.14"),
    "m1_space": kit(0.14, "m1.2"),
    "m1_enclose_mcon": kit(0.06, "m1.5"),
    "mcon_space": kit(0.19, "ct.2"),
    "line_space": ours(0.30, "met1 space between horizontal lines, above m1.2's 0.14"),
    "via": kit(0.26, "via.1a + 2 x via.4a, Magic's via1"),
    # met1 and met2 run this much past Magic's via1 on two opposite sides
    "via_end_extra": kit(0.03, "via.5a - via.4a on met1, m2.5 - m2.4 on met2"),
    "m2_track": ours(0.26, "met2 signal track width, above m2.1's 0.14"),
    "m2_power": ours(0.40, "met2 AVDD and AGND track width, above m2.1's 0.14"),
    "m2_space": ours(0.28, "met2 space between tracks and half of it at the cell edge, twice m2.2's 0.14"),
    "m2_width": kit(0.14, "m2.1"),
    # AGND met2 between the OUT track and the emitters beside it, which would otherwise couple OUT's swing
    # into the node; it sits closer to OUT than m2_space, so that it fits the corridor west of the emitters
    "out_shield_space": kit(0.14, "m2.2"),
    # via2 to via4 as Magic draws them, each with its own enclosure in its size
    "via2": kit(0.28, "via2.1a + 2 x via2.4"),
    "via2_m2_extra": kit(0.045, "via2.5 - via2.4"),
    "via2_m3_enclose": kit(0.025, "m3.4 - via2.4"),
    "via3": kit(0.32, "via3.1 + 2 x via3.4"),
    "via3_m3_extra": kit(0.03, "via3.5 - via3.4"),
    "via3_m4_enclose": kit(0.005, "m4.3 - via3.4"),
    "via4": kit(1.18, "via4.1 + 2 x via4.4"),
    "m5_enclose_via4": kit(0.12, "m5.3 - via4.4"),
    "m3_space": kit(0.30, "m3.2"),
    "m3_area": kit(0.24, "m3.6"),
    "m4_space": kit(0.30, "m4.2"),
    "m5_width": kit(1.60, "m5.1"),
    "m5_space": kit(1.60, "m5.2"),
    "corridor_margin": ours(0.15, "met2 track kept this far in from an emitter column's edge"),
    "edge_to_mv": ours(0.55, "MV diffusion this far in from the cell edges, so the HVI grown around it keeps half of "
                        "hvi.2a's 0.70 from the edge"),
    "row_a_finger": ours(2.0, "widest finger of the matched row"),
    "row_b_finger": ours(1.0, "widest finger of the follower row"),
    "row_b_finger_min": ours(0.75, "narrowest finger the follower row folds into, where the width allows"),

    # rows and lines, bottom up
    # height of the P tap and the AGND rail over it
    "substrate_tap": ours(0.42, "height of the P tap under the AGND rail, above tap_contacted's 0.41"),
    "tap_contact_inset": ours(0.20, "P tap contact strip in from the tap's ends"),
    "row_b_tap_margin": ours(0.06, "follower row this much more than hvdifftap.15b above the P tap"),
    # SEL runs under the follower row, clear of the P tap by the poly contact's 0.235 um
    "sel_above_tap": ours(0.32, "SEL's centre above the P tap, 0.235 from NSEL's poly contact to the tap "
                                 "(licon.14 asks 0.19)"),
    # AGND met1 between SEL and the follower row, wide enough for the mcons that tie it down
    "guard_width": ours(0.23, "AGND guard line between SEL and the follower row, ct.1 + 2 x m1.4"),
    "keep_above_endcap": ours(0.17, "VKEEP line above the follower row's gate ends"),
    "row_a_above_node": ours(0.80, "matched row above the NODE line"),
    "vgh_above_endcap": ours(0.47, "VGH line above the matched row's gate ends"),
    # met1 space from VGH to VGV, tighter than line_space
    "gate_line_space": ours(0.20, "met1 space from VGH to VGV, above m1.2's 0.14"),
    "pad_to_nwell": ours(0.30, "VGV's poly pad below the n-well"),

    # row ends and tracks
    "row_inset": ours(0.05, "rows start this far past edge_to_mv"),
    "nv_gap": ours(0.60, "NV's diffusion apart from NH1 and NH2's, above hvdifftap.15a's 0.30"),
    "row_end_margin": ours(0.30, "the cell reaches this far past the last row's diffusion and edge_to_mv"),
    "link_past_node_start": ours(0.30, "the emitter node's met2 link right of the NODE line's west end"),
    # the n-well stops at least hvi_space - hvi_grow + edge_to_mv - top_trim below the top edge
    "top_trim": ours(0.20, "what the cell's top takes off the HVI room above the n-well"),

    # AGND met2 under NODE's met3 hop over SEL, past the AGND met3 beside the hop and past SEL's line
    "shield_overhang": ours(0.10, "AGND shield past the AGND met3 beside NODE's hop"),
    "shield_past_sel": ours(0.35, "AGND shield past SEL's line"),

    # node capacitor, second MIM
    "mim_space": kit(0.84, "cap2m.2a"),
    "mim_m4_surround": kit(0.14, "cap2m.3"),
    "mim_contact": kit(1.18, "via4.1 + 2 x via4.4, Magic's mim2cc"),
    "mim_contact_inset": kit(0.01, "cap2m.4 - via4.4 as Magic's deck checks it"),
    "mim_via3_space": kit(0.08, "cap2m.8 - via3.4 as Magic's deck checks it"),
    "mim_unrelated_m4": kit(1.34, "cap2m.11 as Magic's deck checks it, to unrelated met4"),

    # detector
    "ring_contact_inset": ours(0.30, "base tap ring's contact strips in from the ring's sides"),
    "base_pad_width": ours(0.40, "width of the BASE met1 pad"),
    "emitter_contact": ours(0.85, "length of each emitter's contact strip"),
    "gap_bar_overhang": ours(0.30, "emitter li bar past its last strip and the node link"),
}

# the values alone, which the writer reads; a study or test passes dict(RULES, key=value) for a variant
RULES = {name: rule.value for name, rule in RULE_TABLE.items()}
