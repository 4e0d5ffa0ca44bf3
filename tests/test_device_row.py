"""Device row tests."""

import re
from collections import Counter

import pytest

from conftest import ROOT, drawn_boxes, drawn_labels
from withhold import layout
from withhold.magic import Box
from withhold.primitives.common import FINGERS_MAX, ParameterError
from withhold.primitives.device_row import (BUS_GAP, ISLAND_GATES_MAX, Island, RowSpec, check_island, device_cell, row_length)
from withhold.primitives.matched_pair import finger_row, islands, matched_pair, pattern
from withhold.rules import rule

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LEAST_W = 0.30                           # one contact (0.16 um) with its Activ enclosure each side
PAIR = {"a": ("DA", "GA", "SA"), "b": ("DB", "GB", "SB")}
COMMON = {"a": ("DA", "GA", "S"), "b": ("DB", "GB", "S")}


def island(w=2.0, strips=("S", "D", "S"), gates=(("G", 0.5), ("G", 0.5))):
    return Island(w, strips, gates)


def cell(*islands_, device=NMOS, ports=("S", "D", "G"), **order):
    return device_cell("row", [RowSpec(device, tuple(islands_) or (island(),), **order)], list(ports))


# Island limits: a case just past each (refused, the message names the parameter) and one just inside
ISLAND_LIMITS = [
    ("w under one contact", NMOS, island(w=LEAST_W - 0.005), island(w=LEAST_W), r"^w: .*one contact"),
    ("NMOS length", NMOS, island(gates=(("G", 0.45), ("G", 0.445))), island(gates=(("G", 0.45),) * 2),
     r"^l: .*kit minimum"),
    ("PMOS length", PMOS, island(gates=(("G", 0.40), ("G", 0.395))), island(gates=(("G", 0.40),) * 2),
     r"^l: .*kit minimum"),
    ("gates", NMOS, island(strips=("S", "D") * (FINGERS_MAX + 2) + ("S",), gates=(("G", 0.5),) * (ISLAND_GATES_MAX + 1)),
     island(strips=("S", "D") * (FINGERS_MAX + 1) + ("S",), gates=(("G", 0.5),) * ISLAND_GATES_MAX),
     r"^here gates: .*over"),
    ("strips, one short", NMOS, island(strips=("S", "D")), island(), r"^here: 2 gates need 3 strips, not 2"),
    ("strips, one over", NMOS, island(strips=("S", "D", "S", "D")), island(), r"^here: 2 gates need 3 strips, not 4"),
]


@pytest.mark.parametrize("what, device, past, inside, says", ISLAND_LIMITS, ids=[case[0] for case in ISLAND_LIMITS])
def test_island_past_a_limit_is_refused(what, device, past, inside, says):
    print(f"{what}: {len(past.gates)} gates, w = {past.w}")
    with pytest.raises(ParameterError, match=says):
        check_island(device, past, "here")
    with pytest.raises(ParameterError, match=says.replace("^here", "^row 0 island 0")):
        cell(past, device=device)


@pytest.mark.parametrize("what, device, past, inside, says", ISLAND_LIMITS, ids=[case[0] for case in ISLAND_LIMITS])
def test_island_just_inside_a_limit_is_drawn(what, device, past, inside, says):
    print(f"{what}: {len(inside.gates)} gates, w = {inside.w}")
    check_island(device, inside, "here")
    assert cell(inside, device=device).tcl


@pytest.mark.parametrize("value, says", [
    ("A", r"^here: 'A' is not an Island"),
    (island(gates=()), r"^here: an island needs at least one gate"),
    (island(strips=None), r"^here: strips None is not a tuple"),
    (island(w="2"), r"^w: '2' is not a length"),
    (island(w=float("nan")), r"^w: nan is not a length"),
    (island(gates=(("G", "0.5"), ("G", 0.5))), r"^l: '0.5' is not a length"),
    (island(gates=(("G", None), ("G", 0.5))), r"^l: None is not a length"),
    (island(gates=(("G", True), ("G", 0.5))), r"^l: True is not a length"),
    (island(gates=(("G", float("inf")), ("G", 0.5))), r"^l: inf is not a length"),
    (island(gates=(("G",), ("G", 0.5))), r"^here: gate \('G',\) is not a \(net, length\) pair"),
    (island(gates=("G", "G")), r"^here: gate 'G' is not a \(net, length\) pair"),
    (island(gates=(("G", 0.5012), ("G", 0.5))), r"^l: .*grid"),
])
def test_garbled_island_is_refused(value, says):
    print(f"island {value!r}")
    with pytest.raises(ParameterError, match=says):
        check_island(NMOS, value, "here")


BAD_NETS = ["", "A B", "A-B", "A;B", "[exec ls]", "N\u00e9T", None, 5]


@pytest.mark.parametrize("net", BAD_NETS)
def test_bad_net_name_is_refused_everywhere(net):
    print(f"net {net!r}")
    with pytest.raises(ParameterError, match=r"^here strip: .*not a net name"):
        check_island(NMOS, island(strips=("S", net, "S")), "here")
    if net is not None:
        with pytest.raises(ParameterError, match=r"^here gate: .*not a net name"):
            check_island(NMOS, island(gates=((net, 0.5), ("G", 0.5))), "here")
    for name in ("a", "b"):
        terminals = {**PAIR, name: (PAIR[name][0], net, PAIR[name][2])}
        with pytest.raises(ParameterError, match=rf"^{name}( gate)?: "):
            matched_pair(NMOS, 5.0, 0.5, 4, **terminals)
    with pytest.raises(ParameterError, match=r"^terminals( source)?: "):
        finger_row(NMOS, 5.0, 0.5, 2, ("D", "G", net))


def test_net_names_of_letters_digits_and_underscores_are_drawn():
    assert cell(island(strips=("VDD_1", "2D", "VDD_1"), gates=(("g_a", 0.5), ("g_a", 0.5))),
                ports=("VDD_1", "2D", "g_a")).tcl


@pytest.mark.parametrize("device", ["sg13_hv_xmos", "", None])
def test_unknown_device_is_refused(device):
    print(f"device {device!r}")
    with pytest.raises(ParameterError, match=r"^device: "):
        cell(device=device)
    with pytest.raises(ParameterError, match=r"^device: "):
        check_island(device, island(), "here")
    with pytest.raises(ParameterError, match=r"^device: "):
        matched_pair(device, 5.0, 0.5, 4, **PAIR)
    with pytest.raises(ParameterError, match=r"^device: "):
        finger_row(device, 5.0, 0.5, 2, ("D", "G", "S"))


def test_wrong_kit_is_refused():
    row = [RowSpec(NMOS, (island(),))]
    for make in (lambda: device_cell("row", row, ["S"], kit="nokit"),
                 lambda: matched_pair(NMOS, 5.0, 0.5, 4, **PAIR, kit="nokit"),
                 lambda: finger_row(NMOS, 5.0, 0.5, 2, ("D", "G", "S"), kit="nokit")):
        with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
            make()


# Rows and ports of device_cell
@pytest.mark.parametrize("rows, says", [
    ([], r"^rows: \[\] is not a list of at least one RowSpec"),
    (None, r"^rows: None is not a list"),
    (RowSpec(NMOS, (island(),)), r"^rows: RowSpec.* is not a list"),
    ([RowSpec(NMOS, ())], r"^rows: row 0 has no island"),
    ([RowSpec(NMOS, (island(),)), RowSpec(NMOS, ())], r"^rows: row 1 has no island"),
    ([RowSpec(NMOS, island())], r"^rows: row 0 islands Island.* is not a tuple of Islands"),
    ([RowSpec(NMOS, (island(), "A"))], r"^row 0 island 1: 'A' is not an Island"),
    ([island()], r"^rows: row 0 is not a RowSpec"),
])
def test_empty_or_garbled_rows_are_refused(rows, says):
    print(f"rows {rows!r}")
    with pytest.raises(ParameterError, match=says):
        device_cell("row", rows, ["S"])


@pytest.mark.parametrize("ports, says", [
    (["S", "Q"], r"^ports: 'Q' is not a net of row"),
    (["S", None], r"^ports: None is not a net of row"),
    (["S", "D", "S"], r"^ports: 'S' is named twice"),
    (["S", "VDD"], r"^ports: VDD of row has no bus or ring"),
])
def test_port_that_is_no_net_is_refused(ports, says):
    print(f"ports {ports}")
    with pytest.raises(ParameterError, match=says):
        cell(ports=ports)


def test_ring_net_is_a_port_without_a_bus():
    labels = drawn_labels(cell(ports=("S", "VSS")).tcl)
    assert list(labels) == ["S", "VSS"]
    assert labels["VSS"][0] == "metal1"


@pytest.mark.parametrize("order, says", [
    ({"strip_order": ("D", "Q")}, r"^strip_order: 'Q' is not a net of the row"),
    ({"strip_order": ("G",)}, r"^strip_order: 'G' is not a net of the row"),
    ({"strip_order": ("D", "D")}, r"^strip_order: 'D' is named twice"),
    ({"gate_order": ("S",)}, r"^gate_order: 'S' is not a net of the row"),
    ({"gate_order": ("G", "G")}, r"^gate_order: 'G' is named twice"),
])
def test_order_naming_a_net_not_in_the_row_is_refused(order, says):
    print(f"order {order}")
    with pytest.raises(ParameterError, match=says):
        cell(**order)


def test_gate_order_of_a_row_of_dummies_is_checked():
    dummies = island(gates=((None, 0.5), (None, 0.5)))
    with pytest.raises(ParameterError, match=r"^gate_order: 'G' is not a net of the row"):
        cell(dummies, ports=("S",), gate_order=("G",))
    assert cell(dummies, ports=("S",)).tcl


def test_orders_place_the_buses():
    placed = cell()
    assert placed.anchors["bus:S"].y1 < placed.anchors["bus:D"].y1
    placed = cell(strip_order=("D",), gate_order=("G",))
    assert placed.anchors["bus:D"].y1 < placed.anchors["bus:S"].y1


# Greatest and least: unequal values in both orders
@pytest.mark.parametrize("widths", [(2.0, 3.5), (3.5, 2.0)])
def test_strip_buses_clear_the_widest_island(widths):
    print(f"island widths {widths}")
    placed = cell(*(island(w=w) for w in widths))
    lowest = min(box.y1 for net, box in placed.anchors.items() if net in ("bus:S", "bus:D"))
    assert lowest == pytest.approx(max(widths) + rule("Gat.c") + BUS_GAP)


@pytest.mark.parametrize("counts", [(2, 6), (6, 2)])
def test_buses_run_the_length_of_the_longest_row(counts):
    print(f"gates per row {counts}")
    specs = [RowSpec(NMOS, (island(strips=("S", "D") * (n // 2) + ("S",), gates=(("G", 0.5),) * n),))
             for n in counts]
    placed = device_cell("rows", specs, ["S", "D", "G"])
    longest = max(row_length(spec) for spec in specs)
    buses = [box for key, box in placed.anchors.items() if re.match(r"bus\d+:", key)]
    assert len(buses) == 6
    assert all(bus.x2 == pytest.approx(longest) for bus in buses)


# matched_pair and finger_row limits
PAIR_LIMITS = [
    ("w", LEAST_W - 0.005, LEAST_W, r"^w: .*one contact"),
    ("l", 0.445, 0.45, r"^l: .*kit minimum"),
    ("fingers", 2, 4, r"^fingers: 2; it must be a multiple of 4"),
    ("fingers", 6, 8, r"^fingers: 6; it must be a multiple of 4"),
    ("fingers", FINGERS_MAX + 4, FINGERS_MAX, r"^fingers: .*over"),
]


@pytest.mark.parametrize("name, past, inside, says", PAIR_LIMITS)
def test_pair_past_a_limit_is_refused(name, past, inside, says):
    sizes = {"w": 5.0, "l": 0.5, "fingers": 4, name: past}
    print(f"matched_pair {sizes}")
    with pytest.raises(ParameterError, match=says):
        matched_pair(NMOS, **sizes, **PAIR)


@pytest.mark.parametrize("nets", [PAIR, COMMON], ids=["own sources", "common source"])
@pytest.mark.parametrize("name, past, inside, says", PAIR_LIMITS)
def test_pair_just_inside_a_limit_is_drawn(name, past, inside, says, nets):
    sizes = {"w": 5.0, "l": 0.5, "fingers": 4, name: inside}
    print(f"matched_pair {sizes}, {nets}")
    assert matched_pair(NMOS, **sizes, **nets).tcl


def test_pmos_pair_at_its_least_length_is_drawn():
    with pytest.raises(ParameterError, match=r"^l: .*kit minimum"):
        matched_pair(PMOS, 5.0, 0.395, 4, **PAIR)
    assert matched_pair(PMOS, 5.0, 0.40, 4, **PAIR).tcl


ROW_LIMITS = [
    ("w", LEAST_W - 0.005, LEAST_W, r"^w: .*one contact"),
    ("l", 0.445, 0.45, r"^l: .*kit minimum"),
    ("fingers", 1, 2, r"^fingers: 1; it must be a multiple of 2"),
    ("fingers", 3, 4, r"^fingers: 3; it must be a multiple of 2"),
    ("fingers", FINGERS_MAX + 2, FINGERS_MAX, r"^fingers: .*over"),
]


@pytest.mark.parametrize("name, past, inside, says", ROW_LIMITS)
def test_finger_row_past_a_limit_is_refused(name, past, inside, says):
    sizes = {"w": 5.0, "l": 0.5, "fingers": 2, name: past}
    print(f"finger_row {sizes}")
    with pytest.raises(ParameterError, match=says):
        finger_row(NMOS, **sizes, terminals=("D", "G", "S"))


@pytest.mark.parametrize("name, past, inside, says", ROW_LIMITS)
def test_finger_row_just_inside_a_limit_is_drawn(name, past, inside, says):
    sizes = {"w": 5.0, "l": 0.5, "fingers": 2, name: inside}
    print(f"finger_row {sizes}")
    assert finger_row(NMOS, **sizes, terminals=("D", "G", "S")).tcl


@pytest.mark.parametrize("fingers", [0, -4, 8.0, "8", True, None])
def test_finger_count_of_the_wrong_kind_is_refused(fingers):
    print(f"fingers {fingers!r}")
    with pytest.raises(ParameterError, match=r"^fingers: "):
        matched_pair(NMOS, 5.0, 0.5, fingers, **PAIR)
    with pytest.raises(ParameterError, match=r"^fingers: "):
        finger_row(NMOS, 5.0, 0.5, fingers, ("D", "G", "S"))


@pytest.mark.parametrize("name, value", [("a", ("D", "G")), ("b", "DGS"), ("a", ("D", "G", "S", "T")),
                                         ("b", ("D", "G", None)), ("a", None)])
def test_terminals_that_are_no_triple_are_refused(name, value):
    print(f"{name} = {value!r}")
    with pytest.raises(ParameterError, match=rf"^{name}: .*\(drain, gate, source\)"):
        matched_pair(NMOS, 5.0, 0.5, 4, **{**PAIR, name: value})


def test_pair_with_one_drain_is_refused():
    with pytest.raises(ParameterError, match=r"^b: drain DA"):
        matched_pair(NMOS, 5.0, 0.5, 4, ("DA", "GA", "SA"), ("DA", "GB", "SB"))


# The pattern and its islands, by hand
def test_pattern_is_a_b_b_a():
    assert pattern(4) == ["A", "B", "B", "A"]
    assert pattern(8) == ["A", "B", "B", "A"] * 2


def test_islands_split_where_the_sources_differ():
    nets = {"A": PAIR["a"], "B": PAIR["b"]}
    assert islands(pattern(4), 1.0, 0.5, nets) == [
        Island(1.0, ("SA", "SA", "DA", "SA"), ((None, 0.5), ("GA", 0.5), ("GA", 0.5))),
        Island(1.0, ("SB", "DB", "SB", "DB", "SB"), (("GB", 0.5),) * 4),
        Island(1.0, ("SA", "DA", "SA", "SA"), (("GA", 0.5), ("GA", 0.5), (None, 0.5))),
    ]


def test_islands_join_on_a_common_source():
    nets = {"A": COMMON["a"], "B": COMMON["b"]}
    gates = ((None, 0.5),) + (("GA", 0.5),) * 2 + (("GB", 0.5),) * 4 + (("GA", 0.5),) * 2 + ((None, 0.5),)
    assert islands(pattern(4), 1.0, 0.5, nets) == [
        Island(1.0, ("S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"), gates)]


# The drawing read back from the Tcl
def _inside(inner, outer):
    return outer.x1 <= inner.x1 and inner.x2 <= outer.x2 and outer.y1 <= inner.y1 and inner.y2 <= outer.y2


def _overlap(one, other):
    return one.x1 < other.x2 and other.x1 < one.x2 and one.y1 < other.y2 and other.y1 < one.y2


class Drawn:
    """One row's islands, strips, gates and rings, with nets taken from the labelled Metal2 buses."""

    def __init__(self, tcl, device):
        kind = "n" if device.endswith("nmos") else "p"
        self.islands = sorted(drawn_boxes(tcl, f"hv{kind}diff"), key=lambda box: box.x1)
        self.middle = (self.islands[0].x1 + self.islands[-1].x2) / 2
        metal1, vias = drawn_boxes(tcl, "metal1"), drawn_boxes(tcl, "via1")
        buses = {}
        for name, (layer, box) in drawn_labels(tcl).items():
            if layer == "metal2":
                buses[name] = next(bus for bus in drawn_boxes(tcl, "metal2") if _inside(box, bus))

        def net_of(wire):
            for via in vias:
                if _inside(via, wire):
                    for net, bus in buses.items():
                        if _inside(via, bus):
                            return net
            return None

        # Strips and gates, left to right
        self.strips = []
        for contact in drawn_boxes(tcl, f"hv{kind}dc"):
            wire = next(m for m in metal1 if _inside(contact, m))
            place = next(k for k, box in enumerate(self.islands) if _inside(contact, box))
            self.strips.append((contact.cx, net_of(wire), place))
        self.strips.sort()
        self.gates = []
        contacts = drawn_boxes(tcl, "polycont")
        for poly in drawn_boxes(tcl, "poly"):
            contact = next(c for c in contacts if _inside(c, poly))
            wire = next(m for m in metal1 if _inside(contact, m))
            self.gates.append((poly, net_of(wire), wire))
        self.gates.sort(key=lambda gate: gate[0].x1)

        # Rings: taps are painted bottom, top, left, right
        self.rings = {}
        for tap in ("hvptap", "hvntap"):
            boxes = drawn_boxes(tcl, tap)
            self.rings[tap] = [boxes[k:k + 4] for k in range(0, len(boxes), 4)]
        self.inner = self.rings["hvptap" if kind == "n" else "hvntap"][0]

    def neighbours(self, poly):
        left = max((s for s in self.strips if s[0] < poly.x1), key=lambda s: s[0])
        right = min((s for s in self.strips if s[0] > poly.x2), key=lambda s: s[0])
        return left, right


def _devices(drawn, nets):
    """Gate boxes of A and B, told apart by the drain beside each finger."""
    found = {"A": [], "B": []}
    for poly, gate, _ in drawn.gates:
        if gate is None:
            continue
        left, right = drawn.neighbours(poly)
        sides = [side for side, (drain, _, _) in nets.items() if drain in (left[1], right[1])]
        assert len(sides) == 1, f"gate at {poly.x1} lies between {left[1]} and {right[1]}"
        drain, gate_net, source = nets[sides[0]]
        assert {left[1], right[1]} == {drain, source}
        assert gate == gate_net
        found[sides[0]].append(poly)
    return found


PAIRS = {
    "own sources": (NMOS, 5.0, 0.5, 8, PAIR),
    "common source": (PMOS, 4.0, 1.0, 8, COMMON),
    "ota_ncas": (NMOS, 10.0, 0.5, 8, {"a": ("OUTN", "GCN", "XN"), "b": ("OUTP", "GCP", "XP")}),
    "ota_pload": (PMOS, 9.38, 1.0, 8, {"a": ("YN", "VBP", "VDD"), "b": ("YP", "VBP", "VDD")}),
    "twelve a side": (NMOS, 2.0, 0.45, 12, PAIR),
}


@pytest.mark.parametrize("case", list(PAIRS))
def test_pair_centroids_sit_at_the_middle_of_the_row(case):
    device, w, l, fingers, nets = PAIRS[case]
    print(f"{case}: {device} {fingers} fingers a side")
    drawn = Drawn(matched_pair(device, w, l, fingers, **nets).tcl, device)
    found = _devices(drawn, {"A": nets["a"], "B": nets["b"]})
    assert len(found["A"]) == len(found["B"]) == fingers
    for side, polys in found.items():
        centroid = sum(poly.cx for poly in polys) / len(polys)
        print(f"{side}: centroid {centroid:.4f} um, middle {drawn.middle:.4f} um")
        assert centroid == pytest.approx(drawn.middle, abs=0.0025)
        assert all(poly.width == pytest.approx(l) and poly.height > w for poly in polys)


@pytest.mark.parametrize("case", list(PAIRS))
def test_dummies_close_the_row_and_are_tied_to_the_ring(case):
    device, w, l, fingers, nets = PAIRS[case]
    print(f"{case}: dummies")
    drawn = Drawn(matched_pair(device, w, l, fingers, **nets).tcl, device)
    dummies = [gate for gate in drawn.gates if gate[1] is None]
    assert [gate[0] for gate in dummies] == [drawn.gates[0][0], drawn.gates[-1][0]]
    bottom = drawn.inner[0]
    for poly, _, wire in dummies:
        left, right = drawn.neighbours(poly)
        assert left[1] == right[1] and left[2] == right[2]
        assert wire.y1 == bottom.y1 and bottom.x1 <= wire.x1 and wire.x2 <= bottom.x2
        assert wire.cx == pytest.approx(poly.cx, abs=0.0025)


@pytest.mark.parametrize("case", list(PAIRS))
def test_activ_splits_exactly_where_the_sources_differ(case):
    device, w, l, fingers, nets = PAIRS[case]
    sources = [{"A": nets["a"], "B": nets["b"]}[unit][2] for unit in pattern(fingers)]
    changes = sum(1 for one, other in zip(sources, sources[1:]) if one != other)
    drawn = Drawn(matched_pair(device, w, l, fingers, **nets).tcl, device)
    print(f"{case}: {changes} source changes, {len(drawn.islands)} Activ islands")
    assert len(drawn.islands) == changes + 1
    source_nets = {nets["a"][2], nets["b"][2]}
    for one, other in zip(drawn.strips, drawn.strips[1:]):
        if one[2] != other[2]:
            assert one[1] != other[1] and {one[1], other[1]} <= source_nets
        else:
            assert not (one[1] in source_nets and other[1] in source_nets and one[1] != other[1])


def test_finger_row_is_one_island_of_one_device():
    drawn = Drawn(finger_row(NMOS, 10.0, 1.0, 16, ("TAIL", "CMFB_TP", "VSS")).tcl, NMOS)
    assert len(drawn.islands) == 1
    live = [gate for gate in drawn.gates if gate[1] is not None]
    assert len(live) == 16 and all(gate[1] == "CMFB_TP" for gate in live)
    assert [gate[1] for gate in drawn.gates].count(None) == 2
    assert sum(gate[0].cx for gate in live) / 16 == pytest.approx(drawn.middle, abs=0.0025)
    nets = [strip[1] for strip in drawn.strips]
    assert nets == ["VSS"] + ["VSS", "TAIL"] * 8 + ["VSS", "VSS"]


# Ports and rings of the OTA's device groups
GROUPS = {
    "ota_ncas": (NMOS, "OUTN GCN XN OUTP GCP XP VSS"),
    "ota_pcas": (PMOS, "OUTN GPN YN OUTP GPP YP VDD VSS"),
    "ota_pload": (PMOS, "YN VBP VDD YP VSS"),
    "ota_tail": (NMOS, "TAIL CMFB_TP VSS"),
    "booster_n": (None, "IN REF OUT VBP VBN VCNB VDD VSS"),
    "booster_p": (None, "IN REF OUT VBP VBN VCPB VDD VSS"),
    "bias_devices": (None, "IREF VOCM VBP VBN VCNB VCPB VXREF VYREF RT VDD VSS"),
}


def _schematic_ports(cell):
    text = (ROOT / "schematics" / f"{cell}.spice").read_text()
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()


@pytest.mark.parametrize("cell", list(GROUPS))
def test_every_port_is_labelled_on_its_metal(cell):
    placed = layout.CELLS[cell]()
    labels = drawn_labels(placed.tcl)
    print(f"{cell}: {' '.join(labels)}")
    assert list(labels) == GROUPS[cell][1].split() == _schematic_ports(cell)
    for name, (layer, box) in labels.items():
        assert layer in ("metal1", "metal2")
        assert any(_inside(box, shape) for shape in drawn_boxes(placed.tcl, layer)), name


def _closed(ring):
    bottom, top, left, right = ring
    return (left.y1 == bottom.y2 and left.y2 == top.y1 and right.y1 == bottom.y2 and right.y2 == top.y1
            and left.x1 == bottom.x1 == top.x1 and right.x2 == bottom.x2 == top.x2)


def _inner_edge(ring):
    bottom, top, left, right = ring
    return Box(left.x2, bottom.y2, right.x1, top.y1)


def _outer_edge(ring):
    bottom, top, _, _ = ring
    return Box(bottom.x1, bottom.y1, top.x2, top.y2)


def _rows(tcl):
    """Each row's polarity, Activ and rings, from the top down."""
    ptap = [drawn_boxes(tcl, "hvptap")[k:k + 4] for k in range(0, len(drawn_boxes(tcl, "hvptap")), 4)]
    ntap = [drawn_boxes(tcl, "hvntap")[k:k + 4] for k in range(0, len(drawn_boxes(tcl, "hvntap")), 4)]
    wells = drawn_boxes(tcl, "nwell")
    rows = []
    for ring in ptap:
        inside = [box for box in drawn_boxes(tcl, "hvndiff") if _inside(box, _inner_edge(ring))]
        if inside:
            rows.append(("n", inside, ring, None, None))
    for ring in ntap:
        well = next(box for box in wells if _inside(_outer_edge(ring), box))
        outer = next(box for box in ptap if _inside(well, _inner_edge(box)))
        inside = [box for box in drawn_boxes(tcl, "hvpdiff") if _inside(box, _inner_edge(ring))]
        rows.append(("p", inside, ring, well, outer))
    return sorted(rows, key=lambda row: -row[2][1].y2)


@pytest.mark.parametrize("cell", list(GROUPS))
def test_each_row_sits_in_its_own_closed_and_nested_rings(cell):
    tcl = layout.CELLS[cell]().tcl
    rows = _rows(tcl)
    print(f"{cell}: rows {' '.join(row[0] for row in rows)}")
    assert sum(len(row[1]) for row in rows) == len(drawn_boxes(tcl, "hvndiff")) + len(drawn_boxes(tcl, "hvpdiff"))
    outlines = []
    for kind, activ, ring, well, outer in rows:
        assert activ and _closed(ring)
        for poly in drawn_boxes(tcl, "poly"):
            assert _inside(poly, _inner_edge(ring)) or not _overlap(poly, _outer_edge(ring))
        if kind == "p":
            assert _closed(outer)
            assert _inside(_outer_edge(ring), well) and _inside(well, _inner_edge(outer))
            assert not any(_overlap(box, well) for box in outer)
            outlines.append(_outer_edge(outer))
        else:
            outlines.append(_outer_edge(ring))

    # Rows stack from the top down with their rings touching
    for upper, lower in zip(outlines, outlines[1:]):
        assert lower.y2 == pytest.approx(upper.y1)


# Boosters against their schematics
def _schematic_gates(text):
    """Gates of each device type by length and width, in um."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        values = dict(word.split("=") for word in words[6:])
        count = int(values.get("m", 1)) * int(values.get("ng", 1))
        key = (float(values["l"].rstrip("u")), float(values["w"].rstrip("u")))
        found.setdefault(words[5], Counter())[key] += count
    return found


def _drawn_gates(tcl):
    found = {}
    for device, diffusion in ((NMOS, "hvndiff"), (PMOS, "hvpdiff")):
        counts = Counter()
        for activ in drawn_boxes(tcl, diffusion):
            for poly in drawn_boxes(tcl, "poly"):
                if _overlap(poly, activ):
                    counts[(round(poly.width, 3), round(activ.height, 3))] += 1
        if counts:
            found[device] = counts
    return found


@pytest.mark.parametrize("cell", ["booster_n", "booster_p", "ota_ncas", "ota_pcas", "ota_pload", "ota_tail",
                                  "bias_devices"])
def test_cell_holds_the_devices_of_its_schematic(cell):
    drawn = _drawn_gates(layout.CELLS[cell]().tcl)
    wanted = _schematic_gates((ROOT / "schematics" / f"{cell}.spice").read_text())
    for device in sorted(set(drawn) | set(wanted)):
        print(f"{cell} {device}: drawn {dict(drawn.get(device, {}))}, schematic {dict(wanted.get(device, {}))}")
    assert drawn == wanted


def test_comparison_tells_a_missing_or_swapped_device():
    text = (ROOT / "schematics" / "booster_n.spice").read_text()
    wanted = _schematic_gates(text)
    assert wanted == {PMOS: Counter({(0.5, 5.0): 4, (1.0, 5.0): 3}), NMOS: Counter({(1.0, 5.0): 2, (0.5, 5.0): 2})}
    drawn = _drawn_gates(layout.CELLS["booster_n"]().tcl)
    assert drawn == wanted
    assert drawn != _schematic_gates(re.sub(r"(?m)^XMLD .*$", "", text))
    assert _drawn_gates(layout.CELLS["booster_p"]().tcl) != wanted


# Repeatable output
@pytest.mark.parametrize("make", [
    lambda: matched_pair(NMOS, 5.0, 0.5, 8, **PAIR),
    lambda: finger_row(PMOS, 3.0, 0.4, 6, ("D", "G", "S")),
    lambda: device_cell("row", [RowSpec(PMOS, (island(),)), RowSpec(NMOS, (island(), island(w=1.0)))],
                        ["S", "D", "G", "VDD", "VSS"]),
], ids=["matched_pair", "finger_row", "device_cell"])
def test_equal_arguments_give_byte_identical_tcl(make):
    assert make().tcl.encode() == make().tcl.encode()


def test_group_cells_give_byte_identical_tcl(tmp_path):
    for cell in ("ota_ncas", "booster_n"):
        print(f"{cell}: writing the Tcl twice")
        one = layout.build(cell, tmp_path / "one", run_magic=False).read_bytes()
        two = layout.build(cell, tmp_path / "two", run_magic=False).read_bytes()
        assert one == two
