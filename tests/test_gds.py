import re
import struct
from pathlib import Path

import pytest

from layouts import magic_build

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pixel.toml"

FIRST_MIM = (89, 44)
SECOND_MIM = (97, 44)

# GDSII record types
HEADER, ENDLIB, BOUNDARY, PATH, LAYER, DATATYPE, ENDEL = 0x00, 0x04, 0x08, 0x09, 0x0D, 0x0E, 0x11


class GdsError(Exception):
    pass


def gds_layers(path):
    """(layer, datatype) of every boundary and path in a GDSII stream."""
    data = Path(path).read_bytes()
    layers = set()
    offset = 0
    element = None
    first = True
    while offset < len(data):
        if offset + 4 > len(data):
            raise GdsError(f"{path}: record header cut short at byte {offset}")
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4 or offset + length > len(data):
            raise GdsError(f"{path}: record of {length} bytes at byte {offset} does not fit the file")
        if first and kind != HEADER:
            raise GdsError(f"{path}: not a GDSII stream")
        first = False
        body = data[offset + 4:offset + length]
        if kind in (BOUNDARY, PATH):
            element = {}
        elif kind in (LAYER, DATATYPE) and element is not None:
            element[kind] = struct.unpack(">h", body[:2])[0]
        elif kind == ENDEL and element is not None:
            if LAYER not in element or DATATYPE not in element:
                raise GdsError(f"{path}: element without layer or datatype ending at byte {offset}")
            layers.add((element[LAYER], element[DATATYPE]))
            element = None
        elif kind == ENDLIB:
            return layers
        offset += length
    raise GdsError(f"{path}: no end of library")


def draw(tmp_path, w, l):
    design = tmp_path / "pixel.toml"
    text = re.sub(r"\[capacitor\]\nw = [0-9.]+\nl = [0-9.]+", f"[capacitor]\nw = {w}\nl = {l}", DESIGN.read_text())
    assert f"w = {w}\nl = {l}" in text
    design.write_text(text)
    return magic_build(design, tmp_path) / "gds" / "pixel.gds"


def test_plate_is_the_second_mim_only(tmp_path):
    layers = gds_layers(draw(tmp_path, 7.0, 7.0))
    assert SECOND_MIM in layers
    assert FIRST_MIM not in layers


def test_bare_pixel_has_no_mim(tmp_path):
    layers = gds_layers(draw(tmp_path, 0.0, 0.0))
    assert (68, 20) in layers
    assert SECOND_MIM not in layers and FIRST_MIM not in layers


# the reader

def record(kind, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, 2) + body


def stream(*records):
    return record(HEADER, struct.pack(">h", 600)) + b"".join(records)


ONE_BOUNDARY = (record(BOUNDARY), record(LAYER, struct.pack(">h", 97)), record(DATATYPE, struct.pack(">h", 44)),
                record(ENDEL))


def test_reader_reads_a_boundary(tmp_path):
    path = tmp_path / "one.gds"
    path.write_bytes(stream(*ONE_BOUNDARY, record(ENDLIB)))
    assert gds_layers(path) == {SECOND_MIM}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gds_layers(tmp_path / "none.gds")


@pytest.mark.parametrize("data", [
    b"",
    b"not a gds stream at all",
    stream(*ONE_BOUNDARY),
    stream(*ONE_BOUNDARY, record(ENDLIB))[:-3],
    stream(record(BOUNDARY), record(LAYER, struct.pack(">h", 97)), record(ENDEL), record(ENDLIB)),
    stream(*ONE_BOUNDARY) + struct.pack(">HBB", 2, ENDLIB, 0),
], ids=["empty", "text", "no_end", "cut_short", "no_datatype", "short_record"])
def test_garbled_gds_fails(tmp_path, data):
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    with pytest.raises(GdsError):
        gds_layers(path)
