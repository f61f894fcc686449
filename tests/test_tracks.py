"""Each line and track that crosses the pixel, cut in turn, fails signoff's LVS or DRC."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from rowsa.design import load_pixel
from rowsa.layout.canvas import GRID, Box, Canvas, snap
from rowsa.layout.pixel import Pixel

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"
GAP = 0.3
KIND = {"metal1": "m1", "metal2": "m2"}

# (layer, net, centre across the track in um) at the committed sizes
THROUGH = [
    ("metal1", "AGND", 0.76),
    ("metal1", "SEL", 1.29),
    ("metal1", "AGND", 1.695),
    ("metal1", "VKEEP", 3.25),
    ("metal1", "AVDD", 3.9),
    ("metal1", "VGH", 7.95),
    ("metal1", "VGV", 8.45),
    ("metal2", "AGND", 0.34),
    ("metal2", "OUT", 0.95),
    ("metal2", "VGV", 5.23),
    ("metal2", "VGH", 5.77),
    ("metal2", "VKEEP", 14.23),
    ("metal2", "AVDD", 19.66),
]
RAIL = ("metal1", "AGND", 0.76)


def overlap(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


def centre(layer, box):
    return snap((box.y1 + box.y2) / 2 if layer == "metal1" else (box.x1 + box.x2) / 2)


def through_tracks(pixel, canvas):
    """(layer, net, box) of every met1 shape across the cell's width and met2 shape over its height."""
    nets = {(kind, box): net for kind, net, box in pixel.nets}
    found = []
    for layer, box in canvas.shapes:
        spans = {"metal1": (box.x1, box.x2) == (0.0, canvas.width),
                 "metal2": (box.y1, box.y2) == (0.0, canvas.height)}
        if spans.get(layer):
            net = nets.get((KIND[layer], box))
            if net is None:
                raise ValueError(f"the {layer} shape {box} crosses the cell with no net")
            found.append((layer, net, box))
    return found


def gap_at(canvas, layer, box, middle, width=GAP):
    """The gap of that width across the track nearest to middle where no other shape of its layer lies."""
    index = canvas.shapes.index((layer, box))
    start, end = (box.x1, box.x2) if layer == "metal1" else (box.y1, box.y2)
    for step in range(round((end - start) / GRID) + 1):
        for sign in (-1, 1):
            low = snap(middle - width / 2 + sign * step * GRID)
            high = snap(low + width)
            if low <= start or high >= end:
                continue
            gap = Box(low, box.y1, high, box.y2) if layer == "metal1" else Box(box.x1, low, box.x2, high)
            others = [other for number, (name, other) in enumerate(canvas.shapes)
                      if name == layer and number != index and overlap(other, gap)]
            if not others:
                return gap
    raise ValueError(f"no clear {width} um gap on the {layer} track {box}")


def cut(canvas, layer, box, gap, name):
    """A copy of the drawing under a new cell name, with the track in two pieces either side of the gap."""
    copy = Canvas(name)
    copy.width, copy.height = canvas.width, canvas.height
    index = canvas.shapes.index((layer, box))
    copy.shapes = canvas.shapes[:index] + canvas.shapes[index + 1:]
    copy.labels = list(canvas.labels)
    if layer == "metal1":
        copy.rect(layer, box.x1, box.y1, gap.x1, box.y2)
        copy.rect(layer, gap.x2, box.y1, box.x2, box.y2)
    else:
        copy.rect(layer, box.x1, box.y1, box.x2, gap.y1)
        copy.rect(layer, box.x1, gap.y2, box.x2, box.y2)
    return copy


def drawing():
    pixel = Pixel(load_pixel(DESIGN))
    return pixel, pixel.draw()


def track(pixel, canvas, layer, net, across):
    (box,) = [box for found_layer, found_net, box in through_tracks(pixel, canvas)
              if (found_layer, found_net, centre(found_layer, box)) == (layer, net, across)]
    return box


# the drawing

def test_through_tracks_are_the_planned_ones():
    pixel, canvas = drawing()
    found = [(layer, net, centre(layer, box)) for layer, net, box in through_tracks(pixel, canvas)]
    assert sorted(found) == sorted(THROUGH)


def test_every_through_track_is_labelled_at_both_ends():
    pixel, canvas = drawing()
    for layer, net, box in through_tracks(pixel, canvas):
        ends = sorted((label.box.x1, label.box.x2) if layer == "metal1" else (label.box.y1, label.box.y2)
                      for label in canvas.labels
                      if (label.text, label.layer) == (net, layer) and box.x1 <= label.box.x1
                      and label.box.x2 <= box.x2 and box.y1 <= label.box.y1 and label.box.y2 <= box.y2)
        size = canvas.width if layer == "metal1" else canvas.height
        assert len(ends) == 2, (layer, net, box)
        assert ends[0][0] == 0.0 and ends[1][1] == size, (layer, net, box)
        assert ends[0][1] < size / 2 < ends[1][0]


def test_a_crossing_shape_with_no_net_is_refused():
    pixel, canvas = drawing()
    canvas.shapes.append(("metal2", Box(3.0, 0.0, 3.26, canvas.height)))
    with pytest.raises(ValueError, match="crosses the cell with no net"):
        through_tracks(pixel, canvas)


# the gap

def bare_track(*blockers):
    canvas = Canvas("probe")
    canvas.width = canvas.height = 20.0
    line = canvas.rect("metal1", 0.0, 1.0, 20.0, 1.3)
    for x1, x2 in blockers:
        canvas.rect("metal1", x1, 0.9, x2, 1.4)
    canvas.rect("metal2", 9.0, 0.0, 11.0, 20.0)
    return canvas, line


def test_gap_sits_at_the_middle_of_a_bare_track():
    canvas, line = bare_track()
    assert gap_at(canvas, "metal1", line, 10.0) == Box(9.85, 1.0, 10.15, 1.3)


def test_shape_touching_the_gap_leaves_it_in_place():
    canvas, line = bare_track((10.15, 10.5))
    assert gap_at(canvas, "metal1", line, 10.0) == Box(9.85, 1.0, 10.15, 1.3)


def test_shape_one_grid_step_into_the_gap_moves_it():
    canvas, line = bare_track((10.145, 10.5))
    assert gap_at(canvas, "metal1", line, 10.0) == Box(9.845, 1.0, 10.145, 1.3)


@pytest.mark.parametrize("blockers, gap", [
    ([(9.6, 10.5)], (9.3, 9.6)),
    ([(9.5, 10.4)], (10.4, 10.7)),
], ids=["left_nearer", "right_nearer"])
def test_gap_goes_to_the_nearer_clear_side(blockers, gap):
    canvas, line = bare_track(*blockers)
    found = gap_at(canvas, "metal1", line, 10.0)
    assert (found.x1, found.x2) == gap


def test_track_covered_all_along_is_refused():
    canvas, line = bare_track((0.0, 20.0))
    with pytest.raises(ValueError, match="no clear 0.3 um gap"):
        gap_at(canvas, "metal1", line, 10.0)


def test_cut_leaves_two_pieces_and_every_other_shape():
    pixel, canvas = drawing()
    box = track(pixel, canvas, "metal2", "VGH", 5.77)
    gap = gap_at(canvas, "metal2", box, 10.15)
    assert gap == Box(5.64, 10.0, 5.9, 10.3)
    copy = cut(canvas, "metal2", box, gap, "pixel_cut")
    assert len(copy.shapes) == len(canvas.shapes) + 1
    assert ("metal2", box) not in copy.shapes
    assert ("metal2", Box(5.64, 0.0, 5.9, 10.0)) in copy.shapes
    assert ("metal2", Box(5.64, 10.3, 5.9, canvas.height)) in copy.shapes
    assert copy.labels == canvas.labels


# signoff on the cut drawings

def magic_gds(canvas, folder):
    assert shutil.which("magic"), "magic is not on PATH"
    tcl = canvas.tcl(build="out", kit=load_pixel(DESIGN).kit)
    done = subprocess.run(["magic", "-dnull", "-noconsole"], input=tcl, cwd=folder, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    gds = Path(folder) / "out" / "gds" / f"{canvas.name}.gds"
    assert gds.stat().st_size > 0
    return gds


def schematic(name):
    text = (ROOT / "cells" / "pixel.spice").read_text()
    assert text.count(".subckt pixel ") == 1 and text.count(".ends pixel") == 1
    return text.replace(".subckt pixel ", f".subckt {name} ").replace(".ends pixel", f".ends {name}")


def signoff_items(project, name, cells, checks):
    """{(check, cell): (status, text)} of one signoff run over the cells, from its report.json."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    (project / "signoff").mkdir(exist_ok=True)
    (project / "signoff" / f"{name}.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\n'
        f"cells = {json.dumps(cells)}\n"
        'layout = "out/gds/{cell}.gds"\nschematic = "cells/{cell}.spice"\n')
    done = subprocess.run(["signoff", "run", f"signoff/{name}.toml", "--only", ",".join(checks)], cwd=project,
                          capture_output=True, text=True, timeout=900)
    report = project / "build" / "signoff" / name / "report.json"
    assert report.exists(), done.stdout[-2000:] + done.stderr[-2000:]
    checked = json.loads(report.read_text())["checks"]
    return {(check, item["name"]): (item["status"], item["text"])
            for check in checks for item in checked[check]["items"]}


def cut_name(layer, net, across):
    return f"pixel_cut_{layer}_{net.lower()}_{str(across).replace('.', 'p')}"


def test_each_cut_track_fails_signoff(tmp_path):
    pixel, canvas = drawing()
    (tmp_path / "cells").mkdir()

    # the whole pixel, each track cut near the middle, the rail past its contacts, and VGH above its via
    cases = {"pixel": None}
    for layer, net, across in THROUGH:
        cases[cut_name(layer, net, across)] = (layer, net, across, canvas.width / 2)
    cases["pixel_cut_rail_end"] = (*RAIL, 19.5)
    cases["pixel_cut_vgh_above_via"] = ("metal2", "VGH", 5.77, 10.15)

    for name, where in cases.items():
        drawn = canvas
        if where:
            layer, net, across, middle = where
            box = track(pixel, canvas, layer, net, across)
            drawn = cut(canvas, layer, box, gap_at(canvas, layer, box, middle), name)
        magic_gds(drawn, tmp_path)
        (tmp_path / "cells" / f"{name}.spice").write_text(schematic(name))

    items = signoff_items(tmp_path, "tracks", list(cases), ["lvs"])
    assert items["lvs", "pixel"][0] == "pass", items["lvs", "pixel"]
    for name, where in cases.items():
        if where is None or where == (*RAIL, canvas.width / 2):
            continue
        status, text = items["lvs", name]
        assert status == "fail" and f"the port {where[1]} is open" in text, (name, text)

    # The rail lies on the P tap's li strip and its row of mcons, which join the two pieces again, so the
    # cut is no open. Without met1 over it the mcon row breaks met1.4, which DRC reports.
    rail = cut_name(*RAIL)
    assert items["lvs", rail][0] == "pass", items["lvs", rail]
    items = signoff_items(tmp_path, "rail", ["pixel", rail], ["drc"])
    assert items["drc", "pixel"][0] == "pass", items["drc", "pixel"]
    failed = {cell.split("/", 1)[-1] for (_, cell), (status, _) in items.items()
              if cell.startswith(rail) and status == "fail"}
    assert "met1.4" in failed, items
