"""Capacitor row tests."""

import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import MODELS, ROOT, drawn_boxes, drawn_labels
from withhold import bench, layout
from withhold.blocks import cap_cmfb
from withhold.magic import METALS, Transform
from withhold.primitives.cap_array import UNIT_MAX, UNIT_MIN, unit_capacitance, unit_for
from withhold.primitives.cap_row import cap_row, offsets, place_row
from withhold.primitives.common import CAP_PLACES_MAX, CAP_UNITS_MAX, ParameterError
from withhold.rules import snap

CMFB = {"CCP": "CC", "CCN": "CC"}


# Connectivity read back from the Tcl
METAL_LAYERS = ("metal3", "metal4", "metal5", "metal6")
VIA_LAYERS = {"via3": ("metal3", "metal4"), "via4": ("metal4", "metal5"), "via5": ("metal5", "metal6")}


def _touch(a, b):
    """Same-layer boxes that share at least an edge piece."""
    dx = min(a.x2, b.x2) - max(a.x1, b.x1)
    dy = min(a.y2, b.y2) - max(a.y1, b.y1)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def _overlap(a, b):
    return min(a.x2, b.x2) > max(a.x1, b.x1) and min(a.y2, b.y2) > max(a.y1, b.y1)


class Nets:
    """Union of every metal and via box of one cell's Tcl into nets."""

    def __init__(self, tcl):
        self.shapes = [(layer, box) for layer in (*METAL_LAYERS, *VIA_LAYERS) for box in drawn_boxes(tcl, layer)]
        self.parent = list(range(len(self.shapes)))
        for i, (layer, box) in enumerate(self.shapes):
            for j in range(i + 1, len(self.shapes)):
                other_layer, other = self.shapes[j]
                if layer == other_layer and layer in METAL_LAYERS:
                    joined = _touch(box, other)
                elif layer in VIA_LAYERS and other_layer in VIA_LAYERS[layer]:
                    joined = _overlap(box, other)
                elif other_layer in VIA_LAYERS and layer in VIA_LAYERS[other_layer]:
                    joined = _overlap(box, other)
                else:
                    joined = False
                if joined:
                    self.parent[self.root(i)] = self.root(j)
        self.labels = {}
        for name, (layer, box) in drawn_labels(tcl).items():
            self.labels.setdefault(self.at(layer, box.cx, box.cy), set()).add(name)

    def root(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def at(self, layer, x, y):
        found = {self.root(i) for i, (each, box) in enumerate(self.shapes)
                 if each == layer and box.x1 <= x <= box.x2 and box.y1 <= y <= box.y2}
        assert len(found) == 1, f"{len(found)} nets on {layer} at ({x}, {y})"
        return found.pop()

    def names(self, net):
        return self.labels.get(net, set())


def _plates(placed):
    """(x of the MIM's centre, labels on its top plate, labels on its bottom plate) of each unit, left first."""
    nets = Nets(placed.tcl)
    units = []
    for mim in sorted(drawn_boxes(placed.tcl, "mimcap"), key=lambda box: box.x1):
        top = nets.names(nets.at("metal6", mim.cx, mim.cy))
        bottom = nets.names(nets.at("metal5", mim.cx, mim.cy))
        units.append((mim.cx, top, bottom))
    return units, nets


# Generated orders
@pytest.mark.parametrize("capacitors, row", [
    ({"A": 2, "B": 2}, "A B B A"),
    ({"A": 4, "B": 4}, "A B B A A B B A"),
    ({"A": 2, "B": 1}, "A B A"),
    ({"A": 3}, "A A A"),
    ({"CCP": 4, "CCN": 4, "CSP": 2, "CSN": 2}, "CCP CCN CSP CSN CCN CCP CCP CCN CSN CSP CCN CCP"),
])
def test_generated_order(capacitors, row):
    assert " ".join(place_row(capacitors)) == row


@pytest.mark.parametrize("capacitors", [
    {"A": 2, "B": 2}, {"A": 6, "B": 2, "C": 5}, {"A": 64, "B": 64, "C": 41}, {"A": 1},
])
def test_every_generated_centroid_is_at_the_middle(capacitors):
    row = place_row(capacitors)
    print(f"{len(row)} places for {capacitors}")
    assert row == row[::-1]
    assert set(offsets(row).values()) == {0}


def test_two_odd_counts_are_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: A and B have odd unit counts"):
        cap_row({"A": 3, "B": 1}, unit=5.0)


# Given patterns
@pytest.mark.parametrize("pattern", ["B A A B", ["B", "A", "A", "B"], ("B", "A", "A", "B"), "A . B B . A"])
def test_centred_pattern_is_drawn(pattern):
    assert cap_row({"A": 2, "B": 2}, unit=5.0, pattern=pattern).tcl


@pytest.mark.parametrize("pattern, says", [
    ("A A B B", r"A's centroid is off the middle by -1 pitches"),
    ("A B A B", r"A's centroid is off the middle by -0.5 pitches"),
    ("A B B . A", r"B's centroid is off the middle by -0.5 pitches"),
    ("A B C B A", r"'C' is not one of the capacitors"),
    ("A B A", r"B has 1 units, not 2"),
    ("", r"no places"),
    (["A", ["B"], "B", "A"], r"\['B'\] is not one of the capacitors"),
    (42, r"neither names separated by spaces nor a list"),
])
def test_bad_pattern_is_refused(pattern, says):
    with pytest.raises(ParameterError, match=rf"^pattern: .*{says}"):
        cap_row({"A": 2, "B": 2}, unit=5.0, pattern=pattern)


def test_pattern_over_the_longest_row_is_refused():
    row = ["A"] + ["."] * (CAP_PLACES_MAX - 1) + ["A"]
    print(f"{len(row)} places, then one fewer")
    with pytest.raises(ParameterError, match=r"^pattern: 170 places are over"):
        cap_row({"A": 2}, unit=5.0, pattern=row, dummies=0)
    assert cap_row({"A": 2}, unit=5.0, pattern=["A"] + ["."] * (CAP_PLACES_MAX - 2) + ["A"], dummies=0).tcl


# Names and counts
@pytest.mark.parametrize("units", [0, -1])
def test_capacitor_with_no_units_is_refused(units):
    with pytest.raises(ParameterError, match=r"^capacitors: B has no units"):
        cap_row({"A": 2, "B": units}, unit=5.0)


@pytest.mark.parametrize("units", [2.0, "2", True])
def test_unit_count_not_a_whole_number_is_refused(units):
    with pytest.raises(ParameterError, match=r"^capacitors: A has .* units, not a whole number"):
        cap_row({"A": units}, unit=5.0)


def test_capacitor_over_the_largest_count_is_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: B has 65 units, over"):
        cap_row({"A": 2, "B": CAP_UNITS_MAX + 1}, unit=5.0)
    assert cap_row({"A": 2, "B": CAP_UNITS_MAX}, unit=5.0).tcl


def test_units_over_the_longest_row_are_refused():
    counts = {"A": CAP_UNITS_MAX, "B": CAP_UNITS_MAX, "C": CAP_PLACES_MAX - 2 * CAP_UNITS_MAX}
    print(f"{sum(counts.values())} units, then one more")
    assert cap_row(counts, unit=5.0, dummies=0).tcl
    with pytest.raises(ParameterError, match=r"^capacitors: 170 units in all"):
        cap_row(counts | {"C": counts["C"] + 1}, unit=5.0, dummies=0)


@pytest.mark.parametrize("name", ["cs", "CS+", "1CS", "", "C S", "CS_T", None])
def test_name_that_cannot_be_a_port_is_refused(name):
    with pytest.raises(ParameterError, match=r"^capacitors: .* can't be a port name"):
        cap_row({name: 2}, unit=5.0)


def test_dummy_net_as_a_capacitor_is_refused():
    with pytest.raises(ParameterError, match=r"^capacitors: 'VSS' is the dummies' net"):
        cap_row({"VSS": 2}, unit=5.0)


@pytest.mark.parametrize("net", ["vss", "VSS_D", "", 0])
def test_dummy_net_that_cannot_be_a_port_is_refused(net):
    with pytest.raises(ParameterError, match=r"^dummy_net: "):
        cap_row({"A": 2}, unit=5.0, dummy_net=net)


@pytest.mark.parametrize("capacitors", [{}, None, [("A", 2)]])
def test_no_capacitor_is_refused(capacitors):
    with pytest.raises(ParameterError, match=r"^capacitors: "):
        cap_row(capacitors, unit=5.0)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match=r"^kit: 'nokit'"):
        cap_row({"A": 2}, unit=5.0, kit="nokit")


@pytest.mark.parametrize("name", ["Cap", "1cap", "cap-row", "", None])
def test_cell_name_that_cannot_be_one_is_refused(name):
    with pytest.raises(ParameterError, match=r"^name: "):
        cap_row({"A": 2}, unit=5.0, name=name)


# Dummies
@pytest.mark.parametrize("dummies", [-1, 1.0, True, "1", None])
def test_dummy_count_not_a_whole_number_is_refused(dummies):
    with pytest.raises(ParameterError, match=r"^dummies: "):
        cap_row({"A": 2}, unit=5.0, dummies=dummies)


def test_dummies_over_the_longest_row_are_refused():
    counts = {"A": CAP_UNITS_MAX, "B": CAP_UNITS_MAX, "C": CAP_PLACES_MAX - 2 * CAP_UNITS_MAX - 2}
    print(f"{sum(counts.values())} units with one dummy at each end, then two")
    assert cap_row(counts, unit=5.0, dummies=1).tcl
    with pytest.raises(ParameterError, match=r"^dummies: 2 at each end make 171 places"):
        cap_row(counts, unit=5.0, dummies=2)


def test_row_without_dummies_has_no_dummy_port():
    placed = cap_row({"A": 2, "B": 2}, unit=5.0, dummies=0)
    assert [port.name for port in placed.ports] == ["A_T", "A_B", "B_T", "B_B"]
    assert len(drawn_boxes(placed.tcl, "mimcap")) == 4


# Shared plates
@pytest.mark.parametrize("plate", ["top", "bottom"])
@pytest.mark.parametrize("shared, says", [
    ({"C": "X"}, r"'C' is not one of the capacitors"),
    ({"A": "x"}, r"A's bus 'x' can't be a port name"),
    ({"A": "X_B"}, r"A's bus 'X_B' can't be a port name"),
    ({"A": "VSS"}, r"A's bus 'VSS' is the dummies' net"),
    ({"A": "B", "B": "X"}, r"A's bus 'B' is the name of a capacitor whose {plate} plate is on bus 'X'"),
    ([("A", "X")], r"\[\('A', 'X'\)\] is not a mapping"),
])
def test_bad_sharing_is_refused(plate, shared, says):
    with pytest.raises(ParameterError, match=rf"^{plate}: {says.format(plate=plate)}"):
        cap_row({"A": 2, "B": 2}, unit=5.0, **{plate: shared})


def test_capacitors_sharing_both_buses_are_refused():
    with pytest.raises(ParameterError, match=r"^top: A and C share their bottom bus as well"):
        cap_row({"A": 2, "B": 2, "C": 2}, unit=5.0, top={"A": "X", "C": "X"}, bottom={"A": "Y", "C": "Y"})
    assert cap_row({"A": 2, "B": 2, "C": 2}, unit=5.0, top={"A": "X", "C": "X"}, bottom={"A": "Y", "B": "Y"}).tcl


@pytest.mark.parametrize("top, bottom, ports", [
    (None, None, ["A_T", "A_B", "B_T", "B_B", "VSS"]),
    (None, {"A": "X", "B": "X"}, ["A_T", "X_B", "B_T", "VSS"]),
    (None, {"B": "A"}, ["A_T", "A_B", "B_T", "VSS"]),
    (None, {"A": "B"}, ["A_T", "B_B", "B_T", "VSS"]),
    ({"A": "X", "B": "X"}, None, ["X_T", "A_B", "B_B", "VSS"]),
])
def test_shared_plates_give_one_bus(top, bottom, ports):
    placed = cap_row({"A": 2, "B": 2}, unit=5.0, top=top, bottom=bottom)
    assert [port.name for port in placed.ports] == ports
    assert sorted(key for key in placed.anchors if key.startswith("bus:")) == sorted(f"bus:{name}" for name in ports)


# Unit size limits
def test_unit_under_least_is_refused():
    with pytest.raises(ParameterError, match=r"^unit: .* under"):
        cap_row({"A": 2}, unit=snap(UNIT_MIN - 0.005))


def test_unit_at_least_is_drawn():
    assert cap_row({"A": 2}, unit=UNIT_MIN).tcl


def test_unit_over_largest_is_refused():
    with pytest.raises(ParameterError, match=r"^unit: .* over"):
        cap_row({"A": 2}, unit=snap(UNIT_MAX + 0.005))


def test_unit_at_largest_is_drawn():
    assert cap_row({"A": 2}, unit=UNIT_MAX).tcl


@pytest.mark.parametrize("unit", [5.0001, float("nan"), float("inf"), "5", None, True])
def test_unit_off_grid_or_not_a_length_is_refused(unit):
    with pytest.raises(ParameterError, match=r"^unit: "):
        cap_row({"A": 2}, unit=unit)


# The drawn row
@pytest.mark.parametrize("capacitors, unit, pattern, dummies, top, bottom", [
    ({"A": 2, "B": 2}, 5.0, None, 1, None, None),
    ({"A": 2, "B": 2}, UNIT_MIN, None, 0, None, None),
    ({"A": 2, "B": 2}, 12.0, "A . B B . A", 2, None, {"A": "X", "B": "X"}),
    ({"A": 4, "B": 3, "C": 2}, 5.72, None, 1, {"A": "S", "B": "S"}, {"C": "A"}),
    ({"CCP": 2, "CCN": 2}, cap_cmfb.CC_UNIT, None, 1, None, CMFB),
    ({"CSP": 2, "CSN": 2}, cap_cmfb.CS_UNIT, None, 2, None, None),
])
def test_both_plates_of_every_unit_reach_their_buses(capacitors, unit, pattern, dummies, top, bottom):
    """Follow each plate through its tabs, vias and tracks to the labelled bus, and check the centroids."""
    placed = cap_row(capacitors, unit, pattern=pattern, dummies=dummies, top=top, bottom=bottom)
    units, nets = _plates(placed)
    expected = (["."] * dummies + (place_row(capacitors) if pattern is None else pattern.split())
                + ["."] * dummies)
    assert len(units) == len(expected)
    top_bus = {name: f"{(top or {}).get(name, name)}_T" for name in capacitors}
    bottom_bus = {name: f"{(bottom or {}).get(name, name)}_B" for name in capacitors}
    owners = []
    for (x, top_names, bottom_names), owner in zip(units, expected):
        if owner == ".":
            assert top_names == bottom_names == {"VSS"}, f"dummy at x = {x}"
            continue
        assert top_names == {top_bus[owner]}, f"{owner} at x = {x}: top plate on {top_names}"
        assert bottom_names == {bottom_bus[owner]}, f"{owner} at x = {x}: bottom plate on {bottom_names}"
        owners.append((x, owner))

    # Every label sits on a net of its own
    assert sum(len(names) for names in nets.labels.values()) == len(placed.ports)
    assert all(len(names) == 1 for names in nets.labels.values())

    middle = placed.outline.cx
    for name, count in capacitors.items():
        xs = [x for x, owner in owners if owner == name]
        assert len(xs) == count
        assert sum(xs) / count == pytest.approx(middle, abs=0.003), name
    print(f"{len(units)} units traced, every centroid at x = {middle:.3f}")


def test_every_port_is_labelled_on_its_bus():
    placed = cap_row({"A": 2, "B": 2}, unit=5.0, bottom={"A": "X", "B": "X"})
    labels = drawn_labels(placed.tcl)
    assert list(labels) == [port.name for port in placed.ports] == ["A_T", "X_B", "B_T", "VSS"]
    for port in placed.ports:
        layer, box = labels[port.name]
        bus = placed.anchors[f"bus:{port.name}"]
        assert layer == port.layer == "metal3" and layer in METALS
        assert bus.x1 <= box.x1 and box.x2 <= bus.x2 and bus.y1 <= box.y1 and box.y2 <= bus.y2
        assert bus in drawn_boxes(placed.tcl, "metal3")
        assert (bus.x1, bus.x2) == (placed.outline.x1, placed.outline.x2)


def test_buses_leave_the_row_on_their_sides():
    placed = cap_row({"A": 2, "B": 2}, unit=5.0)
    plates = placed.anchors["plates"]
    for port in placed.ports:
        bus = placed.anchors[f"bus:{port.name}"]
        assert bus.y1 > plates.y2 if port.name.endswith("_T") else bus.y2 < plates.y1, port.name


def test_wide_plates_keep_mn_f():
    narrow = drawn_boxes(cap_row({"A": 2}, unit=8.8, dummies=0).tcl, "mimcap")
    wide = drawn_boxes(cap_row({"A": 2}, unit=8.805, dummies=0).tcl, "mimcap")
    gap = [round(mims[1].x1 - mims[0].x2 - 2 * 0.6, 3) for mims in (narrow, wide)]
    print(f"plate gaps {gap[0]} um at 10.0 um plates, {gap[1]} um at 10.005 um")
    assert gap == [0.24, 0.6]


def test_tcl_is_byte_identical():
    arguments = dict(capacitors={"A": 4, "B": 3, "C": 2}, unit=5.72, bottom={"C": "A"}, dummies=2)
    assert cap_row(**arguments).tcl == cap_row(**arguments).tcl


def test_cell_tcl_is_byte_identical(tmp_path):
    for run in ("one", "two"):
        layout.build("cap_cmfb", tmp_path / run, run_magic=False)
    for cell in ("cap_cmfb", "cap_cmfb_cc", "cap_cmfb_cs"):
        one, two = ((tmp_path / run / "tcl" / f"{cell}.tcl").read_bytes() for run in ("one", "two"))
        assert one == two, cell


# cap_cmfb
def test_cmfb_units_keep_each_capacitor_within_one_percent():
    for farads, unit in ((cap_cmfb.CC_FF, cap_cmfb.CC_UNIT), (cap_cmfb.CS_FF, cap_cmfb.CS_UNIT)):
        value = cap_cmfb.UNITS * unit_capacitance(unit)
        print(f"{cap_cmfb.UNITS} units of {unit} um: {value:.2f} fF for {farads:g} fF")
        assert value == pytest.approx(farads, rel=0.01)
    assert (cap_cmfb.CC_UNIT, cap_cmfb.CS_UNIT) == (8.11, 5.72)


def test_cmfb_ports_match_the_schematic():
    placed = layout.CELLS["cap_cmfb"]()
    labels = drawn_labels(placed.tcl)
    schematic = (ROOT / "schematics" / "cap_cmfb.spice").read_text()
    ports = next(line for line in schematic.splitlines() if line.startswith(".subckt")).split()[2:]
    assert list(labels) == [port.name for port in placed.ports] == ports
    for port in placed.ports:
        assert labels[port.name] == ("metal3", port.box)
        assert port.box in drawn_boxes(placed.tcl, "metal3")


def test_cmfb_schematic_holds_every_drawn_unit():
    """The schematic's sizes and counts, against the two rows as drawn."""
    rows = [layout.CELLS[cell]() for cell in ("cap_cmfb_cc", "cap_cmfb_cs")]
    drawn = {}
    for row in rows:
        for mim in drawn_boxes(row.tcl, "mimcap"):
            drawn[round(mim.width, 3)] = drawn.get(round(mim.width, 3), 0) + 1
    written = {}
    for line in (ROOT / "schematics" / "cap_cmfb.spice").read_text().splitlines():
        match = re.match(r"^X\w+ \w+ \w+ cap_cmim w=([\d.]+)u l=\1u m=(\d+)$", line)
        if match:
            written[float(match[1])] = written.get(float(match[1]), 0) + int(match[2])
    print(f"drawn {drawn}, written {written}")
    assert drawn == written == {cap_cmfb.CC_UNIT: 6, cap_cmfb.CS_UNIT: 8}


def test_cmfb_rows_share_their_vss_bus():
    """Place the Cs row as the cell's Tcl does, upside down, and find its VSS bus on the Cc row's."""
    placed = layout.CELLS["cap_cmfb"]()
    cc, cs = (layout.CELLS[cell]() for cell in placed.uses)
    assert placed.uses == ("cap_cmfb_cc", "cap_cmfb_cs")
    spots = {}
    for line in placed.tcl.splitlines():
        words = line.split()
        if words and words[0] == "getcell":
            spots[words[1]] = Transform(float(words[-2][:-2]), float(words[-1][:-2]), words[2])
    assert spots["cap_cmfb_cc"] == Transform(0.0, 0.0, "0")
    assert spots["cap_cmfb_cs"].orientation == "v"
    low, high = cc.anchors["bus:VSS"], spots["cap_cmfb_cs"].box(cs.anchors["bus:VSS"])
    print(f"Cc row's VSS bus {low}, Cs row's {high}")
    assert (high.y1, high.y2) == (low.y1, low.y2)
    assert low.x1 <= high.x1 < high.x2 <= low.x2
    assert placed.anchors["bus:VSS"] == low
    outline = spots["cap_cmfb_cs"].box(cs.outline)
    assert outline.y2 == low.y2 and placed.outline == cc.outline.union(outline)


# The bench's netlist against the hand calculation
def _kit_env(tmp_path: Path, library: str) -> dict[str, str]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the capcmfb bench tests need it")
    if not (MODELS / "cornerCAP.lib").exists():
        pytest.fail(f"the kit's models are not under {MODELS}")
    run = tmp_path / "run"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(f".lib {MODELS}/cornerCAP.lib {library}\n.temp 27\n")
    (run / "cells.spice").write_text((ROOT / "schematics" / "cap_cmfb.spice").read_text())
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                "SIGNOFF_SEED": "", "PDK_ROOT": str(MODELS.parents[3])})
    return env


@pytest.mark.parametrize("library, area", [("cap_typ", 1.5), ("cap_bcs", 1.35), ("cap_wcs", 1.65)])
def test_bench_values_match_the_hand_calculation(tmp_path, library, area):
    figures = bench.run("capcmfb", _kit_env(tmp_path, library))
    for name, unit in (("ccp", cap_cmfb.CC_UNIT), ("ccn", cap_cmfb.CC_UNIT), ("csp", cap_cmfb.CS_UNIT),
                       ("csn", cap_cmfb.CS_UNIT)):
        hand = cap_cmfb.UNITS * unit_capacitance(unit, area=area)
        value = figures[f"c_{name}_ff"]
        print(f"{library} {name}: {value:.3f} fF, hand {hand:.3f} fF")
        assert value == pytest.approx(hand, rel=0.002)


def test_bench_without_the_cell_fails(tmp_path):
    env = _kit_env(tmp_path, "cap_typ")
    Path(env["SIGNOFF_NETLIST"]).write_text("* no cells\n")
    with pytest.raises(bench.BenchError, match="unknown subckt|could not find|error"):
        bench.run("capcmfb", env)


def test_bench_with_a_cut_cell_fails(tmp_path):
    env = _kit_env(tmp_path, "cap_typ")
    netlist = Path(env["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    netlist.write_text(text[:text.index("XCSP")])
    with pytest.raises(bench.BenchError):
        bench.run("capcmfb", env)
