"""Finger row geometry."""

from __future__ import annotations

from dataclasses import dataclass

from withhold.magic import Box
from withhold.rules import rule, snap, snap_up

CW = rule("Cnt.a")                       # contact square


@dataclass(frozen=True)
class Row:
    """One device's finger row in its own frame: Activ from y = 0 to w, x from 0 to length."""
    device: str
    w: float
    l: float
    fingers: int
    strip: float
    pitch: float
    length: float
    narrow: bool
    band: Box
    cont_y: tuple[float, float]
    m1_low: float
    pc: tuple[float, float]
    poly_low: float
    poly_high: float
    top: float

    def strip_x(self, k: int) -> float:
        return snap(k * self.pitch)

    def gate_x(self, k: int) -> float:
        return snap(k * self.pitch + self.strip)

    def pad_low(self) -> float:
        return snap(self.pc[0] - rule("M1.c1"))


def row_geometry(device: str, w: float, l: float, fingers: int) -> Row:
    """Strips, gates, contacts and gate pads of one Activ row of `fingers` gates."""
    contact_height = CW + 2 * rule("Cnt.c")
    narrow = w < contact_height - 1e-9
    # A narrow finger gets wider strips (a dog bone) so that the contact has its Activ enclosure and
    # the widened Activ keeps Gat.d from the gate.
    strip = snap_up(CW + 2 * (rule("Cnt.f") if not narrow else rule("Gat.d") + rule("Cnt.c")))
    pitch = snap(l + strip)
    length = snap(fingers * pitch + strip)

    # Contact band along y
    if narrow:
        mid = snap(w / 2)
        band = Box(0, snap(mid - contact_height / 2), 0, snap(mid + contact_height / 2))
        cont_y = (snap(mid - CW / 2), snap(mid + CW / 2))
    else:
        band = Box(0, 0, 0, w)
        cont_y = (rule("Cnt.c"), snap(w - rule("Cnt.c")))
    low = min(0.0, band.y1)
    high = max(w, band.y2)

    # Gate pads below the row, M1.b under the strips' Metal1 and Cnt.e off the Activ
    m1_low = snap(cont_y[0] - rule("M1.c1"))
    pc_top = snap(min(m1_low - rule("M1.b") - rule("M1.c1"), low - rule("Cnt.e")))
    pc = (snap(pc_top - CW), pc_top)
    poly_low = snap(pc[0] - rule("Cnt.d"))
    poly_high = snap(w + rule("Gat.c"))
    return Row(device, w, l, fingers, strip, pitch, length, narrow, band, cont_y, m1_low, pc,
               poly_low, poly_high, snap(max(high, poly_high)))
