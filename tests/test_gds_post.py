"""GDS post step tests."""

from __future__ import annotations

import struct

import pytest

from withhold import gds_post
from withhold.gds_post import GdsPostError, add_extblock, missing_extblock
from withhold.lvs_klayout import klayout_db


def write_gds(path, bars, gap=0.48, rppd=True, extblock=None):
    """A top cell that places a cell of `bars` vertical 0.5 um rppd bars, `gap` apart, each with a
    GatPoly head at both ends."""
    db = klayout_db()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("device")

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    for k in range(bars):
        x = k * (0.5 + gap)
        box(device, (128, 0), x, 0, x + 0.5, 5)
        box(device, (5, 0), x, -0.43, x + 0.5, 0)
        box(device, (5, 0), x, 5, x + 0.5, 5.43)
        box(device, (14, 0), x - 0.18, -0.61, x + 0.68, 5.61)
        if rppd:
            box(device, (28, 0), x - 0.2, -0.2, x + 0.7, 5.2)
    if extblock:
        box(device, (111, 0), *extblock)
    box(top, (8, 0), -2, -2, 0, 0)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(3, 4))))
    layout.write(str(path))
    return path


def extblock(path, cell_name):
    db = klayout_db()
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(111, 0)
    cell = layout.cell(cell_name)
    return db.Region(cell.shapes(index)) if index is not None else db.Region(), layout


def records(data):
    found, offset = [], 0
    while offset < len(data):
        length, kind = struct.unpack_from(">HH", data, offset)
        found.append(data[offset:offset + length])
        offset += length
        if kind == 0x0400:
            break
    return found


def test_extblock_goes_into_the_resistors_structure_alone(tmp_path):
    path = write_gds(tmp_path / "one.gds", bars=1)
    before = path.read_bytes()
    assert add_extblock(path) == 1
    region, layout = extblock(path, "device")
    assert region.count() == 1
    # the poly from y -0.43 to 5.43, 0.18 um around
    assert region.bbox().to_dtype(layout.dbu) == klayout_db().DBox(-0.18, -0.61, 0.68, 5.61)
    assert extblock(path, "top")[0].is_empty()

    # Every record written before is kept, and one EXTBlock boundary comes in before the ENDSTR
    old, new = records(before), records(path.read_bytes())
    start = next(k for k in range(len(old)) if old[k] != new[k])
    inserted = new[start:start + len(new) - len(old)]
    assert new[:start] + new[start + len(inserted):] == old
    assert old[start] == b"\x00\x04\x07\x00"
    assert [struct.unpack_from(">H", record, 2)[0] for record in inserted] == [0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100]
    assert struct.unpack_from(">h", inserted[1], 4)[0] == 111


@pytest.mark.parametrize("gap, pieces", [(0.48, 1), (0.66, 1), (0.68, 2)])
def test_gaps_under_extb_b_are_closed(tmp_path, gap, pieces):
    """Bars 0.66 um apart leave 0.30 um between their EXTBlock, under EXTB.b, which is closed; 0.68
    leaves 0.32 um, which stays."""
    path = write_gds(tmp_path / "bars.gds", bars=2, gap=gap)
    add_extblock(path)
    region, _ = extblock(path, "device")
    print(f"gap {gap} um: {region.count()} EXTBlock piece(s)")
    assert region.count() == pieces


def test_second_run_changes_nothing(tmp_path):
    path = write_gds(tmp_path / "one.gds", bars=3)
    assert add_extblock(path) == 1
    once = path.read_bytes()
    assert add_extblock(path) == 0
    assert path.read_bytes() == once


def test_extblock_short_of_the_resistor_is_completed(tmp_path):
    path = write_gds(tmp_path / "short.gds", bars=1, extblock=(-0.18, -0.61, 0.68, 3.0))
    assert add_extblock(path) == 1
    region, layout = extblock(path, "device")
    assert region.merged().count() == 1
    assert region.merged().bbox().to_dtype(layout.dbu).top == pytest.approx(5.61)


def test_file_without_rppd_is_left_alone(tmp_path):
    """PolyRes without SalBlock is no rppd."""
    path = write_gds(tmp_path / "none.gds", bars=2, rppd=False)
    before = path.read_bytes()
    assert missing_extblock(path) == {}
    assert add_extblock(path) == 0
    assert path.read_bytes() == before


@pytest.mark.parametrize("damage, says", [
    (lambda data: b"", "read|stream|format|GDS"),
    (lambda data: b"not a gds file at all", "read|stream|format|GDS|record"),
    (lambda data: data[:len(data) // 2], "read|stream|format|GDS|record|end"),
])
def test_garbled_file_fails(tmp_path, damage, says):
    path = write_gds(tmp_path / "bad.gds", bars=1)
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(GdsPostError, match=says):
        add_extblock(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(GdsPostError, match="no_such.gds"):
        add_extblock(tmp_path / "no_such.gds")


def test_command_reports_each_file(tmp_path, capsys):
    path = write_gds(tmp_path / "one.gds", bars=1)
    assert gds_post.main([str(path)]) == 0
    assert "EXTBlock added in 1 structures" in capsys.readouterr().out
    assert gds_post.main([str(tmp_path / "no_such.gds")]) == 2
