"""Layout generator tests."""

import re
import struct
import time
from pathlib import Path

import pytest

from conftest import drawn_boxes, drawn_labels
from withhold import layout
from withhold.magic import Box
from withhold.primitives.common import FINGERS_MAX, L_MAX, RING_WIDTH_MAX, W_MAX, ParameterError
from withhold.primitives.diff_pair import centroids, diff_pair, pattern
from withhold.primitives.guard_ring import guard_ring

CASES = Path(__file__).resolve().parent / "cases" / "layout"


# Each limit: a case just past it (refused, the message names the parameter) and one just inside.
@pytest.mark.parametrize("device, l", [("sg13_hv_nmos", 0.445), ("sg13_hv_pmos", 0.395)])
def test_length_under_kit_minimum_is_refused(device, l):
    with pytest.raises(ParameterError, match=r"^l: .*kit minimum"):
        diff_pair(device, w=5.0, l=l, fingers=8)


@pytest.mark.parametrize("device, l", [("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.40)])
def test_length_at_kit_minimum_is_drawn(device, l):
    assert diff_pair(device, w=5.0, l=l, fingers=8).tcl


def test_width_under_model_range_is_refused():
    with pytest.raises(ParameterError, match=r"^w: .*model"):
        diff_pair("sg13_hv_nmos", w=0.145, l=0.5, fingers=8)


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_width_at_model_minimum_is_drawn(device):
    assert diff_pair(device, w=0.15, l=0.5, fingers=4).tcl


@pytest.mark.parametrize("fingers", [2, 6, 7, 0, -4, 8.0, "8", True])
def test_finger_count_the_pattern_cannot_use_is_refused(fingers):
    with pytest.raises(ParameterError, match=r"^fingers: "):
        diff_pair("sg13_hv_nmos", w=5.0, l=0.5, fingers=fingers)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_finger_counts_the_pattern_uses(fingers):
    assert diff_pair("sg13_hv_nmos", w=5.0, l=0.5, fingers=fingers).tcl


@pytest.mark.parametrize("name", ["w", "l"])
@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
def test_width_or_length_that_is_no_finite_number_is_refused(name, value):
    print(f"{name} = {value}")
    with pytest.raises(ParameterError, match=rf"^{name}: .*not a length"):
        diff_pair("sg13_hv_nmos", **{"w": 5.0, "l": 0.5, name: value}, fingers=8)


def test_width_over_the_largest_is_refused():
    with pytest.raises(ParameterError, match=r"^w: .*over"):
        diff_pair("sg13_hv_nmos", w=W_MAX + 0.005, l=0.5, fingers=8)


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_width_at_the_largest_is_drawn(device):
    assert diff_pair(device, w=W_MAX, l=0.5, fingers=4).tcl


def test_length_past_the_longest_is_refused():
    with pytest.raises(ParameterError, match=r"^l: .*over"):
        diff_pair("sg13_hv_nmos", w=5.0, l=L_MAX + 0.005, fingers=4)
    assert diff_pair("sg13_hv_nmos", w=5.0, l=L_MAX, fingers=4).tcl


@pytest.mark.parametrize("around", [Box(0, 0, float("nan"), 5), Box(0, 0, float("inf"), 5),
                                    Box(-float("inf"), 0, 5, 5)])
def test_ring_around_a_box_with_no_finite_edge_is_refused(around):
    print(f"around {around}")
    with pytest.raises(ParameterError, match=r"^around: .*not a finite length"):
        guard_ring("ptap", around)


def test_finger_count_over_the_largest_is_refused():
    at = FINGERS_MAX // 4 * 4
    for fingers in (at + 4, 10 ** 6):
        print(f"fingers = {fingers}")
        with pytest.raises(ParameterError, match=r"^fingers: .*over"):
            diff_pair("sg13_hv_nmos", w=5.0, l=0.5, fingers=fingers)


def test_finger_count_at_the_largest_is_drawn():
    assert diff_pair("sg13_hv_nmos", w=5.0, l=0.5, fingers=FINGERS_MAX // 4 * 4).tcl


def test_unknown_device_is_refused():
    with pytest.raises(ParameterError, match=r"^device: 'sg13_hv_xmos'"):
        diff_pair("sg13_hv_xmos", w=5.0, l=0.5, fingers=8)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        diff_pair("sg13_hv_nmos", w=5.0, l=0.5, fingers=8, kit="nokit")


def test_off_grid_length_is_refused():
    with pytest.raises(ParameterError, match=r"^l: .*grid"):
        diff_pair("sg13_hv_nmos", w=5.0, l=0.5012, fingers=8)


def test_ring_width_limit():
    with pytest.raises(ParameterError, match=r"^width: "):
        guard_ring("ptap", Box(0, 0, 5, 5), width=0.295)
    assert guard_ring("ptap", Box(0, 0, 5, 5), width=0.30).tcl


def test_ring_width_over_the_largest_is_refused():
    with pytest.raises(ParameterError, match=r"^width: .*over"):
        guard_ring("ptap", Box(0, 0, 5, 5), width=RING_WIDTH_MAX + 0.005)
    assert guard_ring("nwell", Box(0, 0, 5, 5), width=RING_WIDTH_MAX).tcl


@pytest.mark.parametrize("width", [float("nan"), float("inf"), float("-inf"), "0.36", None, True])
def test_ring_width_that_is_no_length_is_refused(width):
    print(f"width = {width!r}")
    with pytest.raises(ParameterError, match=r"^width: .*not a length"):
        guard_ring("ptap", Box(0, 0, 5, 5), width=width)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ParameterError, match=r"^kind: 'pwell'"):
        guard_ring("pwell", Box(0, 0, 5, 5))


def test_bad_parameter_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setitem(layout.CELLS, "bad_dp", lambda: diff_pair("sg13_hv_nmos", w=5.0, l=0.4, fingers=8, name="bad_dp"))
    with pytest.raises(ParameterError, match=r"^l: "):
        layout.build("bad_dp", tmp_path)
    assert list(tmp_path.rglob("*")) == []


def test_unknown_cell_is_refused(tmp_path):
    assert layout.main(["no_such_cell", "--out", str(tmp_path), "--tcl-only"]) == 2
    assert list(tmp_path.rglob("*")) == []


# The pattern and the drawn row.
@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_pattern_centroids_are_equal(fingers):
    roles = pattern(fingers)
    assert roles[0] == roles[-1] == "D"
    assert roles.count("A") == roles.count("B") == fingers
    found = centroids(roles)
    assert found["A"] == pytest.approx(found["B"])
    assert found["A"] == pytest.approx((len(roles) - 1) / 2)


def test_centroids_tell_a_lopsided_pattern():
    assert centroids(["D", "A", "A", "B", "B", "D"])["A"] != pytest.approx(centroids(["D", "A", "A", "B", "B", "D"])["B"])


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_drawn_gate_vias_share_one_centroid(device):
    """Read the gates back from the Tcl: each via on the INP or INN bus marks one finger of that side."""
    placed = diff_pair(device, w=5.0, l=0.5, fingers=8)
    buses = {box.cy: box for box in drawn_boxes(placed.tcl, "metal2")}
    labels = drawn_labels(placed.tcl)
    rows = {net: next(bus for bus in buses.values() if bus.y1 <= labels[net][1].cy <= bus.y2) for net in ("INP", "INN")}
    vias = drawn_boxes(placed.tcl, "via1")
    xs = {net: [via.cx for via in vias if row.y1 <= via.cy <= row.y2] for net, row in rows.items()}
    assert len(xs["INP"]) == len(xs["INN"]) == 8
    diffusion = drawn_boxes(placed.tcl, "hvndiff" if device.endswith("nmos") else "hvpdiff")[0]
    for net in ("INP", "INN"):
        assert sum(xs[net]) / 8 == pytest.approx(diffusion.cx, abs=0.003)


def test_every_port_is_labelled_on_metal():
    for cell, ports in (("dp_n", "INP INN DP DN TAIL VSS"), ("dp_p", "INP INN DP DN TAIL VDD VSS")):
        placed = layout.CELLS[cell]()
        labels = drawn_labels(placed.tcl)
        assert list(labels) == ports.split()
        assert all(layer.startswith("metal") for layer, _ in labels.values())


def test_rings_close_and_nest():
    placed = layout.CELLS["dp_p"]()
    wells = drawn_boxes(placed.tcl, "nwell")
    assert len(wells) == 1
    ntap = drawn_boxes(placed.tcl, "hvntap")
    ptap = drawn_boxes(placed.tcl, "hvptap")
    assert len(ntap) == len(ptap) == 4
    for ring in (ntap, ptap):
        bottom, top, left, right = ring
        assert left.y1 == bottom.y2 and left.y2 == top.y1 and right.y1 == bottom.y2 and right.y2 == top.y1
        assert left.x1 == bottom.x1 and right.x2 == bottom.x2
    well = wells[0]
    assert all(well.x1 < box.x1 and box.x2 < well.x2 and well.y1 < box.y1 and box.y2 < well.y2 for box in ntap)
    assert all(not (well.x1 < box.cx < well.x2 and well.y1 < box.cy < well.y2) for box in ptap)


# Repeatable output
def test_tcl_is_byte_identical(tmp_path):
    one = layout.build("dp_n", tmp_path / "one", run_magic=False).read_bytes()
    two = layout.build("dp_n", tmp_path / "two", run_magic=False).read_bytes()
    assert one == two


def test_mag_and_gds_are_byte_identical(tmp_path):
    first = layout.build("dp_p", tmp_path / "one").read_bytes()
    # Magic's own access date would move with the clock: make sure the second build is a later second
    time.sleep(1.1)
    second = layout.build("dp_p", tmp_path / "two").read_bytes()
    assert first == second
    assert re.search(rb"(?m)^timestamp 1$", first)
    gds = [(tmp_path / run / "gds" / "dp_p.gds").read_bytes() for run in ("one", "two")]
    assert gds[0] == gds[1]
    dates = _dates(gds[0])
    assert [kind for kind, _ in dates] == [0x0102, 0x0502]
    for _, shorts in dates:
        assert shorts == (70, 1, 1, 0, 0, 1) * 2


def _dates(data):
    found, offset = [], 0
    while offset < len(data):
        length, kind = struct.unpack_from(">HH", data, offset)
        if kind in (0x0102, 0x0502):
            found.append((kind, struct.unpack_from(">12H", data, offset + 4)))
        if kind == 0x0400:
            break
        offset += length
    return found


def _record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def _library(first, second, end=True):
    dates = struct.pack(">12H", *first, *second)
    body = _record(0x0002, b"\x02\x58") + _record(0x0102, dates) + _record(0x0502, dates) + _record(0x0700)
    return body + (_record(0x0400) + b"\0" * 6 if end else b"")


@pytest.mark.parametrize("first, second", [((70, 1, 1, 0, 0, 1), (126, 12, 22, 22, 9, 38)),
                                           ((126, 12, 22, 22, 9, 38), (70, 1, 1, 0, 0, 1))])
def test_second_date_takes_the_first(tmp_path, first, second):
    path = tmp_path / "cell.gds"
    path.write_bytes(_library(first, second))
    assert layout.fix_gds_dates(path) == 2
    assert _dates(path.read_bytes()) == [(0x0102, first * 2), (0x0502, first * 2)]


@pytest.mark.parametrize("damage, says", [
    (lambda data: data[:-10], "no ENDLIB"),
    (lambda data: data[:40], "does not fit"),
    (lambda data: data[:7], "cut short|does not fit"),
    (lambda data: b"", "no ENDLIB"),
    (lambda data: data[:6] + struct.pack(">HH", 26, 0x0102) + data[10:], "not 28"),
    (lambda data: data[:6] + struct.pack(">HH", 2, 0x0102) + data[10:], "does not fit"),
])
def test_garbled_gds_is_refused(tmp_path, damage, says):
    path = tmp_path / "cell.gds"
    path.write_bytes(damage(_library((70, 1, 1, 0, 0, 1), (126, 1, 1, 0, 0, 0))))
    with pytest.raises(layout.GdsError, match=says):
        layout.fix_gds_dates(path)


def test_gds_without_dated_records_is_refused(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(_record(0x0002, b"\x02\x58") + _record(0x0400))
    with pytest.raises(layout.GdsError, match="no BGNLIB"):
        layout.fix_gds_dates(path)


# Magic's error lines and time-out
@pytest.mark.parametrize("cell", list(layout.CELLS))
def test_every_cell_builds_with_no_error_line(tmp_path, cell):
    made = layout.build(cell, tmp_path)
    log = (tmp_path / "tcl" / f"{cell}.magic.log").read_text()
    assert made.is_file() and (tmp_path / "gds" / f"{cell}.gds").is_file()
    assert "withhold: magic drc" in log


@pytest.mark.parametrize("case, says", [
    ("bad_layer", "Unrecognized layer: nosuchlayer"),
    ("bad_command", 'invalid command name "pant"'),
    ("bad_label_layer", "Unknown layer: metal9"),
    ("bad_coordinate", 'Unknown coordinate type at ",5um"'),
    ("small_contact", "1 problems occurred"),
    ("garbled", 'missing "'),
    ("missing", "couldn't read file"),
])
def test_error_line_of_magic_fails_the_build(tmp_path, case, says):
    print(f"drawing tests/cases/layout/{case}.tcl")
    with pytest.raises(layout.MagicError, match=rf"^{case}: Magic reported .*{re.escape(says)}"):
        layout.draw(case, CASES / f"{case}.tcl", tmp_path)
    assert says in (tmp_path / "tcl" / f"{case}.magic.log").read_text()
    assert not list((tmp_path / "mag").iterdir()) and not list((tmp_path / "gds").iterdir())


def test_new_cell_notice_is_no_error():
    print("reading the notice of a new cell")
    stderr = "Cell dp_n couldn't be read\nNo such file or directory\n"
    assert layout.magic_errors("dp_n", "withhold: magic drc 0\n", stderr) == []
    assert layout.magic_errors("tg", "", stderr) == stderr.splitlines()
    assert layout.magic_errors("dp_n", "2 problems occurred.  See feedback entries.\n", "") != []


def test_time_out_is_named_and_keeps_the_log(tmp_path):
    print("drawing tests/cases/layout/hangs.tcl with a time-out of 5 s")
    with pytest.raises(layout.MagicTimeout, match=r"^hangs: Magic ran past its time-out of 5 s"):
        layout.draw("hangs", CASES / "hangs.tcl", tmp_path, timeout=5)
    assert "hangs.tcl\" from command line" in (tmp_path / "tcl" / "hangs.magic.log").read_text()
    assert not list((tmp_path / "mag").iterdir())


def test_tiny_time_out_fails_a_real_cell(tmp_path):
    print("drawing dp_n, then again with a time-out of 10 ms")
    assert layout.main(["dp_n", "--out", str(tmp_path)]) == 0
    with pytest.raises(layout.MagicTimeout, match=r"^dp_n: "):
        layout.build("dp_n", tmp_path, timeout=0.01)
    assert (tmp_path / "tcl" / "dp_n.magic.log").is_file()
    assert not (tmp_path / "mag" / "dp_n.mag").exists() and not (tmp_path / "gds" / "dp_n.gds").exists()
