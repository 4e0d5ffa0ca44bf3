"""3.3 V logic cells."""

from __future__ import annotations

import math
from dataclasses import dataclass

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import ParameterError, check_fingers, check_kit, check_mos
from withhold.primitives.guard_ring import TAP_WIDTH
from withhold.primitives.row import CW
from withhold.rules import KIT, rule, snap, snap_up

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# Row frame
SITE = 0.48                              # placement grid along the row
RAIL = 0.48                              # Metal1 rail over each tap
TAP_INSET = snap((RAIL - TAP_WIDTH) / 2)
N_WIDEST = 2.0                           # widest NMOS finger the height holds
P_WIDEST = 5.0                           # widest PMOS finger
# Tap to device Activ, over the tap's pSD and pSD.j1 (0.43 um). It also keeps the drain strips' Metal1
# 0.44 um off the rail.
ROW_GAP = 0.48
N_BOTTOM = snap(RAIL - TAP_INSET + ROW_GAP)
HEIGHT = snap(math.ceil((2 * N_BOTTOM + N_WIDEST + P_WIDEST + rule("NW.d1") + rule("NW.c1")) / SITE - 1e-9) * SITE)
P_TOP = snap(HEIGHT - N_BOTTOM)
WELL_Y = snap(N_BOTTOM + N_WIDEST + rule("NW.d1"))
# Gate pads and output pins sit on one line, halfway between the widest rows
PIN_Y = snap((N_BOTTOM + N_WIDEST + P_TOP - P_WIDEST) / 2)
# Device Activ to the cell's side. The oxide that Magic grows over a device (TGO.a) then ends at least
# half of TGO.e from the side, so two abutted cells' device oxides never sit closer than TGO.e. The
# taps' oxide runs through the junction and merges.
MARGIN = snap_up(rule("TGO.a") + rule("TGO.e") / 2)

# Metal1 and poly in the middle of the cell
LINE = snap(CW + 2 * rule("M1.c1"))      # strip Metal1 and the lines between the rows
PAD_W = 0.30                             # gate pad, a via1 cut with V1.c1 on both sides
PAD_H = 0.48                             # room to slide a via1 along it, over M1.d
NECK = snap(CW + 2 * rule("Cnt.d"))      # poly between the rows and in bars
# A pad between two lines at half the gate pitch
PITCH = snap_up(2 * (PAD_W / 2 + LINE / 2 + rule("M1.b")))
JOG = snap_up(PAD_H / 2 + rule("M1.b") + LINE / 2)


@dataclass(frozen=True)
class Frame:
    """Columns of one cell, strip k at strip(k) and gate k at gate(k), from x = 0 to width."""
    name: str
    w_n: float
    l_n: float
    w_p: float
    l_p: float
    columns: int
    pitch: float
    first: float
    width: float

    def strip(self, k: int) -> float:
        return snap(self.first + k * self.pitch)

    def gate(self, k: int) -> float:
        return snap(self.first + (k + 0.5) * self.pitch)

    def strip_width(self, side: str) -> float:
        return snap(self.pitch - (self.l_n if side == "n" else self.l_p))

    @property
    def n_top(self) -> float:
        return snap(N_BOTTOM + self.w_n)

    @property
    def p_bottom(self) -> float:
        return snap(P_TOP - self.w_p)

    def metal_top(self, side: str) -> float:
        """Top of the N strips' Metal1, or the bottom of the P strips'."""
        if side == "n":
            return snap(self.n_top - rule("Cnt.c") + rule("M1.c1"))
        return snap(self.p_bottom + rule("Cnt.c") - rule("M1.c1"))


def _checked(device: str, w: float, l: float, side: str) -> None:
    # Name the parameter as the caller wrote it (w_n, l_p, ...)
    try:
        check_mos(device, w, l)
    except ParameterError as error:
        name, _, says = str(error).partition(": ")
        raise ParameterError(f"{name}_{side}: {says}") from None

    # Fit one contact across the finger and the finger into the cell's height
    least = snap(CW + 2 * rule("Cnt.c"))
    widest = N_WIDEST if side == "n" else P_WIDEST
    if w < least - 1e-9:
        raise ParameterError(f"w_{side}: {w} um is under {least} um, one contact with its Activ enclosure "
                             "(the logic cells draw no dog bone)")
    if w > widest + 1e-9:
        raise ParameterError(f"w_{side}: {w} um is over {widest} um, the widest finger that the logic cells' "
                             f"height of {HEIGHT} um holds")


def frame(name: str, w_n: float, l_n: float, w_p: float, l_p: float, columns: int, kit: str = KIT) -> Frame:
    check_kit(kit)
    _checked(NMOS, w_n, l_n, "n")
    _checked(PMOS, w_p, l_p, "p")
    pitch = max(PITCH, snap_up(max(l_n, l_p) + CW + 2 * rule("Cnt.f")))
    extent = columns * pitch + max(pitch - l_n, pitch - l_p)
    width = snap(math.ceil((extent + 2 * MARGIN) / SITE - 1e-9) * SITE)
    first = snap((width - extent) / 2 + max(pitch - l_n, pitch - l_p) / 2)
    return Frame(name, w_n, l_n, w_p, l_p, columns, pitch, first, width)


def _clear(name: str, value: float, low: float, high: float, why: str) -> None:
    if high < low - 1e-9:
        raise ParameterError(f"{name}: {value} um leaves no room for {why}")


def _rails(tcl: Tcl, width: float) -> dict[str, Box]:
    # Cover the PMOS half with NWell, NW.e1 beyond the n+ tap, which runs to both sides
    well = rule("NW.e1")
    tcl.paint("nwell", Box(-well, WELL_Y, snap(width + well), snap(HEIGHT - TAP_INSET + well)))

    # Lay a tap under each rail, side to side, its contacts Cnt.b in so that abutted cells' contacts
    # keep Cnt.b between them
    rails = {"VSS": Box(0, 0, width, RAIL), "VDD": Box(0, snap(HEIGHT - RAIL), width, HEIGHT)}
    inset = rule("Cnt.b")
    for net, (tap, contact) in {"VSS": ("hvptap", "hvptapc"), "VDD": ("hvntap", "hvntapc")}.items():
        rail = rails[net]
        tcl.paint(tap, Box(0, snap(rail.y1 + TAP_INSET), width, snap(rail.y2 - TAP_INSET)))
        tcl.paint("metal1", rail)
        tcl.contact(contact, Box(inset, snap(rail.cy - CW / 2), snap(width - inset), snap(rail.cy + CW / 2)))
    return rails


def _row(tcl: Tcl, cell: Frame, side: str, strips: list[str | None]) -> None:
    """One device row: Activ, contacted strips and the gates over the Activ with their end caps.

    A strip named None gets no contact (a series node); a rail's strips run into the rail."""
    diff, dcont = ("hvndiff", "hvndc") if side == "n" else ("hvpdiff", "hvpdc")
    y1, y2 = (N_BOTTOM, cell.n_top) if side == "n" else (cell.p_bottom, P_TOP)
    strip = cell.strip_width(side)
    length = cell.l_n if side == "n" else cell.l_p

    # Paint the Activ
    tcl.paint(diff, Box(snap(cell.strip(0) - strip / 2), y1, snap(cell.strip(cell.columns) + strip / 2), y2))

    # Contact each strip, and run the rails' strips into their rails
    for k, net in enumerate(strips):
        if net is None:
            continue
        x = cell.strip(k)
        low, high = snap(y1 + rule("Cnt.c")), snap(y2 - rule("Cnt.c"))
        metal = Box(snap(x - LINE / 2), snap(low - rule("M1.c1")), snap(x + LINE / 2), snap(high + rule("M1.c1")))
        if net == "VSS":
            metal = metal.union(Box(metal.x1, snap(RAIL / 2), metal.x2, metal.y2))
        if net == "VDD":
            metal = metal.union(Box(metal.x1, metal.y1, metal.x2, snap(HEIGHT - RAIL / 2)))
        tcl.paint("metal1", metal)
        tcl.contact(dcont, Box(snap(x - CW / 2), low, snap(x + CW / 2), high))

    # Cross the Activ with each gate, Gat.c beyond it
    for k in range(cell.columns):
        x = cell.gate(k)
        tcl.paint("poly", Box(snap(x - length / 2), snap(y1 - rule("Gat.c")), snap(x + length / 2),
                              snap(y2 + rule("Gat.c"))))


def _neck(tcl: Tcl, x: float, y1: float, y2: float) -> None:
    tcl.paint("poly", Box(snap(x - NECK / 2), snap(min(y1, y2)), snap(x + NECK / 2), snap(max(y1, y2))))


def _bar(tcl: Tcl, x1: float, x2: float, y: float) -> None:
    tcl.paint("poly", Box(snap(x1 - NECK / 2), snap(y - NECK / 2), snap(x2 + NECK / 2), snap(y + NECK / 2)))


def _gate_pad(tcl: Tcl, x: float, y: float) -> Box:
    """A poly contact under a Metal1 pad, on poly that the caller has drawn."""
    pad = Box(snap(x - PAD_W / 2), snap(y - PAD_H / 2), snap(x + PAD_W / 2), snap(y + PAD_H / 2))
    tcl.paint("metal1", pad)
    tcl.contact("polycont", Box(snap(x - CW / 2), snap(y - CW / 2), snap(x + CW / 2), snap(y + CW / 2)))
    return pad


def _line(tcl: Tcl, x: float, y1: float, y2: float) -> Box:
    line = Box(snap(x - LINE / 2), snap(min(y1, y2)), snap(x + LINE / 2), snap(max(y1, y2)))
    tcl.paint("metal1", line)
    return line


def _strap(tcl: Tcl, x1: float, x2: float, y: float) -> Box:
    strap = Box(snap(min(x1, x2) - LINE / 2), snap(y - LINE / 2), snap(max(x1, x2) + LINE / 2), snap(y + LINE / 2))
    tcl.paint("metal1", strap)
    return strap


def _pin(x: float, y: float = PIN_Y, width: float = LINE) -> Box:
    return Box(snap(x - width / 2), snap(y - PAD_H / 2), snap(x + width / 2), snap(y + PAD_H / 2))


def _placed(cell: Frame, tcl: Tcl, rails: dict[str, Box], pins: dict[str, Box], order: list[str]) -> Placed:
    """Label the ports in the schematic's order."""
    ports = [Port(name, "metal1", pins[name] if name in pins else rails[name]) for name in order]
    for index, port in enumerate(ports, start=1):
        tcl.label(port, index)
    anchors = {f"pin:{name}": box for name, box in pins.items()}
    anchors.update({f"rail:{net}": box for net, box in rails.items()})
    return Placed(cell.name, tcl.text(), ports, Box(0, 0, cell.width, HEIGHT), anchors)


def _start(cell: Frame, about: str) -> tuple[Tcl, dict[str, Box]]:
    tcl = Tcl()
    tcl.comment(f"{cell.name}: {about}, {NMOS} w={cell.w_n} l={cell.l_n}, {PMOS} w={cell.w_p} l={cell.l_p}")
    return tcl, _rails(tcl, cell.width)


def inverter(name: str, w_n: float, l_n: float, w_p: float, l_p: float, fingers: int = 1, kit: str = KIT) -> Placed:
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ParameterError(f"fingers: {fingers!r}; a whole count, at least 1")
    check_fingers("fingers", fingers)
    cell = frame(name, w_n, l_n, w_p, l_p, fingers, kit)
    tcl, rails = _start(cell, f"inverter of {fingers} finger(s) a device")

    # Alternate rail and output strips, a rail at each end
    _row(tcl, cell, "n", ["VSS" if k % 2 == 0 else "Y" for k in range(fingers + 1)])
    _row(tcl, cell, "p", ["VDD" if k % 2 == 0 else "Y" for k in range(fingers + 1)])

    # Join the output strips across the middle, and to each other along the pin line
    outputs = [cell.strip(k) for k in range(1, fingers + 1, 2)]
    for x in outputs:
        _line(tcl, x, cell.metal_top("n"), cell.metal_top("p"))
    if len(outputs) > 1:
        _strap(tcl, outputs[0], outputs[-1], PIN_Y)

    # Join the gates with a poly bar on the pin line, contacted left of the first output
    for k in range(fingers):
        _neck(tcl, cell.gate(k), cell.n_top, cell.p_bottom)
    if fingers > 1:
        _bar(tcl, cell.gate(0), cell.gate(fingers - 1), PIN_Y)
    pins = {"A": _gate_pad(tcl, cell.gate(0), PIN_Y), "Y": _pin(outputs[0])}
    return _placed(cell, tcl, rails, pins, ["A", "Y", "VDD", "VSS"])


def nand2(name: str, w_n: float, l_n: float, w_p: float, l_p: float, kit: str = KIT) -> Placed:
    cell = frame(name, w_n, l_n, w_p, l_p, 2, kit)
    jog = snap(PIN_Y + JOG)
    _clear("w_p", w_p, snap(jog + LINE / 2 + rule("M1.b")), cell.metal_top("p"), "the output's jog over the gate pads")
    tcl, rails = _start(cell, "two-input NAND, A's NMOS next to Y")

    # Stack the NMOS from Y down to VSS, and put the PMOS side by side about Y
    _row(tcl, cell, "n", ["Y", None, "VSS"])
    _row(tcl, cell, "p", ["VDD", "Y", "VDD"])

    # Carry Y from the NMOS end strip over gate pad A to the middle PMOS strip
    _line(tcl, cell.strip(0), cell.metal_top("n"), jog + LINE / 2)
    _strap(tcl, cell.strip(0), cell.strip(1), jog)
    _line(tcl, cell.strip(1), jog - LINE / 2, cell.metal_top("p"))

    # Contact each gate on the pin line
    pins = {}
    for k, net in enumerate(("A", "B")):
        _neck(tcl, cell.gate(k), cell.n_top, cell.p_bottom)
        pins[net] = _gate_pad(tcl, cell.gate(k), PIN_Y)
    pins["Y"] = _pin(cell.strip(0))
    return _placed(cell, tcl, rails, pins, ["A", "B", "Y", "VDD", "VSS"])


def nor2(name: str, w_n: float, l_n: float, w_p: float, l_p: float, kit: str = KIT) -> Placed:
    cell = frame(name, w_n, l_n, w_p, l_p, 2, kit)
    jog = snap(PIN_Y - JOG)
    _clear("w_n", w_n, cell.metal_top("n"), snap(jog - LINE / 2 - rule("M1.b")), "the output's jog under the gate pads")
    tcl, rails = _start(cell, "two-input NOR, A's PMOS next to Y")

    # Put the NMOS side by side about Y, and stack the PMOS from Y up to VDD
    _row(tcl, cell, "n", ["VSS", "Y", "VSS"])
    _row(tcl, cell, "p", ["Y", None, "VDD"])

    # Carry Y from the middle NMOS strip under gate pad A to the PMOS end strip
    _line(tcl, cell.strip(1), cell.metal_top("n"), jog - LINE / 2)
    _strap(tcl, cell.strip(1), cell.strip(0), jog)
    _line(tcl, cell.strip(0), jog + LINE / 2, cell.metal_top("p"))

    # Contact each gate on the pin line
    pins = {}
    for k, net in enumerate(("A", "B")):
        _neck(tcl, cell.gate(k), cell.n_top, cell.p_bottom)
        pins[net] = _gate_pad(tcl, cell.gate(k), PIN_Y)
    pins["Y"] = _pin(cell.strip(0))
    return _placed(cell, tcl, rails, pins, ["A", "B", "Y", "VDD", "VSS"])


def transmission(name: str, w_n: float, l_n: float, w_p: float, l_p: float, kit: str = KIT) -> Placed:
    """A and B run straight between the rows. CLK is contacted between them and CLKB in the right margin."""
    cell = frame(name, w_n, l_n, w_p, l_p, 1, kit)
    bar = snap_up(PIN_Y + NECK + rule("Gat.b"))
    _clear("w_p", w_p, snap(bar + PAD_H / 2 + rule("M1.b")), cell.metal_top("p"), "the CLKB pad under the PMOS")
    tcl, rails = _start(cell, "transmission gate")

    # Draw both devices between A and B
    _row(tcl, cell, "n", ["A", "B"])
    _row(tcl, cell, "p", ["A", "B"])
    pins = {}
    for k, net in enumerate(("A", "B")):
        _line(tcl, cell.strip(k), cell.metal_top("n"), cell.metal_top("p"))
        pins[net] = _pin(cell.strip(k))

    # Contact CLK on the NMOS gate, and bring CLKB from the PMOS gate out past B
    gate, outside = cell.gate(0), cell.gate(1)
    _neck(tcl, gate, cell.n_top, PIN_Y + NECK / 2)
    pins["CLK"] = _gate_pad(tcl, gate, PIN_Y)
    _neck(tcl, gate, bar, cell.p_bottom)
    _bar(tcl, gate, outside, bar)
    pins["CLKB"] = _gate_pad(tcl, outside, bar)
    return _placed(cell, tcl, rails, pins, ["A", "B", "CLK", "CLKB", "VDD", "VSS"])
