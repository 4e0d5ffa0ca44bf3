"""Logic cell generator tests."""

import pytest

from conftest import ROOT, drawn_boxes, drawn_labels
from withhold import layout
from withhold.blocks.logic import subcircuit
from withhold.primitives.common import ParameterError
from withhold.primitives.logic import HEIGHT, MARGIN, RAIL, SITE, inverter, nand2, nor2, transmission
from withhold.rules import rule

LOGIC = ["inv_1", "inv_4", "inv_delay", "nand2", "nor2", "tg_logic", "dff", "logic_row"]
LEAVES = LOGIC[:6]
SIZES = {"w_n": 1.0, "l_n": 0.45, "w_p": 2.5, "l_p": 0.4}
GENERATORS = {"inverter": inverter, "nand2": nand2, "nor2": nor2, "transmission": transmission}


# Each bad value: the message starts with the parameter's name and says what is wrong
BAD = [
    ("inverter", "l_n", 0.44, "kit minimum"),
    ("inverter", "l_p", 0.395, "kit minimum"),
    ("inverter", "w_n", 0.2, "one contact"),
    ("inverter", "w_n", 2.05, "height"),
    ("inverter", "w_p", 5.05, "height"),
    ("inverter", "w_p", float("nan"), "not a length"),
    ("inverter", "fingers", 0, "at least 1"),
    ("inverter", "fingers", 1.0, "whole count"),
    ("nand2", "w_p", 4.85, "jog"),
    ("nor2", "w_n", 1.85, "jog"),
    ("transmission", "w_p", 4.8, "CLKB"),
    ("transmission", "l_n", 0.4501, "grid"),
]


@pytest.mark.parametrize("generator, name, value, says", BAD)
def test_bad_parameter_is_named(generator, name, value, says):
    print(f"{generator}: {name} = {value}")
    with pytest.raises(ParameterError, match=rf"^{name}: .*{says}"):
        GENERATORS[generator]("cell", **{**SIZES, name: value})


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        inverter("cell", **SIZES, kit="nokit")


@pytest.mark.parametrize("generator, name, value", [("nand2", "w_p", 4.8), ("nor2", "w_n", 1.8),
                                                    ("transmission", "w_p", 4.75), ("inverter", "w_p", 5.0)])
def test_widest_fitting_finger_is_drawn(generator, name, value):
    assert GENERATORS[generator]("cell", **{**SIZES, name: value}).tcl


@pytest.mark.parametrize("cell", LOGIC)
def test_one_height_and_widths_on_the_site(cell):
    outline = layout.CELLS[cell]().outline
    print(f"{cell}: {outline.width:.2f} x {outline.height:.2f} um")
    assert (outline.x1, outline.y1, outline.height) == (0, 0, HEIGHT)
    sites = outline.width / SITE
    assert abs(sites - round(sites)) < 1e-6


@pytest.mark.parametrize("cell", LOGIC)
def test_ports_are_labelled_in_schematic_order(cell):
    placed = layout.CELLS[cell]()
    ports, _ = subcircuit(cell, ROOT / "schematics")
    labels = drawn_labels(placed.tcl)
    print(f"{cell}: ports {' '.join(ports)}")
    assert [port.name for port in placed.ports] == ports
    for port in placed.ports:
        layer, box = labels[port.name]
        assert layer.startswith("metal")
        assert any(shape.x1 <= box.x1 and box.x2 <= shape.x2 and shape.y1 <= box.y1 and box.y2 <= shape.y2
                   for shape in drawn_boxes(placed.tcl, layer)), f"{port.name} has no {layer} under its label"


@pytest.mark.parametrize("cell", LEAVES)
def test_sides_are_clear_for_abutment(cell):
    placed = layout.CELLS[cell]()
    width = placed.outline.width

    # Keep device Activ MARGIN in, so that abutted cells' thick oxide merges or keeps TGO.e
    for layer in ("hvndiff", "hvpdiff"):
        for box in drawn_boxes(placed.tcl, layer):
            assert MARGIN - 1e-9 <= box.x1 and box.x2 <= width - MARGIN + 1e-9, f"{layer} {box}"

    # Keep Metal1 and poly half a space in, apart from the rails that run through
    for layer, space in (("metal1", rule("M1.b")), ("poly", rule("Gat.b"))):
        for box in drawn_boxes(placed.tcl, layer):
            if abs(box.height - RAIL) < 1e-6 and abs(box.width - width) < 1e-6:
                continue
            assert space / 2 - 1e-9 <= box.x1 and box.x2 <= width - space / 2 + 1e-9, f"{layer} {box}"
