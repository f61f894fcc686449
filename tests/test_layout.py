import dataclasses
import math
import re
from pathlib import Path

import pytest

from layouts import magic_build
from rowsa.cli import main
from rowsa.design import PIXEL_PORTS, Capacitor, Device, load_pixel
from rowsa.layout.canvas import Box, LayoutError
from rowsa.layout.pixel import RULE_TABLE, RULES, Pixel, covered_area, geometry

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
ENDCAP = RULES["gate_endcap"]


def resized(**sizes):
    design = load_pixel(DESIGN)
    devices = dict(design.devices)
    for name, (w, l) in sizes.items():
        devices[name] = Device(name, w, l)
    return dataclasses.replace(design, devices=devices)


def with_plate(w, l):
    return dataclasses.replace(load_pixel(DESIGN), capacitor=Capacitor(w, l))


def drawing(design):
    pixel = Pixel(design)
    canvas = pixel.draw()
    return pixel, canvas


def gate_widths(pixel, device):
    return sorted(round(box.y2 - box.y1 - 2 * ENDCAP, 3) for kind, net, box in pixel.nets
                  if kind == "poly" and net == f"gate:{device}")


def boxes(canvas, layer):
    return [box for name, box in canvas.shapes if name == layer]


def overlap(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


# rules

# sky130 rule names as the periphery rules of the SkyWater documentation spell them
KIT_RULE = re.compile(r"\b(difftap|hvdifftap|licon|ct|li|poly|nwell|hvi|cap2m|m[1-5]|via[2-4]?)\.\d+[a-z]?\b")


def test_every_rule_is_a_kit_rule_or_ours():
    assert RULES == {name: rule.value for name, rule in RULE_TABLE.items()}
    for name, rule in RULE_TABLE.items():
        assert (rule.kit is None) != (rule.ours is None), name
        if rule.kit is not None:
            assert KIT_RULE.search(rule.kit) or "sky130_fd_pr__" in rule.kit, (name, rule.kit)
        else:
            assert rule.ours.strip(), name


# starting sizes

def test_pitch():
    _, canvas = drawing(load_pixel(DESIGN))
    assert (canvas.width, canvas.height) == (20.0, 20.0)


def test_emitters_one_marker_each():
    _, canvas = drawing(load_pixel(DESIGN))
    markers = boxes(canvas, "nbase")
    assert len(markers) == 8
    assert all((round(m.x2 - m.x1, 3), round(m.y2 - m.y1, 3)) == (3.4, 3.4) for m in markers)
    for index, marker in enumerate(markers):
        for other in markers[index + 1:]:
            gap = max(other.x1 - marker.x2, marker.x1 - other.x2, other.y1 - marker.y2, marker.y1 - other.y2)
            assert gap >= 0.8


def test_one_well_holds_every_emitter():
    _, canvas = drawing(load_pixel(DESIGN))
    wells = boxes(canvas, "nwell")
    assert len(wells) == 1
    well = wells[0]
    assert all(well.x1 < m.x1 and m.x2 < well.x2 and well.y1 < m.y1 and m.y2 < well.y2
               for m in boxes(canvas, "nbase"))


@pytest.mark.parametrize("plate", [(0.0, 0.0), (15.89, 9.215)], ids=["bare", "largest_plate"])
def test_nothing_over_an_emitter_but_its_contact_strip(plate):
    pixel, canvas = drawing(with_plate(*plate))
    for marker in boxes(canvas, "nbase"):
        covering = [(kind, net, box) for kind, net, box in pixel.nets if overlap(box, marker)]
        assert covering, "the emitter has no contact strip"
        for kind, net, box in covering:
            assert (kind, net) == ("li", "NODE")
            assert box.x2 - box.x1 <= 1.01 + 1e-9
        for layer in ("poly", "pc", "mcon", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4",
                      "via4", "metal5", "mimcap2", "mim2cc"):
            assert not [box for box in boxes(canvas, layer) if overlap(box, marker)], layer


def test_every_port_labelled_on_metal():
    _, canvas = drawing(load_pixel(DESIGN))
    labelled = {label.text for label in canvas.labels}
    assert labelled == set(PIXEL_PORTS)
    assert all(label.layer in ("metal1", "metal2") for label in canvas.labels)
    assert {label.port for label in canvas.labels if label.text == "NODE"} == {PIXEL_PORTS.index("NODE") + 1}


def test_matched_devices_share_orientation_and_keep_their_lengths():
    design = load_pixel(DESIGN)
    pixel, _ = drawing(design)
    gates = {net: box for kind, net, box in pixel.nets if kind == "poly" and net in ("gate:nv", "gate:nh1", "gate:nh2")}
    assert len(gates) == 3
    for net, box in gates.items():
        assert box.x2 - box.x1 == pytest.approx(design.device(net.split(":")[1]).l, abs=1e-6)
    assert len({round(box.y1, 3) for box in gates.values()}) == 1


def test_global_biases_cross_the_cell_both_ways():
    pixel, canvas = drawing(load_pixel(DESIGN))
    for net in ("VGV", "VGH", "VKEEP", "AVDD"):
        lines = [box for kind, name, box in pixel.nets
                 if kind == "m1" and name == net and (box.x1, box.x2) == (0.0, canvas.width)]
        tracks = [box for kind, name, box in pixel.nets
                  if kind == "m2" and name == net and (box.y1, box.y2) == (0.0, canvas.height)]
        assert len(lines) == len(tracks) == 1, net
        labels = [label for label in canvas.labels if label.text == net]
        assert {label.layer for label in labels} == {"metal1", "metal2"}
        assert {label.port for label in labels} == {PIXEL_PORTS.index(net) + 1}


def test_vkeep_track_between_third_and_fourth_emitter_columns():
    pixel, canvas = drawing(load_pixel(DESIGN))
    track = next(label.box for label in canvas.labels if label.text == "VKEEP" and label.layer == "metal2")
    (_, third), (fourth, _) = pixel.emitter_columns[2:4]
    assert third < track.x1 and track.x2 < fourth


# follower row and SEL

def row_b_gates(pixel):
    return {device: [box for kind, net, box in pixel.nets if kind == "poly" and net == f"gate:{device}"]
            for device in ("nsel", "nk", "nsf")}


def test_keeper_stands_between_select_and_follower():
    pixel, _ = drawing(load_pixel(DESIGN))
    gates = row_b_gates(pixel)
    assert [len(gates[device]) for device in ("nsel", "nk", "nsf")] == [1, 1, 1]
    (nsel,), (nk,), (nsf,) = gates["nsel"], gates["nk"], gates["nsf"]
    assert nsel.x2 < nk.x1 and nk.x2 < nsf.x1
    assert nsel.y1 == nk.y1 == nsf.y1
    assert round(nk.y2 - nk.y1 - 2 * ENDCAP, 3) == 0.42
    assert round(nk.x2 - nk.x1, 3) == 4.0


@pytest.mark.parametrize("sizes", [{}, {"nsf": (2.0, 0.5), "nsel": (2.0, 0.5), "nk": (2.0, 4.0)},
                                   {"nsel": (3.0, 0.5)}, {"nk": (3.0, 0.5)}],
                         ids=["start", "two_fingers_each", "three_select_fingers", "wide_keeper"])
def test_no_select_gate_beside_a_follower_gate(sizes):
    pixel, _ = drawing(resized(**sizes))
    gates = sorted((box.x1, device) for device, found in row_b_gates(pixel).items() for box in found)
    for (_, left), (_, right) in zip(gates, gates[1:]):
        assert {left, right} != {"nsel", "nsf"}


def sel_line(pixel):
    (line,) = [box for kind, net, box in pixel.nets if kind == "m1" and net == "SEL"]
    return line


def test_sel_runs_under_the_follower_row_behind_an_agnd_guard():
    pixel, canvas = drawing(load_pixel(DESIGN))
    sel = sel_line(pixel)
    row_bottom = min(box.y1 for found in row_b_gates(pixel).values() for box in found) + ENDCAP
    guards = [box for kind, net, box in pixel.nets if kind == "m1" and net == "AGND"
              and box.x1 == 0.0 and box.x2 == canvas.width and sel.y2 < box.y1]
    assert len(guards) == 1
    assert guards[0].y2 < row_bottom


@pytest.mark.parametrize("plate", [(0.0, 0.0), (7.0, 7.0)], ids=["bare", "plate"])
def test_node_crosses_sel_only_in_met3_over_agnd(plate):
    pixel, _ = drawing(with_plate(*plate))
    sel = sel_line(pixel)
    node = [(kind, box) for kind, net, box in pixel.nets if net in ("NODE", "gate:nsf") and overlap(box, sel)]
    assert [kind for kind, _ in node] == ["m3"]
    _, hop = node[0]
    crossing = Box(hop.x1, sel.y1, hop.x2, sel.y2)
    shields = [box for kind, net, box in pixel.nets if kind == "m2" and net == "AGND"
               and box.x1 < hop.x1 and hop.x2 < box.x2 and box.y1 < sel.y1 and sel.y2 < box.y2]
    assert shields, "no AGND met2 under the hop"
    beside = [box for kind, net, box in pixel.nets if kind == "m3" and net == "AGND"
              and box.y1 <= crossing.y1 and crossing.y2 <= box.y2]
    assert len([box for box in beside if box.x2 < hop.x1]) == 1
    assert len([box for box in beside if box.x1 > hop.x2]) == 1


def test_node_south_port_reaches_the_edge_in_met2():
    _, canvas = drawing(load_pixel(DESIGN))
    ports = [label for label in canvas.labels if label.text == "NODE" and label.layer == "metal2"]
    assert len(ports) == 1 and ports[0].box.y1 == 0.0


@pytest.mark.parametrize("plate", [(0.0, 0.0), (15.89, 9.215)], ids=["bare", "largest_plate"])
def test_out_track_shielded_from_the_emitters(plate):
    # OUT swings by a volt at selection; an AGND met2 strip stands between its track and the emitters, which are
    # NODE, from the rail to the top edge, m2.2 from OUT, and clear of every emitter
    pixel, canvas = drawing(with_plate(*plate))
    (out,) = [box for kind, net, box in pixel.nets if kind == "m2" and net == "OUT" and box.y2 == canvas.height]
    markers = boxes(canvas, "nbase")
    nearest = min(marker.x1 for marker in markers if marker.x1 > out.x2)
    shields = [box for kind, net, box in pixel.nets if kind == "m2" and net == "AGND"
               and out.x2 < box.x1 and box.x2 < nearest and box.y2 - box.y1 > canvas.height / 2]
    assert len(shields) == 1
    (shield,) = shields
    assert round(shield.x1 - out.x2, 3) == 0.14
    assert round(shield.x2 - shield.x1, 3) >= 0.14
    assert shield.y1 < min(marker.y1 for marker in markers) and max(marker.y2 for marker in markers) < shield.y2
    assert round(canvas.height - shield.y2, 3) == RULES["m2_space"] / 2
    assert not any(overlap(shield, marker) for marker in markers)
    assert any(box.x1 <= shield.x1 and shield.x1 < box.x2 for box in boxes(canvas, "via1")
               if box.y1 < shield.y1 < box.y2)


def test_shield_past_the_corridor_is_refused():
    with pytest.raises(LayoutError, match=r"AGND shield beside the OUT track at x = 0\.950 um does not fit the "
                                          r"19\.91 um pitch \(0\.135 um of corridor"):
        Pixel(load_pixel(DESIGN), rules=dict(RULES, pitch=19.91)).draw()


def test_blocked_span_keeps_a_met2_space():
    # tracks 0.26 um wide in the corridor from 5.10 to 5.90 um, 0.28 um from a blocked span on either side
    pixel = Pixel(load_pixel(DESIGN))
    pixel.draw()
    track = RULES["m2_track"]
    assert pixel.free_track(5.41, track, {}, math.inf, [(4.0, 5.0)]) == 5.41
    assert pixel.free_track(5.41, track, {}, math.inf, [(4.0, 5.005)]) == 5.415
    assert pixel.free_track(5.41, track, {}, math.inf, [(5.82, 6.0)]) == 5.41
    assert pixel.free_track(5.41, track, {}, math.inf, [(5.815, 6.0)]) > 6.0


def test_shield_over_a_power_track_is_refused():
    rules = dict(RULES, shield_overhang=9.0)
    with pytest.raises(LayoutError, match="AGND shield under the NODE hop .* meets the AGND track"):
        Pixel(load_pixel(DESIGN), rules=rules).draw()


# node capacitor

WIDEST, TALLEST = 15.89, 9.215


def test_no_plate_draws_no_mim():
    _, canvas = drawing(dataclasses.replace(load_pixel(DESIGN), capacitor=Capacitor(0.0, 0.0)))
    for layer in ("mimcap", "mimcc", "mimcap2", "mim2cc", "metal4", "metal5"):
        assert not boxes(canvas, layer), layer


@pytest.mark.parametrize("w, l", [(7.0, 5.0), (5.0, 7.0), (2.0, 2.0), (WIDEST, TALLEST)])
def test_plate_is_drawn_w_across_and_l_up(w, l):
    # Magic extracts the mimcap2 rectangle's x extent as w and its y extent as l.
    _, canvas = drawing(with_plate(w, l))
    (plate,) = boxes(canvas, "mimcap2")
    assert (round(plate.x2 - plate.x1, 3), round(plate.y2 - plate.y1, 3)) == (w, l)
    assert not boxes(canvas, "mimcap") and not boxes(canvas, "mimcc")


@pytest.mark.parametrize("w, l, key", [(WIDEST + 0.005, 2.0, "capacitor.w"), (2.0, TALLEST + 0.005, "capacitor.l"),
                                       (20.0, 20.0, "capacitor.w")])
def test_plate_past_the_room_is_refused(w, l, key):
    side = w if key == "capacitor.w" else l
    with pytest.raises(LayoutError, match=rf"{key}: a {side} um plate does not fit") as refusal:
        drawing(with_plate(w, l))
    assert str(refusal.value).count("capacitor.") == 1


def test_largest_plate_leaves_the_emitters_exposed():
    cell = geometry(with_plate(WIDEST, TALLEST), pitch_um=20)
    assert (cell.width_um, cell.height_um) == (20.0, 20.0)
    assert cell.exposed_um2 == pytest.approx(90.6216, abs=0.01)


@pytest.mark.parametrize("plate", [(2.0, 2.0), (7.0, 7.0), (WIDEST, TALLEST)])
def test_plate_shapes_keep_half_their_space_from_the_edges(plate):
    _, canvas = drawing(with_plate(*plate))
    for layer, space in (("mimcap2", 0.84), ("metal4", 0.30), ("metal5", 1.60), ("metal3", 0.30)):
        for box in boxes(canvas, layer):
            assert min(box.x1, box.y1, canvas.width - box.x2, canvas.height - box.y2) >= space / 2 - 1e-9, layer


def test_node_met4_stands_clear_of_the_plate():
    pixel, canvas = drawing(with_plate(WIDEST, TALLEST))
    (plate,) = boxes(canvas, "mimcap2")
    islands = [box for kind, net, box in pixel.nets if kind == "m4" and net == "NODE"]
    assert islands
    for box in islands:
        assert max(box.x1 - plate.x2, plate.x1 - box.x2, box.y1 - plate.y2, plate.y1 - box.y2) >= 1.34 - 1e-9
    for box in boxes(canvas, "via3"):
        assert max(box.x1 - plate.x2, plate.x1 - box.x2, box.y1 - plate.y2, plate.y1 - box.y2) >= 0.08 - 1e-9


def test_plate_contact_inside_the_plate_under_met5():
    _, canvas = drawing(with_plate(7.0, 7.0))
    (plate,), (contact,) = boxes(canvas, "mimcap2"), boxes(canvas, "mim2cc")
    assert plate.x1 < contact.x1 and contact.x2 < plate.x2 and plate.y1 < contact.y1 and contact.y2 < plate.y2
    assert round(contact.x2 - contact.x1, 3) >= 1.18 and round(contact.y2 - contact.y1, 3) >= 1.18
    assert any(m5.x1 <= contact.x1 - 0.12 and contact.x2 + 0.12 <= m5.x2 and m5.y1 <= contact.y1 - 0.12
               and contact.y2 + 0.12 <= m5.y2 for m5 in boxes(canvas, "metal5"))


def test_met5_outside_the_band_is_refused():
    # a met5 8 um wide around the node contact reaches 0.715 um from the south edge
    rules = dict(RULES, m5_width=8.0)
    with pytest.raises(LayoutError, match="capacitor: the met5 .* leaves the band"):
        Pixel(with_plate(7.0, 7.0), rules=rules).draw()


def test_node_contact_on_a_track_is_refused():
    # with met5 kept 4.97 um from the east edge the node contact lands on the VKEEP track at 14.23 um
    rules = dict(RULES, m5_space=9.94)
    with pytest.raises(LayoutError, match="node contact at x = 14.230 um meets the VKEEP track"):
        Pixel(with_plate(7.0, 7.0), rules=rules).draw()


# folding

@pytest.mark.parametrize("device, w, widths", [
    ("nh1", 20.0, [2.0] * 10),
    ("nh2", 5.0, [1.665, 1.665, 1.67]),
    ("nv", 4.0, [2.0, 2.0]),
    ("nsel", 3.0, [1.0, 1.0, 1.0]),
    ("nsf", 1.005, [1.005]),
    ("nsel", 1.2, [1.2]),
])
def test_folded_width_adds_up(device, w, widths):
    length = 4.0 if device in ("nv", "nh1", "nh2") else 0.5
    pixel, _ = drawing(resized(**{device: (w, length)}))
    assert gate_widths(pixel, device) == widths
    assert sum(widths) == pytest.approx(w)


@pytest.mark.parametrize("sizes", [
    {"nsf": (2.0, 0.5), "nsel": (2.0, 0.5)},
    {"nsf": (0.42, 0.5), "nsel": (3.0, 0.5)},
    {"nh1": (4.0, 4.0), "nh2": (6.0, 4.0)},
    {name: (0.42, 0.5) for name in ("nv", "nh1", "nh2", "nsf", "nsel")},
    {name: (100.0, 20.0) for name in ("nv", "nh1", "nh2", "nsf", "nsel")},
    {"nh1": (3.0, 20.0), "nh2": (4.99, 4.0), "nsel": (2.5, 0.5), "nv": (2.0, 0.5)},
    {name: (10.0, 0.5) for name in ("nv", "nh1", "nh2", "nsf", "nsel")},
    {name: (37.3, 13.7) for name in ("nv", "nh1", "nh2", "nsf", "nsel")},
    {"nsf": (0.42, 20.0), "nsel": (100.0, 0.5), "nv": (0.42, 0.5), "nh1": (0.5, 0.5), "nh2": (0.45, 0.5)},
], ids=["row_b_two_fingers", "narrow_follower", "row_a_even_odd", "all_least", "all_greatest",
        "unequal_fingers", "short_gates", "odd_sizes", "wide_select"])
def test_any_allowed_size_is_drawn(sizes):
    design = resized(**sizes)
    pixel, canvas = drawing(design)
    for name, (w, _) in sizes.items():
        assert sum(gate_widths(pixel, name)) == pytest.approx(w)
    assert canvas.width >= 20.0


@pytest.mark.parametrize("emitters", [1, 3, 5, 12, 16])
def test_any_emitter_count_is_drawn(emitters):
    design = dataclasses.replace(load_pixel(DESIGN), emitters=emitters)
    _, canvas = drawing(design)
    assert len(boxes(canvas, "nbase")) == emitters


def test_wide_device_grows_the_cell():
    _, canvas = drawing(resized(nh1=(20.0, 4.0)))
    assert canvas.width > 20.0


# refusals

def test_detector_wider_than_pitch_is_refused():
    rules = dict(RULES, pitch=15.0)
    with pytest.raises(LayoutError, match="emitter columns do not fit"):
        Pixel(load_pixel(DESIGN), rules=rules).draw()


def test_refusal_leaves_no_output(tmp_path, capsys, monkeypatch):
    import rowsa.layout.pixel as writer

    monkeypatch.setitem(writer.RULES, "pitch", 15.0)
    output = tmp_path / "pixel.tcl"
    assert main(["layout", "pixel", "--design", str(DESIGN), "-o", str(output)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "detector" in error[0]
    assert not output.exists()


# fill factor

def test_exposed_emitter_by_hand():
    # The li over each contact strip is 0.85 + 2 * 0.08 = 1.01 um wide and reaches from the
    # emitter edge to 0.06 + 0.17 = 0.23 um inside it, and covers the pdc strip whole.
    # 3.40 * 3.40 - 1.01 * 0.23 = 11.56 - 0.2323 = 11.3277 um2 per emitter, 90.6216 um2 for
    # eight, and 90.6216 / 400 = 22.66% of the 20 um cell.
    cell = geometry(load_pixel(DESIGN), pitch_um=20)
    assert (cell.width_um, cell.height_um, cell.emitters) == (20.0, 20.0, 8)
    assert cell.exposed_each_um2 == pytest.approx([11.3277] * 8, abs=0.01)
    assert cell.emitter_um2 == pytest.approx(92.48)
    assert cell.exposed_um2 == pytest.approx(90.6216, abs=0.01)
    assert cell.fill_pct == pytest.approx(22.655, abs=0.01)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_overlapping_covers_count_once(order):
    # union inside the square: 6 + 2 - 1 of overlap + 1 of the clipped corner box
    square = Box(0, 0, 4, 4)
    covers = [Box(0, 0, 2, 3), Box(1, 1, 3, 2), Box(3, 3, 5, 5)]
    assert covered_area(square, covers[::order]) == pytest.approx(8.0)


def test_unreachable_pitch_is_named():
    with pytest.raises(LayoutError, match=r"emitter columns do not fit the 15\.0 um pitch"):
        geometry(load_pixel(DESIGN), pitch_um=15)


def test_wider_pitch_lowers_fill():
    design = load_pixel(DESIGN)
    wide = geometry(design, pitch_um=24)
    assert (wide.width_um, wide.height_um) == (24.0, 24.0)
    assert wide.fill_pct < geometry(design, pitch_um=20).fill_pct


# Magic

def test_tcl_loads_the_kit_itself():
    pixel, canvas = drawing(load_pixel(DESIGN))
    lines = canvas.tcl(build="build").splitlines()
    assert lines[0].startswith("# generated by rowsa layout pixel")
    assert any(line.startswith("source ") and line.endswith("libs.tech/magic/sky130A.magicrc") for line in lines)
    assert lines[-1].startswith("quit")


def test_magic_writes_mag_and_gds(tmp_path):
    out = magic_build(DESIGN, tmp_path)
    assert (out / "mag" / "pixel.mag").stat().st_size > 0
    assert (out / "gds" / "pixel.gds").stat().st_size > 0
