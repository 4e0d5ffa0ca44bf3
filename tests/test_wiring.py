"""Block wiring tests."""

from pathlib import Path

import pytest

from withhold import layout
from withhold.blocks.wiring import CUT, SPACE, Wiring, WiringError, painted
from withhold.lvs_klayout import klayout_db
from withhold.magic import ORIENTATIONS, Box, Placed, Tcl, Transform

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
METAL3 = (30, 0)                         # GDS layer of Metal3 in the kit


# Transform, by hand: the child's point (1, 2) and box (1, 2)-(3, 4.5), placed at (10, 5)
HAND = {
    "0": ((11.0, 7.0), Box(11.0, 7.0, 13.0, 9.5)),
    "h": ((9.0, 7.0), Box(7.0, 7.0, 9.0, 9.5)),
    "v": ((11.0, 3.0), Box(11.0, 0.5, 13.0, 3.0)),
    "180": ((9.0, 3.0), Box(7.0, 0.5, 9.0, 3.0)),
}


@pytest.mark.parametrize("orientation", list(HAND))
def test_transform_by_hand(orientation):
    transform = Transform(10.0, 5.0, orientation)
    point, box = HAND[orientation]
    print(f"{orientation}: {transform.point(1.0, 2.0)}, {transform.box(Box(1.0, 2.0, 3.0, 4.5))}")
    assert transform.point(1.0, 2.0) == point
    assert transform.box(Box(1.0, 2.0, 3.0, 4.5)) == box


def test_hand_values_cover_every_orientation():
    assert set(HAND) == set(ORIENTATIONS)


@pytest.mark.parametrize("orientation", ["90", "270", "H", "", None, "0 "])
def test_unknown_orientation_is_refused(orientation):
    print(f"orientation {orientation!r}")
    with pytest.raises(ValueError, match=r"^orientation .* is not one of 0, h, v, 180"):
        Transform(1.0, 2.0, orientation)
    tcl = Tcl()
    with pytest.raises(ValueError, match=r"^orientation .* is not one of 0, h, v, 180"):
        tcl.instance("child", "xchild", (1.0, 2.0), orientation)
    assert tcl.lines == []
    with pytest.raises(ValueError, match=r"^orientation "):
        Wiring().place(Placed("child", "", [], Box(0, 0, 1, 1)), "xchild", 1.0, 2.0, orientation)


def test_instance_lines():
    tcl = Tcl()
    tcl.instance("child", "xchild", (1.0, -2.5), "h")
    assert tcl.lines == ["box 1.000um -2.500um 1.000um -2.500um",
                         "getcell child h child 0 0 parent 1.000um -2.500um", "identify xchild"]


# painted() on the cells of tests/cases/wiring
def _case(name, folder=CASES):
    return Placed(name, (folder / f"{name}.tcl").read_text(), [], Box(0, 0, 1, 1))


CELLS = {name: (lambda name=name: _case(name)) for name in ("wiring_child", "wiring_parent", "wiring_top")}
PARENT_METAL3 = [Box(0.0, 0.0, 2.0, 1.0), Box(11.0, 22.0, 13.0, 24.5), Box(17.0, 22.0, 19.0, 24.5),
                 Box(31.0, 15.5, 33.0, 18.0), Box(37.0, 15.5, 39.0, 18.0)]
TOP_METAL3 = [Box(58.0, 59.0, 60.0, 60.0), Box(47.0, 35.5, 49.0, 38.0), Box(41.0, 35.5, 43.0, 38.0),
              Box(27.0, 42.0, 29.0, 44.5), Box(21.0, 42.0, 23.0, 44.5)]


def test_painted_reads_a_parent_and_its_mirrored_children():
    found = painted(CELLS["wiring_parent"](), "metal3", CELLS)
    print(f"parent metal3: {found}")
    assert found == PARENT_METAL3
    assert painted(CELLS["wiring_parent"](), "metal2", CELLS) == [
        Box(10.0, 20.0, 14.0, 21.0), Box(16.0, 20.0, 20.0, 21.0), Box(30.0, 19.0, 34.0, 20.0),
        Box(36.0, 19.0, 40.0, 20.0)]
    assert painted(CELLS["wiring_parent"](), "metal4", CELLS) == []


def test_painted_reads_three_levels():
    found = painted(CELLS["wiring_top"](), "metal3", CELLS)
    print(f"top metal3: {found}")
    assert found == TOP_METAL3


def test_painted_moves_by_the_given_transform():
    moved = painted(CELLS["wiring_child"](), "metal3", CELLS, Transform(10.0, 5.0, "h"))
    assert moved == [HAND["h"][1]]


def test_painted_agrees_with_magic(tmp_path):
    """Draw the three cells in Magic and read the top cell's Metal3 back from its GDS."""
    for name in ("wiring_child", "wiring_parent", "wiring_top"):
        print(f"{name}: drawing in Magic")
        script = tmp_path / "tcl" / f"{name}.tcl"
        script.parent.mkdir(parents=True, exist_ok=True)
        script.write_text(layout.script(CELLS[name]()))
        layout.draw(name, script, tmp_path)
    db = klayout_db()
    gds = db.Layout()
    gds.read(str(tmp_path / "gds" / "wiring_top.gds"))
    found = []
    for shapes in gds.top_cell().begin_shapes_rec(gds.find_layer(*METAL3)):
        box = shapes.shape().bbox().transformed(shapes.trans())
        found.append(Box(*(round(value * gds.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))))
    key = lambda box: (box.x1, box.y1)
    print(f"Magic: {sorted(found, key=key)}")
    assert sorted(found, key=key) == sorted(painted(CELLS["wiring_top"](), "metal3", CELLS), key=key)


GARBLED = {
    "box_short": r"line 2: cannot read 'box 1.000um 2.000um 3.000um'",
    "box_unit": r"line 2: cannot read",
    "box_word": r"line 2: cannot read",
    "box_swapped": r"line 2: cannot read",
    "no_box": r"line 2: 'paint metal3' has no box before it",
    "after_getcell": r"line 4: 'paint metal3' has no box before it",
    "orientation": r"line 3: orientation '90' is not one of",
    "unknown_cell": r"line 3: subcell 'nosuchcell' is not a known cell",
    "getcell_short": r"line 3: cannot read",
    "misspelt": r"line 3: 'pant metal3' is not a line",
    "bare_paint": r"line 3: 'paint' is not a line",
    "two_layers": r"line 3: 'paint metal3 metal4' is not a line",
    "gencell": r"line 3: 'magic::gencell .*' is not a line",
    "erase": r"line 4: 'erase metal3' is not a line",
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_or_missing_line_is_refused(case):
    print(f"reading tests/cases/wiring/garbled/{case}.tcl")
    with pytest.raises(WiringError, match=rf"^{case} {GARBLED[case]}"):
        painted(_case(case, CASES / "garbled"), "metal3", CELLS)


def test_garbled_subcell_is_named():
    cells = {**CELLS, "box_short": lambda: _case("box_short", CASES / "garbled")}
    tcl = Tcl()
    tcl.instance("box_short", "xbad", (1.0, 1.0))
    parent = Placed("parent", tcl.text(), [], Box(0, 0, 1, 1))
    with pytest.raises(WiringError, match=r"^box_short line 2: cannot read"):
        painted(parent, "metal2", cells)


# res_bias is drawn by the kit's generator, whose Tcl painted() refuses, so the blocks skip it
def test_every_cell_can_be_read():
    for name, make in layout.CELLS.items():
        if name == "res_bias":
            continue
        cell = make()
        print(f"{name}: {len(painted(cell, 'metal3', layout.CELLS, skip=('res_bias',)))} Metal3 boxes")


def test_a_cell_drawn_by_the_kits_generator_is_refused_unless_skipped():
    with pytest.raises(WiringError, match="res_bias line"):
        painted(layout.CELLS["res_bias"](), "metal3", layout.CELLS)
    assert painted(layout.CELLS["bias_ws"](), "metal3", layout.CELLS, skip=("res_bias",))


# Wiring.check: two nets a hair under the layer's space, and at it
def _pair(layer, gap, order, vertical=False):
    wiring = Wiring()
    one = Box(0.0, 0.0, 1.0, 1.0)
    other = Box(0.0, 1.0 + gap, 1.0, 2.0 + gap) if vertical else Box(1.0 + gap, 0.0, 2.0 + gap, 1.0)
    shapes = [(one, "A"), (other, "B")]
    for box, net in shapes[::order]:
        wiring.paint(layer, box, net)
    return wiring


@pytest.mark.parametrize("vertical", [False, True], ids=["side by side", "one over the other"])
@pytest.mark.parametrize("order", [1, -1], ids=["A first", "B first"])
@pytest.mark.parametrize("layer", list(SPACE))
def test_two_nets_under_the_space_are_refused(layer, order, vertical):
    gap = round(SPACE[layer] - 0.005, 3)
    print(f"{layer}: {gap} um apart")
    with pytest.raises(WiringError, match=rf"^{layer}: [AB] at .* is too close to [AB]"):
        _pair(layer, gap, order, vertical).check()


@pytest.mark.parametrize("vertical", [False, True], ids=["side by side", "one over the other"])
@pytest.mark.parametrize("order", [1, -1], ids=["A first", "B first"])
@pytest.mark.parametrize("layer", list(SPACE))
def test_two_nets_at_the_space_are_accepted(layer, order, vertical):
    print(f"{layer}: {SPACE[layer]} um apart")
    _pair(layer, SPACE[layer], order, vertical).check()


@pytest.mark.parametrize("gap", [0.0, -0.5], ids=["touching", "overlapping"])
@pytest.mark.parametrize("order", [1, -1], ids=["A first", "B first"])
def test_two_nets_touching_or_overlapping_are_refused(gap, order):
    with pytest.raises(WiringError, match=r"^metal3: "):
        _pair("metal3", gap, order).check()


def test_one_net_overlapping_itself_is_accepted():
    wiring = Wiring()
    wiring.horizontal("metal4", 1.0, 0.0, 10.0, "A")
    wiring.vertical("metal4", 5.0, 0.0, 8.0, "A")
    wiring.via("via3", 5.0, 1.0, "A")
    wiring.check()


def test_layers_are_checked_apart():
    wiring = Wiring()
    wiring.paint("metal3", Box(0, 0, 1, 1), "A")
    wiring.paint("metal4", Box(0, 0, 1, 1), "B")
    wiring.check()


def test_corners_count_as_close():
    """Two nets' corners 0.205 um apart both ways (0.29 um across) are refused, on the safe side."""
    wiring = Wiring()
    wiring.paint("metal3", Box(0, 0, 1, 1), "A")
    wiring.paint("metal3", Box(1.205, 1.205, 2, 2), "B")
    with pytest.raises(WiringError):
        wiring.check()


@pytest.mark.parametrize("order", [1, -1], ids=["long first", "short first"])
def test_short_shape_near_the_far_end_of_a_long_one_is_found(order):
    shapes = [(Box(0, 0, 100, 1), "A"), (Box(50, 5, 51, 6), "A"), (Box(90, 1.1, 91, 2), "B")]
    wiring = Wiring()
    for box, net in shapes[::order]:
        wiring.paint("metal3", box, net)
    with pytest.raises(WiringError, match=r"^metal3: "):
        wiring.check()


def test_subcell_shapes_registered_as_obstructions_are_checked():
    wiring = Wiring()
    instance = wiring.place(CELLS["wiring_child"](), "xchild", 10.0, 20.0, "h")
    wiring.obstruct_cell(instance, "metal3", CELLS)
    wiring.paint("metal3", Box(9.21, 22.0, 10.0, 23.0), "B")
    wiring.check()
    wiring.paint("metal3", Box(9.205, 23.0, 10.0, 24.0), "B")
    with pytest.raises(WiringError, match=r"^metal3: .*xchild/metal3"):
        wiring.check()


def test_layer_without_a_known_space_is_refused():
    wiring = Wiring()
    wiring.paint("metal6", Box(0, 0, 1, 1), "A")
    with pytest.raises(WiringError, match=r"^metal6: no space is known"):
        wiring.check()


# Wiring.land: the via's cut 0.05 um inside each end of its bus
@pytest.mark.parametrize("x, inside", [(0.145, False), (0.15, True), (9.85, True), (9.855, False)])
def test_land_refuses_an_x_off_its_bus(x, inside):
    bus = Box(0.0, 0.0, 10.0, 0.5)
    wiring = Wiring()
    print(f"x = {x} on {bus}")
    if not inside:
        with pytest.raises(WiringError, match=rf"^A: x = {x} is off its bus"):
            wiring.land(bus, x, "A")
        assert wiring.shapes == [] and wiring.tcl.lines == []
        return
    assert wiring.land(bus, x, "A") == (x, 0.25)
    cut = Box(round(x - CUT / 2, 3), 0.15, round(x + CUT / 2, 3), 0.35)
    assert [layer for layer, _, _ in wiring.shapes] == ["metal2", "metal3"]
    assert all(net == "A" and box.cx == pytest.approx(x) for _, box, net in wiring.shapes)
    assert wiring.tcl.lines[-2:] == [f"box {cut.x1:.3f}um {cut.y1:.3f}um {cut.x2:.3f}um {cut.y2:.3f}um", "paint via2"]
