"""GDS post steps."""

from __future__ import annotations

import argparse
import struct
import sys
from pathlib import Path

# Layers as (layer, datatype)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock around an rppd's poly, body and heads alike (Rppd.d), with gaps under EXTB.b (0.31 um)
# closed the way Magic's own EXTBLOCK rule closes them
ENCLOSURE = 0.18
MERGE = 0.155

# GDS records
BOUNDARY, LAYER, DATATYPE, XY, ENDEL, ENDSTR, ENDLIB, STRNAME = (
    0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100, 0x0700, 0x0400, 0x0606)
MAX_POINTS = 8190


class GdsPostError(RuntimeError):
    pass


def _klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise GdsPostError(f"the klayout Python module is missing ({error}); run with $PYTHON_EXE, "
                           "which has it") from None
    return db


def missing_extblock(path: Path) -> dict[str, list[list[tuple[int, int]]]]:
    """For each structure with an rppd that lacks it, the EXTBlock outlines to add, in database units.

    An rppd is PolyRes under pSD and SalBlock. Each structure is judged on its own shapes, because
    Magic writes a generated device with all its layers in one structure."""
    db = _klayout()
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsPostError(f"{path}: {str(error).splitlines()[0]}") from None
    enclosure = round(ENCLOSURE / layout.dbu)
    merge = round(MERGE / layout.dbu)

    def region(cell, layer_datatype):
        index = layout.find_layer(*layer_datatype)
        return db.Region(cell.shapes(index)) if index is not None else db.Region()

    # Grow each rppd's poly and take away what the structure already has
    found = {}
    for cell in layout.each_cell():
        body = region(cell, POLYRES) & region(cell, PSD) & region(cell, SALBLOCK)
        if body.is_empty():
            continue
        poly = (region(cell, GATPOLY) + region(cell, POLYRES)).merged()
        poly = poly.interacting(body)
        wanted = poly.sized(enclosure).sized(merge).sized(-merge)
        if (wanted - region(cell, EXTBLOCK)).is_empty():
            continue
        wanted = (wanted + region(cell, EXTBLOCK)).merged()
        outlines = []
        for polygon in wanted.each():
            points = [(point.x, point.y) for point in polygon.resolved_holes().each_point_hull()]
            if len(points) > MAX_POINTS:
                raise GdsPostError(f"{path}: an EXTBlock outline in {cell.name} has {len(points)} points")
            outlines.append(points)
        found[cell.name] = sorted(outlines)
    return found


def records(data: bytes, path: Path, error: type[Exception] = GdsPostError):
    """Each record of a GDS file as (offset, length, kind), up to and with ENDLIB.

    The zeros that Magic pads the file with after ENDLIB are not read."""
    offset = 0
    while offset < len(data):
        if len(data) - offset < 4:
            raise error(f"{path}: record header cut short at byte {offset}")
        length, kind = struct.unpack_from(">HH", data, offset)
        if length < 4 or offset + length > len(data):
            raise error(f"{path}: record of {length} bytes at byte {offset} does not fit the file")
        yield offset, length, kind
        if kind == ENDLIB:
            return
        offset += length


def _record(kind: int, payload: bytes = b"") -> bytes:
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def _boundary(points: list[tuple[int, int]]) -> bytes:
    closed = points + points[:1]
    xy = b"".join(struct.pack(">ii", x, y) for x, y in closed)
    return (_record(BOUNDARY) + _record(LAYER, struct.pack(">h", EXTBLOCK[0]))
            + _record(DATATYPE, struct.pack(">h", EXTBLOCK[1])) + _record(XY, xy) + _record(ENDEL))


def add_extblock(path: Path) -> int:
    """Write EXTBlock (111/0) over every rppd of the GDS; return the structures that got it.

    Magic leaves the layer out of its GDS, and without it the kit's decks see no resistor. The new
    boundaries go in before each structure's ENDSTR, so every byte that Magic wrote stays."""
    wanted = missing_extblock(path)
    if not wanted:
        return 0
    data = path.read_bytes()
    out = bytearray()
    name = None
    done = set()
    for offset, length, kind in records(data, path):
        if kind == STRNAME:
            name = data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", "replace")
        if kind == ENDSTR and name in wanted:
            for points in wanted[name]:
                out += _boundary(points)
            done.add(name)
        out += data[offset:offset + length]
        if kind == ENDLIB:
            out += data[offset + length:]
    if done != set(wanted):
        raise GdsPostError(f"{path}: no structure named {', '.join(sorted(set(wanted) - done))}")
    path.write_bytes(bytes(out))
    return len(done)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.gds_post",
                                     description="Add EXTBlock over the rppd resistors of GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            print(f"{path}: EXTBlock added in {add_extblock(path)} structures")
    except GdsPostError as error:
        print(f"withhold.gds_post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
