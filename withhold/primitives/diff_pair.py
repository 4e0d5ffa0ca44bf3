"""Interdigitated differential pair."""

from __future__ import annotations

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import ParameterError, check_fingers, check_kit, check_mos
from withhold.primitives.guard_ring import guard_ring, outer_ring
from withhold.primitives.row import CW, row_geometry
from withhold.rules import KIT, rule, snap, snap_up

M1W = CW + 2 * rule("M1.c1")             # Metal1 over a line of contacts, endcaps included
VIA = 0.20                               # Magic's via1 area, a 0.19 um cut (V1.a) with its 5 nm border
BUS = 0.50                               # Metal2 bus width
BUS_SPACE = 0.30                         # over Mn.e (0.24) for buses wider than 0.39 um
CLEAR = 0.50                             # any shape to the ring, over pSD.j1/pSD.i1 plus the implant's enclosure
BUS_GAP = 0.40                           # row (gate pads, poly ends) to the nearest bus, which keeps its vias off them


def pattern(fingers: int) -> list[str]:
    """Gate roles along the row: 'D' dummy, 'A' (INP), 'B' (INN)."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 4 or fingers % 4:
        raise ParameterError(f"fingers: {fingers!r} per side; the A B B A pattern needs a multiple of 4, at least 4")
    check_fingers("fingers", fingers)

    # Give each drain strip two fingers of one device and order these units A B B A, so that both
    # devices have their centroid at the middle of the row.
    units = ["A", "B", "B", "A"] * (fingers // 4)
    return ["D"] + [unit for unit in units for _ in (0, 1)] + ["D"]


def centroids(roles: list[str], pitch: float = 1.0) -> dict[str, float]:
    """Centroids in units of the gate pitch."""
    found = {}
    for role in ("A", "B"):
        places = [index * pitch for index, each in enumerate(roles) if each == role]
        found[role] = sum(places) / len(places)
    return found


def diff_pair(device: str, w: float, l: float, fingers: int, name: str | None = None, kit: str = KIT) -> Placed:
    check_kit(kit)
    limits = check_mos(device, w, l)
    roles = pattern(fingers)
    nmos = limits["polarity"] == "n"
    name = name or f"diff_pair_{device}"
    diff, dcont = ("hvndiff", "hvndc") if nmos else ("hvpdiff", "hvpdc")

    # Lay the row along x, strip k left of gate k
    gates = len(roles)
    row = row_geometry(device, w, l, gates)
    strip, length, narrow, band, cont_y = row.strip, row.length, row.narrow, row.band, row.cont_y
    strip_x, gate_x = row.strip_x, row.gate_x

    # Assign the strip and gate nets
    strip_net = {}
    for k in range(gates + 1):
        if k % 2 == 1 or k in (0, gates):
            strip_net[k] = "TAIL"
        else:
            strip_net[k] = {"A": "DP", "B": "DN"}[roles[k - 1]]
    gate_net = {k: {"A": "INP", "B": "INN", "D": None}[role] for k, role in enumerate(roles)}

    tcl = Tcl()
    tcl.comment(f"{name}: {device} w={w} l={l}, {fingers} fingers a side, pattern {''.join(roles)}")

    # Paint the Activ row and its strips
    tcl.paint(diff, Box(0, 0, length, w))
    if narrow:
        for k in range(gates + 1):
            x1 = strip_x(k) + (rule("Gat.d") if k > 0 else 0)
            x2 = strip_x(k) + strip - (rule("Gat.d") if k < gates else 0)
            tcl.paint(diff, Box(x1, band.y1, x2, band.y2))

    # Place gate buses below the row
    m1_low, pc, poly_low, poly_high = row.m1_low, row.pc, row.poly_low, row.poly_high
    gate_bus_top = snap(pc[0] - rule("M1.c1") - BUS_GAP)
    gate_buses = {"INP": Box(0, gate_bus_top - BUS, length, gate_bus_top)}
    gate_buses["INN"] = gate_buses["INP"].moved(0, -(BUS + BUS_SPACE))

    # Place drain buses above the row, with TAIL between the drains so each drain sees the same
    # coupling to it
    drain_bus_low = snap(row.top + BUS_GAP)
    drain_buses = {}
    for index, net in enumerate(("DP", "TAIL", "DN")):
        y1 = snap(drain_bus_low + index * (BUS + BUS_SPACE))
        drain_buses[net] = Box(0, y1, length, y1 + BUS)

    def via_in(bus: Box, x: float) -> Box:
        return Box(snap(x - VIA / 2), snap(bus.cy - VIA / 2), snap(x - VIA / 2) + VIA, snap(bus.cy - VIA / 2) + VIA)

    # Draw the source and drain strips
    for k in range(gates + 1):
        cx = snap(strip_x(k) + strip / 2)
        bus = drain_buses[strip_net[k]]
        via = via_in(bus, cx)
        tcl.paint("metal1", Box(snap(cx - M1W / 2), m1_low, snap(cx - M1W / 2) + M1W, snap(via.y2 + rule("V1.c1"))))
        tcl.contact(dcont, Box(snap(cx - CW / 2), cont_y[0], snap(cx - CW / 2) + CW, cont_y[1]))
        tcl.via("metal1", via)

    # Draw the gates
    stubs = {}
    for k in range(gates):
        x1 = gate_x(k)
        tcl.paint("poly", Box(x1, poly_low, snap(x1 + l), poly_high))
        cx = snap(x1 + l / 2)
        pad = Box(snap(cx - M1W / 2), snap(pc[0] - rule("M1.c1")), snap(cx - M1W / 2) + M1W, snap(pc[1] + rule("M1.c1")))
        stubs[k] = pad
        net = gate_net[k]
        if net is not None:
            via = via_in(gate_buses[net], cx)
            tcl.paint("metal1", Box(pad.x1, snap(via.y1 - rule("V1.c1")), pad.x2, pad.y2))
            tcl.via("metal1", via)
        tcl.contact("polycont", Box(snap(cx - CW / 2), pc[0], snap(cx - CW / 2) + CW, pc[1]))

    # Paint the Metal2 buses
    for bus in (*gate_buses.values(), *drain_buses.values()):
        tcl.paint("metal2", bus)

    # Surround the core with the inner ring
    core = Box(0, gate_buses["INN"].y1, length, max(bus.y2 for bus in drain_buses.values()))
    inner = guard_ring("ptap" if nmos else "nwell", core.grow(snap_up(CLEAR)))
    tcl_text = tcl.text() + inner.tcl

    # Drop the dummy gates on Metal1 into the inner ring's bottom side
    ring_low = inner.anchors["bottom"]
    tie = Tcl()
    for k, net in gate_net.items():
        if net is None:
            pad = stubs[k]
            tie.paint("metal1", Box(pad.x1, ring_low.y1, pad.x2, pad.y2))
    tcl_text += tie.text()

    # Add the outer ring (PMOS only)
    outer_tcl, outline, ring_ports = outer_ring(inner, nmos)
    tcl_text += outer_tcl

    # Label the ports, buses first
    ports = [Port(net, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + BUS), bus.y2)) for net, bus in
             (("INP", gate_buses["INP"]), ("INN", gate_buses["INN"]), ("DP", drain_buses["DP"]),
              ("DN", drain_buses["DN"]), ("TAIL", drain_buses["TAIL"]))]
    ports += sorted(ring_ports, key=lambda port: port.name)
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)
    anchors = {"core": core}
    anchors.update({f"bus:{net}": bus for net, bus in (*gate_buses.items(), *drain_buses.items())})
    return Placed(name, tcl_text + labels.text(), ports, outline, anchors)
