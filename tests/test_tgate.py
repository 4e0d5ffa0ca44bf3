"""Transmission gate generator tests."""

import pytest

from conftest import drawn_boxes, drawn_labels
from withhold import layout
from withhold.magic import Box
from withhold.primitives.common import FINGERS_MAX, W_MAX, ParameterError
from withhold.primitives.tgate import strip_nets, tgate

SIZES = {"w_n": 1.6, "l_n": 0.45, "fingers_n": 1, "w_p": 4.0, "l_p": 0.4, "fingers_p": 1}
MOST_ODD = FINGERS_MAX if FINGERS_MAX % 2 else FINGERS_MAX - 1


def drawn(**changes):
    return tgate(**{**SIZES, **changes})


# Each limit: a case just past it (refused, the message names the parameter) and one just inside.
LIMITS = [
    ("l_n", 0.445, 0.45, "kit minimum"),
    ("l_p", 0.395, 0.40, "kit minimum"),
    ("w_n", 0.145, 0.15, "model"),
    ("w_p", 0.145, 0.15, "model"),
    ("fingers_n", 0, 1, "odd"),
    ("fingers_p", 0, 1, "odd"),
    ("fingers_n", 2, 3, "odd"),
    ("fingers_p", 2, 3, "odd"),
    ("w_n", W_MAX + 0.005, W_MAX, "over"),
    ("w_p", W_MAX + 0.005, W_MAX, "over"),
    ("fingers_n", MOST_ODD + 2, MOST_ODD, "over"),
    ("fingers_p", MOST_ODD + 2, MOST_ODD, "over"),
]


@pytest.mark.parametrize("name, past, inside, says", LIMITS)
def test_value_past_a_limit_is_refused(name, past, inside, says):
    print(f"{name} = {past}")
    with pytest.raises(ParameterError, match=rf"^{name}: .*{says}"):
        drawn(**{name: past})


@pytest.mark.parametrize("name, past, inside, says", LIMITS)
def test_value_just_inside_a_limit_is_drawn(name, past, inside, says):
    print(f"{name} = {inside}")
    assert drawn(**{name: inside}).tcl


@pytest.mark.parametrize("name, value", [("fingers_n", 1.0), ("fingers_p", "1"), ("fingers_n", True),
                                         ("fingers_p", -1), ("w_n", "2"), ("l_p", float("nan")),
                                         ("w_n", float("inf")), ("w_p", float("inf")), ("l_n", float("inf")),
                                         ("l_p", float("-inf"))])
def test_values_of_the_wrong_kind_are_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^{name}: "):
        drawn(**{name: value})


@pytest.mark.parametrize("name, value", [("w_n", 1.6012), ("l_p", 0.4012)])
def test_off_grid_size_is_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^{name}: .*grid"):
        drawn(**{name: value})


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        tgate(**SIZES, kit="nokit")


# Read the drawing back from the Tcl
def _overlaps(one, other):
    return one.x1 < other.x2 and other.x1 < one.x2 and one.y1 < other.y2 and other.y1 < one.y2


def _devices(tcl):
    """Each device's Activ row and the gates that cross it."""
    found = {}
    for kind, diffusion in (("n", "hvndiff"), ("p", "hvpdiff")):
        row = drawn_boxes(tcl, diffusion)[0]
        gates = [poly for poly in drawn_boxes(tcl, "poly") if poly.x1 > row.x1 and poly.x2 < row.x2 and _overlaps(poly, row)]
        found[kind] = (row, gates)
    return found


@pytest.mark.parametrize("sizes", [
    SIZES,
    {"w_n": 2.2, "l_n": 0.5, "fingers_n": 3, "w_p": 1.5, "l_p": 0.6, "fingers_p": 5},
    {"w_n": 0.15, "l_n": 0.45, "fingers_n": 5, "w_p": 0.2, "l_p": 0.4, "fingers_p": 1},
])
def test_both_devices_are_drawn_at_the_asked_size(sizes):
    placed = tgate(**sizes)
    for kind, (row, gates) in _devices(placed.tcl).items():
        print(f"{kind}: Activ {row.height:.3f} um high, {len(gates)} gates of {gates[0].width:.3f} um")
        assert row.height == pytest.approx(sizes[f"w_{kind}"], abs=1e-6)
        assert len(gates) == sizes[f"fingers_{kind}"]
        assert all(gate.width == pytest.approx(sizes[f"l_{kind}"], abs=1e-6) for gate in gates)
        assert all(gate.y1 < row.y1 and gate.y2 > row.y2 for gate in gates)


@pytest.mark.parametrize("fingers", [1, 3, 5, 7])
def test_strips_are_a_mirror_image_with_a_and_b_exchanged(fingers):
    nets = strip_nets(fingers)
    assert nets.count("A") == nets.count("B")
    assert nets[::-1] == [{"A": "B", "B": "A"}[net] for net in nets]


@pytest.mark.parametrize("sizes", [SIZES, {**SIZES, "fingers_n": 3, "fingers_p": 5}])
def test_drawn_a_and_b_contacts_mirror_about_each_row(sizes):
    """Each via on the A or B bus marks one strip; mirrored about its row, A's land on B's."""
    placed = tgate(**sizes)
    labels = drawn_labels(placed.tcl)
    buses = {net: next(bus for bus in drawn_boxes(placed.tcl, "metal2") if bus.y1 <= labels[net][1].cy <= bus.y2)
             for net in ("A", "B")}
    vias = drawn_boxes(placed.tcl, "via1")
    for kind, (row, _) in _devices(placed.tcl).items():
        xs = {net: sorted(round(via.cx, 3) for via in vias
                          if bus.y1 <= via.cy <= bus.y2 and row.x1 < via.cx < row.x2)
              for net, bus in buses.items()}
        print(f"{kind}: A at {xs['A']}, B at {xs['B']}")
        assert len(xs["A"]) == len(xs["B"]) == (sizes[f"fingers_{kind}"] + 1) // 2
        assert sorted(round(row.x1 + row.x2 - x, 3) for x in xs["A"]) == xs["B"]


def test_every_port_is_labelled_on_metal_in_the_schematic_order():
    placed = layout.CELLS["tg"]()
    labels = drawn_labels(placed.tcl)
    assert list(labels) == "A B CLK CLKB VDD VSS".split()
    assert [layer for layer, _ in labels.values()] == ["metal2"] * 4 + ["metal1"] * 2
    with open(layout.Path(__file__).parent.parent / "schematics" / "tg.spice") as schematic:
        header = next(line for line in schematic if line.startswith(".subckt"))
    assert header.split()[2:] == list(labels)


def _sides(ring):
    bottom, top, left, right = ring
    assert left.y1 == bottom.y2 and left.y2 == top.y1 and right.y1 == bottom.y2 and right.y2 == top.y1
    assert left.x1 == bottom.x1 and right.x2 == bottom.x2 and top.x1 == bottom.x1 and top.x2 == bottom.x2
    return Box(bottom.x1, bottom.y1, top.x2, top.y2)


def test_rings_close_nest_and_share_the_vss_side():
    placed = layout.CELLS["tg"]()
    devices = _devices(placed.tcl)
    ptap = drawn_boxes(placed.tcl, "hvptap")
    ntap = drawn_boxes(placed.tcl, "hvntap")
    wells = drawn_boxes(placed.tcl, "nwell")
    assert len(ptap) == 8 and len(ntap) == 4 and len(wells) == 1
    nmos_ring, outer_ring, well_ring = _sides(ptap[:4]), _sides(ptap[4:]), _sides(ntap)
    well = wells[0]

    # NMOS inside its p+ ring, PMOS inside the n-well ring, the well inside the outer p+ ring
    row_n, row_p = devices["n"][0], devices["p"][0]
    assert nmos_ring.x1 < row_n.x1 and row_n.x2 < nmos_ring.x2 and nmos_ring.y1 < row_n.y1 and row_n.y2 < nmos_ring.y2
    assert well_ring.x1 < row_p.x1 and row_p.x2 < well_ring.x2 and well_ring.y1 < row_p.y1 and row_p.y2 < well_ring.y2
    assert well.x1 < well_ring.x1 and well_ring.x2 < well.x2 and well.y1 < well_ring.y1 and well_ring.y2 < well.y2
    assert outer_ring.x1 < well.x1 and well.x2 < outer_ring.x2 and outer_ring.y1 < well.y1 and well.y2 < outer_ring.y2

    # The NMOS ring's right side is the outer ring's left side, so VSS is one piece of Metal1
    assert ptap[3].x1 == ptap[6].x1 and ptap[3].x2 == ptap[6].x2
    assert not _overlaps(row_n, well)


# Repeatable output
def test_tcl_is_byte_identical(tmp_path):
    one = layout.build("tg", tmp_path / "one", run_magic=False).read_bytes()
    two = layout.build("tg", tmp_path / "two", run_magic=False).read_bytes()
    print(f"tg.tcl: {len(one)} bytes")
    assert one == two
