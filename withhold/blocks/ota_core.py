"""Telescopic OTA core."""

from __future__ import annotations

from withhold.blocks import booster
from withhold.blocks.wiring import WIRE, Wiring
from withhold.magic import Box, Placed, Port
from withhold.primitives.guard_ring import guard_ring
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
    return tgate(w_n=0.3, l_n=0.45, fingers_n=1, w_p=0.8, l_p=0.4, fingers_p=1, name="tg_cmfb")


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
# The boosters stand on this line, which keeps their lowest bias lines over the input pair's
# drains and clear of the input wires, and leaves room for the CMFB switches above them
BOOSTER_FLOOR = 4.0
DROP_IN = 8.6                            # booster's own x of a drop onto its inner end
# Booster's own x of the bias drops
BIAS_DROPS = {"VBP": 1.0, "VBN": 1.8, "VCNB": 2.6, "VCPB": 2.6, "VXREF": 3.4, "VYREF": 3.4}
SPINE_GAP = 1.0
SPINE_PITCH = 0.6
SPINE_OVER = 4.0                         # spines reach this far over the PMOS boosters, for the bias's outputs
BIAS = ("VBP", "VBN", "VCNB", "VCPB", "VXREF", "VYREF")
STRAP = 1.0                              # supply straps on Metal4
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
    floor = BOOSTER_FLOOR
    for key in ("bn", "bp"):
        cell = cells[key]
        y0 = snap(floor - cell.outline.y1)
        boosters[key + "l"] = wiring.place(cell, f"x{key}l", snap(-inner_edge - cell.outline.x2), y0)
        boosters[key + "r"] = wiring.place(cell, f"x{key}r", snap(inner_edge + cell.outline.x2), y0, "h")
        floor = boosters[key + "l"].outline.y2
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
    wiring.horizontal("metal4", vdd_line, left_edge, outer_edge + SPINE_GAP + len(BIAS) * SPINE_PITCH, "VDD",
                      width=STRAP)
    for x in (-SUPPLY_X[2], -SUPPLY_X[0], SUPPLY_X[0], SUPPLY_X[2]):
        wiring.land(pload_.bus("VDD"), x, "VDD")
        wiring.via("via3", x, vdd_line, "VDD")

    # Boosters: VSS bus up or down to the VSS strap, the NMOS booster's VDD bus up to the PMOS one's
    for side in ("l", "r"):
        for key in ("bn", "bp"):
            instance = boosters[key + side]
            wiring.drop("VSS", instance.bus("VSS"), _own_x(instance, SUPPLY_DROPS[key, "VSS"]), vss_line)
        x = _own_x(boosters["bn" + side], SUPPLY_DROPS["bn", "VDD"])
        wiring.straight("VDD", boosters["bn" + side].bus("VDD"), boosters["bp" + side].bus("VDD"), x)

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
LINE_PITCH = 0.80                        # between the two gate lines of a row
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

        # Keep the two lines a line pitch apart whatever the device widths put between the buses
        bar_y = placed[row, 0].bus("CLKB").cy
        clock_y = max(placed[row, 0].bus("CLK").cy, snap(bar_y + LINE_PITCH))
        lines = ((clock, "CLK", CLK_X, clock_y), (clock_bar, "CLKB", CLKB_X, bar_y))
        for net, pin, own_x, y in lines:
            for column in (0, 1):
                x = _own_x(placed[row, column], own_x)
                _, bus_y = wiring.land(placed[row, column].bus(pin), x, net)
                if bus_y != y:
                    wiring.vertical("metal3", x, bus_y, y, net)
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


HOP_GAP = 0.6                            # Metal3 to Metal4 change under the capacitors
CAP_GAP = 1.0
HOPS = {"CC_B": 11.5, "CSN_B": 19.5, "CSP_B": 19.5, "CSP_T": 28.0, "CSN_T": 28.0, "VSS": 0.0}
# Left block's own x of the clock and VOCM columns, clear of its gate and tap via stacks
CLOCK_X = {"PHI1": 2.15, "PHI1B": 2.75, "PHI2": 4.2, "PHI2B": 4.8, "VOCM": 1.1}
TOP_PITCH = 0.8                          # Metal5 lines along the top edge
RING_GAP = 1.0                           # contents to the outer ring
OUT_DROP = 1.6                           # block's own x of the output drop onto its phi2 switch
TP_DROP = 13.2                           # block's own x of the CMFB node's drop
TP_RISE = 0.8                            # CMFB node's track above the switches' B buses
VBN_DROP = 12.5                          # block's own x of VBN's drop onto its phi1 switch
PORT = 0.60                              # length of a port's label


def core() -> Placed:
    """ota_core: the amplifier with its CMFB, in an outer p+ ring."""
    from withhold.layout import CELLS

    wiring = Wiring()
    info = amplifier(wiring)
    column, boosters, spines = info["column"], info["boosters"], info["spines"]
    outer_edge = info["outer_edge"]

    # Place the CMFB switches on the boosters and the capacitors over the loads
    block = switches()
    floor = boosters["bpl"].outline.y2
    sides = {"N": wiring.place(block, "xswn", -outer_edge, snap(floor - block.outline.y1)),
             "P": wiring.place(block, "xswp", outer_edge, snap(floor - block.outline.y1), "h")}
    for side, key in (("l", "N"), ("r", "P")):
        instance = boosters["bp" + side]
        wiring.drop("VDD", instance.bus("VDD"), _own_x(instance, SUPPLY_DROPS["bp", "VDD"]),
                    sides[key].anchor("line0:VDD").cy)
    for instance in (*boosters.values(), *sides.values()):
        wiring.obstruct_cell(instance, "metal3", CELLS)
    caps = CELLS["cap_cmfb"]()
    cap_floor = snap(max(info["top"], sides["N"].outline.y2) + CAP_GAP)
    cap = wiring.place(caps, "xcap", snap(-(caps.outline.x1 + caps.outline.x2) / 2), snap(cap_floor - caps.outline.y1))
    wiring.obstruct_cell(cap, "metal4", CELLS)
    hop_y = snap(cap.outline.y1 - HOP_GAP)

    def hop(net: str, x: float, target: Box, from_y: float) -> None:
        """Metal3 up to under the capacitors, then Metal4 over their lower buses onto `target`."""
        wiring.vertical("metal3", x, from_y, hop_y, net)
        wiring.via("via3", x, hop_y, net)
        wiring.vertical("metal4", x, hop_y, target.cy, net)
        wiring.via("via3", x, target.cy, net)

    # Outputs onto Cc's top plates, on to the top edge, and to their phi2 switches
    top_lines = snap(cap.outline.y2 + RING_GAP)
    for net, side, plate, key in (("OUTN", -1, "CCN_T", "N"), ("OUTP", 1, "CCP_T", "P")):
        x, y = info["outputs"][net]
        hop(net, x, cap.bus(plate), y)
        wiring.vertical("metal4", x, cap.bus(plate).cy, top_lines, net)
        switch_bus = sides[key].bus("OUT")
        drop_x = _own_x(sides[key], OUT_DROP)
        wiring.via("via3", x, switch_bus.cy, net)
        wiring.horizontal("metal4", switch_bus.cy, x, drop_x, net)
        wiring.drop(net, switch_bus, drop_x, switch_bus.cy)

    # CMFB node: from the tail's gate bus onto Cc's bottom plates and the phi2 switches
    tail_bus = column["tail"].bus("CMFB_TP")
    for side, key in ((-1, "N"), (1, "P")):
        x = side * CMFB_X
        _, y = wiring.land(tail_bus, x, "CMFB_TP")
        hop("CMFB_TP", x, cap.bus("CC_B"), y)
        switch_bus = sides[key].bus("TP")
        track = snap(switch_bus.cy + TP_RISE)
        drop_x = _own_x(sides[key], TP_DROP)
        wiring.via("via3", x, track, "CMFB_TP")
        wiring.horizontal("metal4", track, x, drop_x, "CMFB_TP")
        wiring.drop("CMFB_TP", switch_bus, drop_x, track)

    # Cs plates: A switches onto Cs's top plates, B switches onto its bottom plates
    for key, side in (("N", -1), ("P", 1)):
        plate_a, plate_b = f"CS{key}_T", f"CS{key}_B"
        bus = sides[key].bus("SA")
        x = side * HOPS[plate_a]
        _, y = wiring.land(bus, x, f"S{key}A")
        if plate_a == "CSN_T":
            wiring.vertical("metal3", x, y, cap.bus(plate_a).cy, f"S{key}A")
        else:
            hop(f"S{key}A", x, cap.bus(plate_a), y)
        bus = sides[key].bus("SB")
        x = side * HOPS[plate_b]
        _, y = wiring.land(bus, x, f"S{key}B")
        hop(f"S{key}B", x, cap.bus(plate_b), y)

    # Dummy capacitors' VSS from the loads' outer ring
    y = snap(column["pload"].outline.y2 - TAP / 2)
    wiring.tap(0.0, y, "VSS")
    hop("VSS", 0.0, cap.bus("VSS"), y)

    # Clocks and VOCM down both sides from Metal5 lines along the top edge
    nets = ("PHI1", "PHI1B", "PHI2", "PHI2B", "VOCM")
    tops = {net: snap(top_lines + k * TOP_PITCH) for k, net in enumerate(nets)}
    for net in nets:
        ends = []
        for key in ("N", "P"):
            x = _own_x(sides[key], CLOCK_X[net])
            if net == "VOCM":
                _, y = wiring.land(sides[key].bus("VOCM"), x, net)
            else:
                y = sides[key].anchor(f"line:{net}").cy
                wiring.via("via3", x, y, net)
            wiring.vertical("metal3", x, y, tops[net], net)
            wiring.via("via3", x, tops[net], net)
            wiring.via("via4", x, tops[net], net)
            ends.append(x)
        wiring.horizontal("metal5", tops[net], ends[0], ends[1], net)

    # VBN to the phi1 switches: from the spine on the right, up from the left booster on the left
    right_bus = sides["P"].bus("VBN")
    drop_x = _own_x(sides["P"], VBN_DROP)
    wiring.horizontal("metal4", right_bus.cy, spines["VBN"], drop_x, "VBN")
    wiring.via("via3", spines["VBN"], right_bus.cy, "VBN")
    wiring.drop("VBN", right_bus, drop_x, right_bus.cy)
    info["spine_ys"]["VBN"].append(right_bus.cy)
    left_bus = sides["N"].bus("VBN")
    x = _own_x(boosters["bpl"], BIAS_DROPS["VBN"])
    y = boosters["bpl"].bus("VBN").cy
    wiring.vertical("metal3", x, y, left_bus.cy, "VBN")
    wiring.via("via3", x, left_bus.cy, "VBN")
    drop_x = _own_x(sides["N"], VBN_DROP)
    wiring.horizontal("metal4", left_bus.cy, x, drop_x, "VBN")
    wiring.drop("VBN", left_bus, drop_x, left_bus.cy)

    # Bias spines, each over the whole span of the boosters' bias lines, so that the bias can
    # come in at any height there
    ports = []
    spine_anchors = {}
    low = min(min(info["spine_ys"][net]) for net in BIAS)
    high = max(max(max(info["spine_ys"][net]) for net in BIAS if net != "VBN"),
               snap(boosters["bpr"].outline.y2 + SPINE_OVER))
    for net in BIAS:
        ys = info["spine_ys"][net]
        spine = wiring.vertical("metal3", spines[net], min(low, *ys), max(high, *ys), net)
        spine_anchors[f"spine:{net}"] = spine
        ports.append((net, "metal3", Box(spine.x1, spine.y1, spine.x2, snap(spine.y1 + PORT))))

    # Outer ring, tied to the VSS strap at both sides
    contents = None
    for instance in wiring.instances:
        contents = instance.outline if contents is None else contents.union(instance.outline)
    for layer, box, _ in wiring.shapes:
        if layer.startswith("metal"):
            contents = contents.union(box)
    ring = guard_ring("ptap", contents.grow(RING_GAP))
    wiring.tcl.lines.append(ring.tcl.rstrip("\n"))
    vss_line = info["vss_line"]
    sides_x = [snap(ring.anchors[piece].cx) for piece in ("left", "right")]
    for x in sides_x:
        wiring.tap(x, vss_line, "VSS")
        wiring.via("via3", x, vss_line, "VSS")
    wiring.horizontal("metal4", vss_line, sides_x[0], sides_x[1], "VSS", width=STRAP)

    # Inputs out through the bottom of the ring, outputs out at the top, VDD out on the right
    outline = ring.outline
    wiring.horizontal("metal4", info["vdd_line"], outer_edge, snap(outline.x2 - WIRE / 2), "VDD", width=STRAP)
    for net, side in (("INP", -1), ("INN", 1)):
        x = side * INPUT_X
        wiring.vertical("metal3", x, outline.y1, column["dp"].outline.y1, net)
        ports.append((net, "metal3", Box(snap(x - WIRE / 2), outline.y1, snap(x + WIRE / 2), snap(outline.y1 + PORT))))
    for net in ("OUTN", "OUTP"):
        x, _ = info["outputs"][net]
        wiring.vertical("metal4", x, top_lines, outline.y2, net)
        ports.append((net, "metal4", Box(snap(x - WIRE / 2), snap(outline.y2 - PORT), snap(x + WIRE / 2), outline.y2)))
    for net in nets:
        ports.append((net, "metal5", Box(snap(-PORT / 2), snap(tops[net] - WIRE / 2), snap(PORT / 2),
                                         snap(tops[net] + WIRE / 2))))
    y = snap(tail_bus.cy + PORT)
    ports.append(("CMFB_TP", "metal3", Box(snap(-CMFB_X - WIRE / 2), y, snap(-CMFB_X + WIRE / 2), snap(y + PORT))))
    for net, line in (("VDD", info["vdd_line"]), ("VSS", vss_line)):
        ports.append((net, "metal4", Box(snap(-PORT / 2), snap(line - STRAP / 2), snap(PORT / 2), snap(line + STRAP / 2))))
    wiring.check()

    # Label the ports in the schematic's order
    order = ("INP", "INN", "OUTP", "OUTN", "CMFB_TP", "VOCM", "PHI1", "PHI1B", "PHI2", "PHI2B", *BIAS, "VDD", "VSS")
    found = {name: Port(name, layer, box) for name, layer, box in ports}
    wiring.label([found[name] for name in order])
    anchors = {f"port:{name}": port.box for name, port in found.items()}
    anchors.update(spine_anchors)
    anchors["ring"] = ring.anchors["inner"]
    anchors["vdd_line"] = Box(outline.x1, snap(info["vdd_line"] - STRAP / 2), outline.x2,
                              snap(info["vdd_line"] + STRAP / 2))
    anchors["vss_line"] = Box(outline.x1, snap(vss_line - STRAP / 2), outline.x2, snap(vss_line + STRAP / 2))
    uses = tuple(dict.fromkeys(instance.cell.name for instance in wiring.instances))
    return Placed("ota_core", wiring.tcl.text(), [found[name] for name in order], outline, anchors, uses)
