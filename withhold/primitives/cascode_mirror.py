"""Interdigitated cascode current mirror."""

from __future__ import annotations

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import ParameterError, check_fingers, check_kit, check_mos
from withhold.primitives.diff_pair import BUS, BUS_GAP, BUS_SPACE, CLEAR, CW, M1W, VIA
from withhold.primitives.guard_ring import guard_ring, outer_ring
from withhold.rules import KIT, rule, snap, snap_up

STRAP = 0.30                             # Metal3 strap from the IN bus to the mirror-gate bus
STRAP_GAP = 0.50                         # strap to the row's first strip


def _count(name: str, value) -> int:
    if not isinstance(value, int) or isinstance(value, bool) or value < 2 or value % 2:
        raise ParameterError(f"{name}: {value!r}; fingers come in pairs that share a drain, so it must be even, at least 2")
    check_fingers(name, value)
    return value // 2


def _check_length(device: str, w: float, name: str, value: float) -> dict:
    try:
        return check_mos(device, w, value)
    except ParameterError as error:
        text = str(error)
        raise ParameterError(f"{name}{text[1:]}" if text.startswith("l:") else text) from None


def pattern(ref_fingers: int, out_fingers: int) -> list[str]:
    """Unit roles along the row, 'R' (reference) and 'O' (output), two fingers a unit."""
    ref_units, out_units = _count("ref_fingers", ref_fingers), _count("out_fingers", out_fingers)
    if ref_units % 2 and out_units % 2:
        raise ParameterError(f"ref_fingers: {ref_fingers} with out_fingers {out_fingers} gives an odd number of units "
                             "to both devices, so no row puts both centroids at its middle")

    # Spread half of each device's units over the left half, then mirror it
    total = ref_units + out_units
    half = total // 2
    places = {round((index + 0.5) * half / (ref_units // 2) - 0.5) for index in range(ref_units // 2)} if ref_units // 2 else set()
    left = ["R" if index in places else "O" for index in range(half)]
    middle = [] if total % 2 == 0 else (["R"] if ref_units % 2 else ["O"])
    return left + middle + left[::-1]


def centroids(units: list[str]) -> dict[str, float]:
    """Centroids in units of the unit pitch."""
    found = {}
    for role in ("R", "O"):
        places = [index for index, each in enumerate(units) if each == role]
        found[role] = sum(places) / len(places)
    return found


def cascode_mirror(device: str, w: float, l_mirror: float, l_cascode: float, ref_fingers: int, out_fingers: int,
                   name: str | None = None, kit: str = KIT) -> Placed:
    check_kit(kit)
    limits = _check_length(device, w, "l_mirror", l_mirror)
    _check_length(device, w, "l_cascode", l_cascode)
    least = snap(rule("Cnt.a") + 2 * rule("Cnt.c"))
    if w < least - 1e-9:
        raise ParameterError(f"w: {w} um is under one contact with its Activ enclosure ({least} um), "
                             "which every strip of a stacked row needs")
    units = pattern(ref_fingers, out_fingers)
    nmos = limits["polarity"] == "n"
    name = name or f"cascode_mirror_{device}"
    diff, dcont = ("hvndiff", "hvndc") if nmos else ("hvpdiff", "hvpdc")

    # Gates and strips along the row: a dummy at each end, and each unit reads
    # S Gm X Gc D Gc X Gm S, with S shared with its neighbours
    gates: list[tuple[str, str]] = [("dummy", "")]
    for unit in units:
        gates += [("mirror", unit), ("cascode", unit), ("cascode", unit), ("mirror", unit)]
    gates.append(("dummy", ""))
    strip_net = ["S", "S"]
    for unit in units:
        strip_net += [f"X{unit}", unit, f"X{unit}", "S"]
    strip_net.append("S")
    length_of = {"dummy": l_mirror, "mirror": l_mirror, "cascode": l_cascode}

    strip = snap_up(CW + 2 * rule("Cnt.f"))
    strip_x, gate_x = [], []
    x = 0.0
    for role, _ in gates:
        strip_x.append(snap(x))
        gate_x.append(snap(x + strip))
        x = snap(x + strip + length_of[role])
    strip_x.append(snap(x))
    length = snap(x + strip)

    tcl = Tcl()
    tcl.comment(f"{name}: {device} w={w} l={l_mirror} (mirror) and {l_cascode} (cascode), "
                f"{ref_fingers}:{out_fingers} fingers, units {''.join(units)}")

    # Activ row
    tcl.paint(diff, Box(0, 0, length, w))
    cont_y = (rule("Cnt.c"), snap(w - rule("Cnt.c")))

    # Place gate buses below the row, mirror gates nearest
    m1_low = snap(cont_y[0] - rule("M1.c1"))
    pc_top = snap(min(m1_low - rule("M1.b") - rule("M1.c1"), -rule("Cnt.e")))
    pc = (snap(pc_top - CW), pc_top)
    poly_low = snap(pc[0] - rule("Cnt.d"))
    poly_high = snap(w + rule("Gat.c"))
    gate_bus_top = snap(pc[0] - rule("M1.c1") - BUS_GAP)
    gate_buses = {"mirror": Box(0, gate_bus_top - BUS, length, gate_bus_top)}
    gate_buses["cascode"] = gate_buses["mirror"].moved(0, -(BUS + BUS_SPACE))

    # Place strip buses above the row: sources, the two middle nodes, then the drains
    strip_bus_low = snap(poly_high + BUS_GAP)
    strip_buses = {}
    for index, net in enumerate(("S", "XR", "XO", "R", "O")):
        y1 = snap(strip_bus_low + index * (BUS + BUS_SPACE))
        strip_buses[net] = Box(0, y1, length, y1 + BUS)

    def via_in(bus: Box, x: float) -> Box:
        return Box(snap(x - VIA / 2), snap(bus.cy - VIA / 2), snap(x - VIA / 2) + VIA, snap(bus.cy - VIA / 2) + VIA)

    # Strips
    for k, net in enumerate(strip_net):
        cx = snap(strip_x[k] + strip / 2)
        via = via_in(strip_buses[net], cx)
        tcl.paint("metal1", Box(snap(cx - M1W / 2), m1_low, snap(cx - M1W / 2) + M1W, snap(via.y2 + rule("V1.c1"))))
        tcl.contact(dcont, Box(snap(cx - CW / 2), cont_y[0], snap(cx - CW / 2) + CW, cont_y[1]))
        tcl.via("metal1", via)

    # Gates
    dummy_pads = []
    for k, (role, _) in enumerate(gates):
        x1 = gate_x[k]
        gate_length = length_of[role]
        tcl.paint("poly", Box(x1, poly_low, snap(x1 + gate_length), poly_high))
        cx = snap(x1 + gate_length / 2)
        pad = Box(snap(cx - M1W / 2), snap(pc[0] - rule("M1.c1")), snap(cx - M1W / 2) + M1W, snap(pc[1] + rule("M1.c1")))
        if role == "dummy":
            dummy_pads.append(pad)
        else:
            via = via_in(gate_buses[role], cx)
            tcl.paint("metal1", Box(pad.x1, snap(via.y1 - rule("V1.c1")), pad.x2, pad.y2))
            tcl.via("metal1", via)
        tcl.contact("polycont", Box(snap(cx - CW / 2), pc[0], snap(cx - CW / 2) + CW, pc[1]))

    # Strap the reference drains to the mirror gates on Metal3, left of the row
    strap = Box(snap(-STRAP_GAP - STRAP), gate_buses["mirror"].y1, -STRAP_GAP, strip_buses["R"].y2)
    for net_bus in (gate_buses["mirror"], strip_buses["R"]):
        tcl.paint("metal2", Box(strap.x1, net_bus.y1, 0, net_bus.y2))
        tcl.via("metal2", via_in(net_bus, strap.cx))
    tcl.paint("metal3", strap)

    # Metal2 buses
    for bus in (*gate_buses.values(), *strip_buses.values()):
        tcl.paint("metal2", bus)

    core = Box(strap.x1, gate_buses["cascode"].y1, length, strip_buses["O"].y2)
    inner = guard_ring("ptap" if nmos else "nwell", core.grow(snap_up(CLEAR)))
    tcl_text = tcl.text() + inner.tcl

    # Tie the sources and the dummy gates to the inner ring
    tie = Tcl()
    source_bus = strip_buses["S"]
    right = inner.anchors["right"]
    tie.paint("metal2", Box(length, source_bus.y1, right.x2, source_bus.y2))
    tie.via("metal1", via_in(source_bus, right.cx))
    for pad in dummy_pads:
        tie.paint("metal1", Box(pad.x1, inner.anchors["bottom"].y1, pad.x2, pad.y2))
    tcl_text += tie.text()

    # Outer ring (PMOS only)
    outer_tcl, outline, ring_ports = outer_ring(inner, nmos)
    tcl_text += outer_tcl

    # Label ports, buses first
    ports = [Port(port, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + BUS), bus.y2)) for port, bus in
             (("IN", strip_buses["R"]), ("OUT", strip_buses["O"]), ("CASC", gate_buses["cascode"]))]
    ports += sorted(ring_ports, key=lambda port: port.name)
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)
    return Placed(name, tcl_text + labels.text(), ports, outline, {"core": core, "rail": inner.anchors["inner"]})
