"""Transmission gate."""

from __future__ import annotations

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import ParameterError, check_fingers, check_kit, check_mos
from withhold.primitives.diff_pair import BUS, BUS_GAP, BUS_SPACE, CLEAR, CW, M1W, VIA
from withhold.primitives.guard_ring import TAP_WIDTH, guard_ring
from withhold.primitives.row import Row, row_geometry
from withhold.rules import KIT, rule, snap, snap_up

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def strip_nets(fingers: int) -> list[str]:
    """Nets of the source/drain strips, left to right."""
    return ["A" if k % 2 == 0 else "B" for k in range(fingers + 1)]


def _checked(device: str, w: float, l: float, fingers: int, side: str) -> dict:
    # Name the parameter as the caller wrote it (w_n, l_p, ...)
    try:
        limits = check_mos(device, w, l)
    except ParameterError as error:
        name, _, says = str(error).partition(": ")
        raise ParameterError(f"{name}_{side}: {says}") from None
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1 or fingers % 2 == 0:
        raise ParameterError(f"fingers_{side}: {fingers!r}; an odd count, at least 1, gives A and B equal diffusion")
    check_fingers(f"fingers_{side}", fingers)
    return limits


def _via_in(bus: Box, x: float) -> Box:
    x1, y1 = snap(x - VIA / 2), snap(bus.cy - VIA / 2)
    return Box(x1, y1, snap(x1 + VIA), snap(y1 + VIA))


def _draw_row(row: Row, x0: float, y0: float, buses: dict[str, Box], gate_bus: Box) -> Tcl:
    nmos = row.device == NMOS
    diff, dcont = ("hvndiff", "hvndc") if nmos else ("hvpdiff", "hvpdc")
    tcl = Tcl()

    def at(box: Box) -> Box:
        return box.moved(x0, y0)

    # Paint the Activ row and dog-bone strips
    tcl.paint(diff, at(Box(0, 0, row.length, row.w)))
    if row.narrow:
        for k in range(row.fingers + 1):
            x1 = row.strip_x(k) + (rule("Gat.d") if k > 0 else 0)
            x2 = row.strip_x(k) + row.strip - (rule("Gat.d") if k < row.fingers else 0)
            tcl.paint(diff, at(Box(x1, row.band.y1, x2, row.band.y2)))

    # Run each strip up to its bus
    for k, net in enumerate(strip_nets(row.fingers)):
        cx = snap(x0 + row.strip_x(k) + row.strip / 2)
        via = _via_in(buses[net], cx)
        tcl.paint("metal1", Box(snap(cx - M1W / 2), snap(y0 + row.m1_low), snap(cx - M1W / 2 + M1W),
                                snap(via.y2 + rule("V1.c1"))))
        tcl.contact(dcont, Box(snap(cx - CW / 2), snap(y0 + row.cont_y[0]), snap(cx - CW / 2 + CW),
                               snap(y0 + row.cont_y[1])))
        tcl.via("metal1", via)

    # Drop each gate to its bus
    for k in range(row.fingers):
        x1 = snap(x0 + row.gate_x(k))
        tcl.paint("poly", Box(x1, snap(y0 + row.poly_low), snap(x1 + row.l), snap(y0 + row.poly_high)))
        cx = snap(x1 + row.l / 2)
        via = _via_in(gate_bus, cx)
        pad_top = snap(y0 + row.pc[1] + rule("M1.c1"))
        tcl.paint("metal1", Box(snap(cx - M1W / 2), snap(via.y1 - rule("V1.c1")), snap(cx - M1W / 2 + M1W), pad_top))
        tcl.via("metal1", via)
        tcl.contact("polycont", Box(snap(cx - CW / 2), snap(y0 + row.pc[0]), snap(cx - CW / 2 + CW),
                                    snap(y0 + row.pc[1])))
    return tcl


def tgate(w_n: float, l_n: float, fingers_n: int, w_p: float, l_p: float, fingers_p: int,
          name: str | None = None, kit: str = KIT) -> Placed:
    check_kit(kit)
    _checked(NMOS, w_n, l_n, fingers_n, "n")
    _checked(PMOS, w_p, l_p, fingers_p, "p")
    name = name or "tgate"
    rows = {"n": row_geometry(NMOS, w_n, l_n, fingers_n), "p": row_geometry(PMOS, w_p, l_p, fingers_p)}

    # Align the rows' tops under the A and B buses
    top = max(row.top for row in rows.values())
    y0 = {side: snap(top - row.top) for side, row in rows.items()}
    a_low = snap(top + BUS_GAP)
    b_low = snap(a_low + BUS + BUS_SPACE)

    # Place the NMOS at x = 0 and the PMOS so that its outer p+ ring shares a side with the NMOS ring
    x0 = {"n": 0.0}
    gate_bus = {}
    gate_top = {side: snap(y0[side] + row.pad_low() - BUS_GAP) for side, row in rows.items()}
    gate_bus["n"] = Box(0, snap(gate_top["n"] - BUS), rows["n"].length, gate_top["n"])
    core_n = Box(0, gate_bus["n"].y1, rows["n"].length, snap(b_low + BUS))
    ring_n = guard_ring("ptap", core_n.grow(snap_up(CLEAR)))
    x0["p"] = snap(ring_n.anchors["outer"].x2 + snap_up(rule("NW.f1")) + snap_up(rule("NW.e1"))
                   + TAP_WIDTH + snap_up(CLEAR))
    gate_bus["p"] = Box(x0["p"], snap(gate_top["p"] - BUS), snap(x0["p"] + rows["p"].length), gate_top["p"])
    core_p = Box(x0["p"], gate_bus["p"].y1, gate_bus["p"].x2, snap(b_low + BUS))
    ring_well = guard_ring("nwell", core_p.grow(snap_up(CLEAR)))
    ring_outer = guard_ring("ptap", ring_well.outline.grow(snap_up(rule("NW.f1"))))

    # Lay the A and B buses over both rows
    buses = {"A": Box(0, a_low, core_p.x2, snap(a_low + BUS)), "B": Box(0, b_low, core_p.x2, snap(b_low + BUS))}

    tcl = Tcl()
    tcl.comment(f"{name}: {NMOS} w={w_n} l={l_n} x{fingers_n}, {PMOS} w={w_p} l={l_p} x{fingers_p}")

    # Draw both devices and the Metal2 buses
    for side in ("n", "p"):
        tcl.extend(_draw_row(rows[side], x0[side], y0[side], buses, gate_bus[side]))
    for bus in (*buses.values(), *gate_bus.values()):
        tcl.paint("metal2", bus)
    text = tcl.text() + ring_n.tcl + ring_well.tcl + ring_outer.tcl

    # Label ports in the schematic's order
    def end(bus: Box) -> Box:
        return Box(bus.x1, bus.y1, snap(bus.x1 + BUS), bus.y2)

    ports = [Port("A", "metal2", end(buses["A"])), Port("B", "metal2", end(buses["B"])),
             Port("CLK", "metal2", end(gate_bus["n"])), Port("CLKB", "metal2", end(gate_bus["p"])),
             ring_well.ports[0], ring_n.ports[0]]
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)
    outline = ring_n.outline.union(ring_outer.outline)
    anchors = {"core_n": core_n, "core_p": core_p, "bus:A": buses["A"], "bus:B": buses["B"],
               "bus:CLK": gate_bus["n"], "bus:CLKB": gate_bus["p"], "ring:VDD": ring_well.anchors["inner"],
               "ring:VSS": ring_n.anchors["inner"]}
    return Placed(name, text + labels.text(), ports, outline, anchors)
