"""Telescopic OTA core."""

from __future__ import annotations

from withhold.blocks import booster
from withhold.blocks.wiring import WIRE, Wiring
from withhold.magic import Box, Placed, Port
from withhold.primitives.diff_pair import diff_pair
from withhold.primitives.matched_pair import finger_row, matched_pair
from withhold.primitives.tgate import tgate
from withhold.rules import snap

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def ncas() -> Placed:
    return matched_pair(NMOS, 10.0, 0.5, 8, ("OUTN", "GCN", "XN"), ("OUTP", "GCP", "XP"), name="ota_ncas")


def pcas() -> Placed:
    return matched_pair(PMOS, 10.0, 0.5, 8, ("OUTN", "GPN", "YN"), ("OUTP", "GPP", "YP"), name="ota_pcas")


def pload() -> Placed:
    return matched_pair(PMOS, 9.38, 1.0, 8, ("YN", "VBP", "VDD"), ("YP", "VBP", "VDD"), name="ota_pload")


def tail() -> Placed:
    return finger_row(NMOS, 10.0, 1.0, 16, ("TAIL", "CMFB_TP", "VSS"), name="ota_tail")


def tg_cmfb() -> Placed:
    return tgate(w_n=0.5, l_n=0.45, fingers_n=1, w_p=1.3, l_p=0.4, fingers_p=1, name="tg_cmfb")


def _centred(cell: Placed) -> float:
    """Origin x that puts the cell's outline on the vertical axis."""
    return snap(-(cell.outline.x1 + cell.outline.x2) / 2)


def dp() -> Placed:
    return diff_pair(NMOS, w=5.0, l=0.5, fingers=8, name="dp_n")


# Metal3 columns of the left half, mirrored on the right
INPUT_X = 2.0
TAIL_X = 4.0
OUT_X = 8.0
X_X = 6.5
Y_X = 5.0
CMFB_X = 11.5
GATE_X = 9.2
BOOSTER_GAP = 3.0                        # routing channel between a booster and the middle column
DROP_IN = 8.6                            # booster's own x of a drop onto its inner end
# Booster's own x of the bias drops
BIAS_DROPS = {"VBP": 1.0, "VBN": 1.8, "VCNB": 2.6, "VCPB": 2.6, "VXREF": 3.4, "VYREF": 3.4}
SPINE_GAP = 1.0
SPINE_PITCH = 0.6
BIAS = ("VBP", "VBN", "VCNB", "VCPB", "VXREF", "VYREF")
STRAP = 2.0                              # supply straps on Metal4
SUPPLY_X = (1.5, 9.5, 10.0)              # via stacks onto the tail's VSS and the loads' VDD buses
# Booster's own x of its supply drops, apart where a drop passes the other booster
SUPPLY_DROPS = {("bn", "VSS"): 6.0, ("bn", "VDD"): 7.0, ("bp", "VSS"): 5.0, ("bp", "VDD"): 6.0}
RING_X = 3.0
TAP = 0.36


def amplifier(wiring: Wiring) -> dict:
    """Place and wire the amplifier: the middle column, the boosters and the bias spines."""
    cells = {"dp": dp(), "tail": tail(), "ncas": ncas(), "pcas": pcas(), "pload": pload(),
             "bn": booster.booster_n(), "bp": booster.booster_p()}

    # Stack the middle column from the input pair up, rings touching
    column = {}
    y = 0.0
    for key in ("dp", "tail", "ncas", "pcas", "pload"):
        cell = cells[key]
        column[key] = wiring.place(cell, f"x{key}", _centred(cell), snap(y - cell.outline.y1))
        y = column[key].outline.y2
    top = y

    # Put each booster beside its cascode, its straps outwards
    half = max(column[key].outline.x2 for key in ("tail", "ncas"))
    inner_edge = snap(half + BOOSTER_GAP)
    boosters = {}
    for key, below in (("bn", "tail"), ("bp", "pcas")):
        cell = cells[key]
        y0 = snap(column[below].outline.y1 - cell.outline.y1)
        boosters[key + "l"] = wiring.place(cell, f"x{key}l", snap(-inner_edge - cell.outline.x2), y0)
        boosters[key + "r"] = wiring.place(cell, f"x{key}r", snap(inner_edge + cell.outline.x2), y0, "h")
    outer_edge = max(instance.outline.x2 for instance in boosters.values())

    def mirrored(name: str):
        return ((name + "N", -1, "l"), (name + "P", 1, "r"))

    dp_, tail_, ncas_, pcas_, pload_ = (column[key] for key in ("dp", "tail", "ncas", "pcas", "pload"))

    # Inputs from the bottom edge onto the pair's gate buses
    bottom = dp_.outline.y1
    for net, side in (("INP", -1), ("INN", 1)):
        x = side * INPUT_X
        _, y_bus = wiring.land(dp_.bus(net), x, net)
        wiring.vertical("metal3", x, bottom, y_bus, net)

    # Tail node, both sides
    for side in (-1, 1):
        wiring.straight("TAIL", dp_.bus("TAIL"), tail_.bus("TAIL"), side * TAIL_X)

    # Pair drains to the NMOS cascodes' sources and to the boosters' inputs
    for (net, side, key), drain in zip((("XN", -1, "l"), ("XP", 1, "r")), ("DP", "DN")):
        x = side * X_X
        wiring.straight(net, dp_.bus(drain), ncas_.bus(net), x)
        booster_in = boosters["bn" + key].bus("IN")
        wiring.zroute(net, ncas_.bus(net), x, booster_in, _inner(boosters["bn" + key], side), booster_in.cy)

    # Booster outputs to the cascode gates
    for net, side, key in (("GCN", -1, "l"), ("GCP", 1, "r")):
        out = boosters["bn" + key].bus("OUT")
        wiring.zroute(net, out, _inner(boosters["bn" + key], side), ncas_.bus(net), side * GATE_X, out.cy)
    for net, side, key in (("GPN", -1, "l"), ("GPP", 1, "r")):
        out = boosters["bp" + key].bus("OUT")
        wiring.zroute(net, out, _inner(boosters["bp" + key], side), pcas_.bus(net), side * GATE_X, out.cy)

    # Cascode sources to the loads and to the PMOS boosters' inputs
    for net, side, key in (("YN", -1, "l"), ("YP", 1, "r")):
        x = side * Y_X
        wiring.straight(net, pcas_.bus(net), pload_.bus(net), x)
        booster_in = boosters["bp" + key].bus("IN")
        track = pcas_.bus(net).cy
        wiring.zroute(net, pcas_.bus(net), x, booster_in, _inner(boosters["bp" + key], side), track)

    # Outputs from the NMOS cascodes over the PMOS cascodes, up past the loads
    outputs = {}
    for net, side in (("OUTN", -1), ("OUTP", 1)):
        x = side * OUT_X
        wiring.straight(net, ncas_.bus(net), pcas_.bus(net), x)
        _, y_top = wiring.land(pcas_.bus(net), x, net)
        outputs[net] = (x, y_top)

    # Bias lines along each booster bus, joined at spines right of the core
    spines = {net: snap(outer_edge + SPINE_GAP + k * SPINE_PITCH) for k, net in enumerate(BIAS)}
    spine_ys: dict[str, list[float]] = {net: [] for net in BIAS}
    for key, nets in (("bn", ("VBP", "VBN", "VCNB", "VXREF")), ("bp", ("VBP", "VBN", "VCPB", "VYREF"))):
        for net in nets:
            pin = "REF" if net in ("VXREF", "VYREF") else net
            y_line = boosters[key + "l"].bus(pin).cy
            for side in ("l", "r"):
                instance = boosters[key + side]
                x = _own_x(instance, BIAS_DROPS[net])
                wiring.land(instance.bus(pin), x, net)
                wiring.via("via3", x, y_line, net)
            wiring.horizontal("metal4", y_line, _own_x(boosters[key + "l"], BIAS_DROPS[net]), spines[net], net)
            wiring.via("via3", spines[net], y_line, net)
            spine_ys[net].append(y_line)

    # Supplies: a VSS strap over the tail's sources and a VDD strap over the loads' sources
    left_edge = -outer_edge
    vss_line = tail_.bus("VSS").cy
    wiring.horizontal("metal4", vss_line, left_edge, outer_edge, "VSS", width=STRAP)
    for x in (-SUPPLY_X[1], -SUPPLY_X[0], SUPPLY_X[0], SUPPLY_X[1]):
        wiring.land(tail_.bus("VSS"), x, "VSS")
        wiring.via("via3", x, vss_line, "VSS")
    vdd_line = pload_.bus("VDD").cy
    wiring.horizontal("metal4", vdd_line, left_edge, outer_edge, "VDD", width=STRAP)
    for x in (-SUPPLY_X[2], -SUPPLY_X[0], SUPPLY_X[0], SUPPLY_X[2]):
        wiring.land(pload_.bus("VDD"), x, "VDD")
        wiring.via("via3", x, vdd_line, "VDD")

    # Boosters: VSS bus down from the VSS strap or up to it, VDD bus from the VDD strap
    for key in ("bnl", "bnr", "bpl", "bpr"):
        instance = boosters[key]
        for net, line in (("VSS", vss_line), ("VDD", vdd_line)):
            wiring.drop(net, instance.bus(net), _own_x(instance, SUPPLY_DROPS[key[:2], net]), line)

    # PMOS cascodes' n-well ring, from the VDD strap
    ring = pcas_.anchor("ring0")
    ring_y = snap(ring.y2 - TAP / 2)
    for side in (-1, 1):
        x = side * RING_X
        wiring.tap(x, ring_y, "VDD")
        wiring.vertical("metal3", x, ring_y, vdd_line, "VDD")
        wiring.via("via3", x, vdd_line, "VDD")

    # VBP also biases the loads
    vbp_line = boosters["bpl"].bus("VBP").cy
    _, y_load = wiring.land(pload_.bus("VBP"), 0.0, "VBP")
    wiring.vertical("metal3", 0.0, vbp_line, y_load, "VBP")
    wiring.via("via3", 0.0, vbp_line, "VBP")
    return {"column": column, "boosters": boosters, "spines": spines, "spine_ys": spine_ys, "top": top,
            "outputs": outputs, "outer_edge": outer_edge, "vss_line": vss_line, "vdd_line": vdd_line}


def _own_x(instance, x: float) -> float:
    """Global x of a point at the instance's own x."""
    return instance.transform.point(x, 0.0)[0]


def _inner(instance, side: int) -> float:
    return _own_x(instance, DROP_IN)


# CMFB switch block: phi1's switches over phi2's, the Cs plate A switches outside
SWITCHES = {
    (0, 0): ("S3", "SA", "OUT", "PHI2", "PHI2B"),
    (0, 1): ("S4", "SB", "TP", "PHI2", "PHI2B"),
    (1, 0): ("S1", "SA", "VOCM", "PHI1", "PHI1B"),
    (1, 1): ("S2", "SB", "VBN", "PHI1", "PHI1B"),
}
PLATE_X = 2.5                            # switch's own x of the Metal3 joining its A buses
CLK_X = 0.6                              # switch's own x of its gate via stacks
CLKB_X = 4.75
WELL_X = 5.5                             # switch's own x of its n-well tap
VDD_X = 6.6                              # right switch's own x of the Metal3 joining the VDD lines
WELL_Y = -2.0


def switches() -> Placed:
    """One half's four CMFB switches, 2 x 2, with their clock, VDD and plate wiring."""
    wiring = Wiring()
    cell = tg_cmfb()
    width, height = cell.outline.width, cell.outline.height
    placed = {}
    for (row, column), (name, *_rest) in SWITCHES.items():
        placed[row, column] = wiring.place(cell, f"x{name.lower()}", snap(column * width - cell.outline.x1),
                                           snap(row * height - cell.outline.y1))
    left, right = 0.0, snap(2 * width)
    anchors: dict[str, Box] = {}

    # Gate lines of each row, and its VDD line over the n-well rings
    for row in (0, 1):
        clock, clock_bar = SWITCHES[row, 0][3], SWITCHES[row, 0][4]
        base = placed[row, 0].transform.y
        lines = ((clock, "CLK", CLK_X), (clock_bar, "CLKB", CLKB_X))
        for net, pin, own_x in lines:
            y = placed[row, 0].bus(pin).cy
            for column in (0, 1):
                x = _own_x(placed[row, column], own_x)
                wiring.land(placed[row, column].bus(pin), x, net)
                wiring.via("via3", x, y, net)
            anchors[f"line:{net}"] = wiring.horizontal("metal4", y, left, right, net)
        y = snap(base + WELL_Y)
        for column in (0, 1):
            x = _own_x(placed[row, column], WELL_X)
            wiring.tap(x, y, "VDD")
            wiring.via("via3", x, y, "VDD")
        anchors[f"line{row}:VDD"] = wiring.horizontal("metal4", y, left, right, "VDD")

    # Join the two rows' VDD lines outside the plate wiring
    x = _own_x(placed[0, 1], VDD_X)
    wiring.via("via3", x, anchors["line0:VDD"].cy, "VDD")
    wiring.via("via3", x, anchors["line1:VDD"].cy, "VDD")
    wiring.vertical("metal3", x, anchors["line0:VDD"].cy, anchors["line1:VDD"].cy, "VDD")

    # Join the A buses of each column
    for column, net in ((0, "SA"), (1, "SB")):
        x = _own_x(placed[0, column], PLATE_X)
        wiring.straight(net, placed[0, column].bus("A"), placed[1, column].bus("A"), x)
        anchors[f"bus:{net}"] = placed[1, column].bus("A")
    for (row, column), (_, _, net, _, _) in SWITCHES.items():
        anchors[f"bus:{net}"] = placed[row, column].bus("B")
    wiring.check()

    # Label the ports on their buses and lines
    ports = []
    for net in ("SA", "SB", "OUT", "TP", "VOCM", "VBN"):
        bus = anchors[f"bus:{net}"]
        ports.append(Port(net, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + 0.5), bus.y2)))
    for net in ("PHI1", "PHI1B", "PHI2", "PHI2B"):
        line = anchors[f"line:{net}"]
        ports.append(Port(net, "metal4", Box(line.x1, line.y1, snap(line.x1 + 0.5), line.y2)))
    line = anchors["line0:VDD"]
    ports.append(Port("VDD", "metal4", Box(line.x1, line.y1, snap(line.x1 + 0.5), line.y2)))
    ring = placed[0, 0].anchor("ring:VSS")
    ports.append(Port("VSS", "metal1", Box(ring.x1 - 0.36, ring.y1, ring.x1, snap(ring.y1 + 0.36))))
    wiring.label(ports)
    outline = placed[0, 0].outline.union(placed[1, 1].outline)
    return Placed("ota_cmfb_sw", wiring.tcl.text(), ports, outline, anchors, uses=(cell.name,))
