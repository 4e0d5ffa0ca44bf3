"""Folded rppd resistor tests."""

from __future__ import annotations

import re
import time

import pytest

from conftest import ROOT, drawn_boxes, drawn_labels
from withhold import layout, lvs_klayout
from withhold.magic import Box, Placed, Tcl
from withhold.primitives.common import RES_LENGTH_MAX, RES_SEGMENTS_MAX, W_MAX, ParameterError
from withhold.primitives.resistor import CLEARANCE, SPACING, Rppd, rppd_resistors

X = Rppd(w=0.5, l=10.095, segments=8)
Y = Rppd(w=0.5, l=10.725, segments=8)


def drawable(w: float, segments: int, near: float) -> float:
    """The l nearest `near` whose drawn segment lands on the 10 nm grid."""
    offset = (2 * w * (segments - 1) - 2 * CLEARANCE) / segments
    return round(round((near + offset) / 0.01) * 0.01 - offset, 9)


def drawn(**changes) -> Placed:
    sizes = {"w": 0.5, "segments": 2} | changes
    if "l" not in sizes:
        sizes["l"] = drawable(sizes["w"], sizes["segments"], 2.0) if sizes["segments"] else 2.0
    return rppd_resistors({"R": Rppd(**sizes)})


# Each limit: a case just past it (refused, the message names the parameter) and one just inside.
LIMITS = [
    ("w", 0.49, 0.50, "under 0.5 um"),
    ("w", W_MAX + 0.01, W_MAX, "over"),
    ("segments", 0, 2, "even count"),
    ("segments", RES_SEGMENTS_MAX + 2, RES_SEGMENTS_MAX, "over"),
    ("l", 0.99, 1.0, "under 1.0 um"),
    ("l", RES_LENGTH_MAX + 0.01, RES_LENGTH_MAX, "over"),
]


@pytest.mark.parametrize("name, past, inside, says", LIMITS)
def test_value_past_a_limit_is_refused(name, past, inside, says):
    print(f"{name} = {past}")
    with pytest.raises(ParameterError, match=rf"^resistors: R has {name}={past}.*{says}"):
        drawn(**{name: past})


@pytest.mark.parametrize("name, past, inside, says", LIMITS)
def test_value_just_inside_a_limit_is_drawn(name, past, inside, says):
    print(f"{name} = {inside}")
    assert drawn(**{name: inside}).tcl


@pytest.mark.parametrize("name, value", [("w", float("nan")), ("w", float("inf")), ("w", "0.5"), ("w", None),
                                         ("w", True), ("l", float("-inf")), ("l", float("nan")), ("l", "10")])
def test_sizes_that_are_no_length_are_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^resistors: R has {name}=.*not a length"):
        rppd_resistors({"R": Rppd(**{"w": 0.5, "l": 1.3, "segments": 2, name: value})})


@pytest.mark.parametrize("segments", [1, 3, 7, -2, 2.0, "8", True, None])
def test_segment_count_that_is_no_even_whole_number_is_refused(segments):
    with pytest.raises(ParameterError, match=r"^resistors: R has segments=.*even count"):
        rppd_resistors({"R": Rppd(w=0.5, l=1.3, segments=segments)})


def test_width_off_the_grid_is_refused():
    with pytest.raises(ParameterError, match=r"^resistors: R has w=0.505 um, off the 10 nm grid"):
        rppd_resistors({"R": Rppd(w=0.505, l=1.3, segments=2)})


def test_length_whose_segments_fall_off_the_grid_names_the_nearest_drawable():
    with pytest.raises(ParameterError, match=r"^resistors: X has l=10.1 um, which draws segments of 10.9250 um, "
                                             r"off the 10 nm grid; l=10.0950 or 10.1050 um can be drawn"):
        rppd_resistors({"X": Rppd(w=0.5, l=10.1, segments=8)})
    for l in (10.095, 10.105):
        assert rppd_resistors({"X": Rppd(w=0.5, l=l, segments=8)}).tcl


@pytest.mark.parametrize("key", ["x", "1X", "", "X-1", 5, None])
def test_name_that_cannot_make_ports_is_refused(key):
    with pytest.raises(ParameterError, match=r"^resistors: .* can't name a resistor"):
        rppd_resistors({key: X})


def test_ports_that_would_take_the_body_net_are_refused():
    with pytest.raises(ParameterError, match=r"^resistors: X's ports would take the body net XB"):
        rppd_resistors({"X": X}, body_net="XB")


@pytest.mark.parametrize("body_net", ["vss", "", None, "V SS"])
def test_body_net_that_is_no_port_name_is_refused(body_net):
    with pytest.raises(ParameterError, match=r"^body_net: "):
        rppd_resistors({"X": X}, body_net=body_net)


@pytest.mark.parametrize("resistors", [{}, None, [("X", X)], {"X": (0.5, 10.095, 8)}])
def test_resistors_of_the_wrong_kind_are_refused(resistors):
    with pytest.raises(ParameterError, match=r"^resistors: "):
        rppd_resistors(resistors)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        rppd_resistors({"X": X}, kit="nokit")


# Lengths of one fold, counted by hand for bias_ws's XRX: 8 segments of 10.095 um, 7 bends
def test_lengths_of_a_fold_by_hand():
    # 10.095 + (2 x 0.5 x 7 - 2 x 0.2) / 8 = 10.92
    assert X.drawn == 10.92
    # Magic: 8 x 10.92 + 2 x 0.2 + 7 x 0.48 of body at 0.5 um width
    assert X.extracted == pytest.approx(91.12, abs=1e-9)
    # the deck: the end segment's inner edge, 10.92 + 0.2 - 0.5, plus w
    assert X.deck == pytest.approx(11.12, abs=1e-9)
    assert X.spice() == "w=0.5u l=10.095u b=7 ps=0.48u"


def test_schematic_holds_the_drawn_resistors():
    """Each rppd of res_bias.spice has the generator's w, l, bends and ps, and the total that
    signoff's lvs sets against Magic's l, (b + 1) l + b (ps + 2 w), equals Magic's l exactly."""
    text = (ROOT / "schematics" / "res_bias.spice").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XR") and "rppd" in words:
            parameters = dict(word.split("=") for word in words[5:])
            found[words[0][2:]] = parameters
    assert set(found) == {"X", "Y"}
    for key, each in (("X", X), ("Y", Y)):
        parameters = found[key]
        print(f"XR{key}: {parameters}")
        assert parameters == {"w": f"{each.w:g}u", "l": f"{each.l:g}u", "b": str(each.bends), "ps": f"{SPACING:g}u"}
        total = (each.bends + 1) * each.l + each.bends * (SPACING + 2 * each.w)
        assert total == pytest.approx(each.extracted, abs=1e-9)
    source = layout.CELLS["res_bias"]().tcl
    for key, each in (("X", X), ("Y", Y)):
        assert f"rppd {each.spice()}, drawn as 8 segments of {each.drawn} um" in source


# The drawing, read back from the Tcl
def test_each_resistor_is_drawn_by_the_kit_generator_with_bar_0():
    tcl = layout.CELLS["res_bias"]().tcl
    calls = [line for line in tcl.splitlines() if line.startswith("magic::gencell")]
    assert calls == [
        "magic::gencell sg13g2::rppd XRX w 0.5 l 10.92 nx 8 snake 1 m 1 bar 0 guard 0 vias 0 doports 0",
        "magic::gencell sg13g2::rppd XRY w 0.5 l 11.55 nx 8 snake 1 m 1 bar 0 guard 0 vias 0 doports 0"]


def test_a_repeated_resistor_is_drawn_once_and_placed_again():
    tcl = rppd_resistors({"A": X, "B": Y, "C": X}).tcl
    assert sum(line.startswith("magic::gencell") for line in tcl.splitlines()) == 2
    assert "getcell $cell_A 0\nidentify XRC" in tcl


def test_ports_are_labelled_in_the_schematics_order():
    placed = layout.CELLS["res_bias"]()
    labels = drawn_labels(placed.tcl)
    schematic = (ROOT / "schematics" / "res_bias.spice").read_text()
    ports = next(line for line in schematic.splitlines() if line.startswith(".subckt")).split()[2:]
    assert list(labels) == ports == ["XA", "XB", "YA", "YB", "VSS"]
    assert [layer for layer, _ in labels.values()] == ["metal2"] * 4 + ["metal1"]
    assert [port.name for port in placed.ports] == ports


def test_whole_buses_are_anchors_and_each_end_lands_on_its_own():
    """Follow each Metal1 strap from its via on a bus up to the end segment that it serves."""
    placed = layout.CELLS["res_bias"]()
    buses = {name: placed.anchors[name] for name in ("XA", "XB", "YA", "YB")}
    for name, bus in buses.items():
        port = next(port for port in placed.ports if port.name == name)
        assert port.layer == "metal2" and bus.x1 <= port.box.x1 and port.box.x2 <= bus.x2
        assert port.box.y1 == bus.y1 and port.box.y2 == bus.y2
    assert {bus for bus in drawn_boxes(placed.tcl, "metal2")} == set(buses.values())

    # End segment centres: X from 0, Y one resistor and a 1 um gap further
    pitch = 0.5 + SPACING
    width = 7 * pitch + 0.5
    ends = {"XA": 0.25, "XB": 7 * pitch + 0.25, "YA": width + 1.0 + 0.25, "YB": width + 1.0 + 7 * pitch + 0.25}
    vias = drawn_boxes(placed.tcl, "via1")
    straps = drawn_boxes(placed.tcl, "metal1")
    assert len(vias) == 4
    for name, x in ends.items():
        bus = buses[name]
        via = next(via for via in vias if bus.y1 < via.cy < bus.y2)
        print(f"{name}: via at x {via.cx:.3f}, end segment at {x:.3f}")
        assert via.cx == pytest.approx(x, abs=1e-6)
        strap = next(box for box in straps if box.x1 < via.cx < box.x2 and box.y1 <= via.y1 and via.y2 <= box.y2)
        # the strap reaches the contact head, which sits 0.15 um over the resistor's bottom
        assert strap.y2 == pytest.approx(0.23)


def test_mend_lies_on_the_last_segment_between_contact_and_body():
    tcl = layout.CELLS["res_bias"]().tcl
    # in the generated cell, centred: XRX is 7.36 um wide and 10.92 + 0.63 um high
    assert "load $cell_X\nbox 3.180um -5.625um 3.680um -5.345um\npaint poly\n" in tcl
    assert "load $cell_Y\nbox 3.180um -5.940um 3.680um -5.660um\npaint poly\n" in tcl


def test_ring_surrounds_everything_and_carries_the_body():
    placed = layout.CELLS["res_bias"]()
    taps = drawn_boxes(placed.tcl, "hvptap")
    assert len(taps) == 4
    inner = Box(taps[2].x2, taps[0].y2, taps[3].x1, taps[1].y1)
    core = placed.anchors["core"]
    assert inner.x1 < core.x1 and core.x2 < inner.x2 and inner.y1 < core.y1 and core.y2 < inner.y2
    assert placed.ports[-1].name == "VSS" and placed.ports[-1].layer == "metal1"
    assert placed.outline.width == pytest.approx(17.84) and placed.outline.height == pytest.approx(17.6)


def test_tcl_is_byte_identical(tmp_path):
    one = layout.build("res_bias", tmp_path / "one", run_magic=False).read_bytes()
    two = layout.build("res_bias", tmp_path / "two", run_magic=False).read_bytes()
    assert one == two


# The drawing, as Magic writes it
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("res_bias")
    layout.build("res_bias", out)
    return out


def _structures(path):
    db = lvs_klayout.klayout_db()
    gds = db.Layout()
    gds.read(str(path))
    return db, gds


def test_each_resistor_is_one_piece_of_poly_between_two_contacts(built):
    db, gds = _structures(built / "gds" / "res_bias.gds")
    unit = gds.dbu

    def region(cell, layer):
        index = gds.find_layer(layer, 0)
        return db.Region(cell.shapes(index)) if index is not None else db.Region()

    cells = [cell for cell in gds.each_cell() if not region(cell, 128).is_empty()]
    assert len(cells) == 2
    lengths = []
    for cell in cells:
        poly = (region(cell, 5) + region(cell, 128)).merged()
        contacts = region(cell, 6)
        print(f"{cell.name}: {poly.count()} piece(s) of poly, {contacts.count()} contacts")
        assert poly.count() == 1, "the far end must be joined to its contact head"
        assert contacts.count() == 2 and (contacts - poly).is_empty()
        body = region(cell, 128).merged()
        lengths.append(round(body.area() * unit * unit / 0.5, 6))

        # EXTBlock over the body and the heads, 0.18 um beyond
        assert (poly.sized(round(0.18 / unit)) - region(cell, 111)).is_empty()
    assert sorted(lengths) == [X.extracted, Y.extracted]


def test_two_builds_give_the_same_bytes(built, tmp_path):
    time.sleep(1.1)
    layout.build("res_bias", tmp_path)
    for folder in ("mag", "gds"):
        names = sorted(path.name for path in (built / folder).iterdir())
        assert names == sorted(path.name for path in (tmp_path / folder).iterdir())
        for name in names:
            assert (built / folder / name).read_bytes() == (tmp_path / folder / name).read_bytes(), name
    assert re.search(rb"(?m)^timestamp 1$", (built / "mag" / "res_bias.mag").read_bytes())


def test_block_that_places_res_bias_gets_extblock_in_its_structures(built, monkeypatch):
    """A block's GDS holds res_bias and its generated cells, and the runner marks every one."""
    tcl = Tcl()
    tcl.instance("res_bias", "XRES1", (0.0, 0.0))
    tcl.instance("res_bias", "XRES2", (20.0, 0.0))
    monkeypatch.setitem(layout.CELLS, "res_block", lambda: Placed("res_block", tcl.text(), [], Box(0, 0, 38, 18)))
    layout.build("res_block", built)
    db, gds = _structures(built / "gds" / "res_block.gds")
    extblock = gds.find_layer(111, 0)
    marked = sorted(cell.name for cell in gds.each_cell() if not cell.shapes(extblock).is_empty())
    print(f"EXTBlock in {marked}")
    assert len(marked) == 2 and all(name.startswith("rppd_") for name in marked)
