"""Folded rppd resistors."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import (RES_LENGTH_MAX, RES_SEGMENTS_MAX, W_MAX, ParameterError, check_kit,
                                        is_length)
from withhold.primitives.diff_pair import BUS, BUS_SPACE, M1W, VIA
from withhold.primitives.guard_ring import guard_ring
from withhold.rules import KIT, rule, snap, snap_up

# Geometry of the kit's Magic generator (sg13g2::rppd_draw in ihp-sg13g2-res.tcl)
SPACING = 0.48                           # res_spacing, the gap between segments and the model's ps
CLEARANCE = 0.20                         # mask_clearance, resistor body beyond each end segment
TO_CONTACT = 0.28                        # res_to_endcont, body end to the contact's centre
HEAD = snap(rule("Cnt.a") / 2 + rule("Cnt.d"))           # half height of the contact head

# Resistor limits
W_MIN = 0.50                             # Rppd.a
L_MIN = 1.00                             # every segment keeps a straight part between its bends
CENTRED_GRID = 0.01                      # the generator centres a fold, so its halves must stay on 5 nm

# Placement
GAP = 1.00                               # between two resistors, so their EXTBlock stays apart
RING_CLEAR = 0.70                        # poly to the ring's Activ: EXTBlock 0.18, EXTB.c 0.31 to the tap's pSD
BUS_GAP = 0.40                           # contact head to the first bus

NAME = re.compile(r"^[A-Z][A-Z0-9]*$")


@dataclass(frozen=True)
class Rppd:
    """One resistor as the kit's model and PCell count it: b = segments - 1 bends, ps = SPACING."""
    w: float
    l: float
    segments: int

    @property
    def bends(self) -> int:
        return self.segments - 1

    @property
    def drawn(self) -> float:
        """Length of each segment as Magic's generator draws it, its bend squares included."""
        return snap(self.l + (2 * self.w * self.bends - 2 * CLEARANCE) / self.segments)

    @property
    def extracted(self) -> float:
        """l that Magic's extraction gives: body area over width, so every bend square counts whole."""
        return round(self.segments * self.drawn + 2 * CLEARANCE + self.bends * SPACING, 6)

    @property
    def deck(self) -> float:
        """l that the kit's KLayout LVS deck gives: an end segment's inner edge plus w."""
        return round(self.drawn + CLEARANCE, 6)

    def spice(self) -> str:
        return f"w={self.w:g}u l={self.l:g}u b={self.bends} ps={SPACING:g}u"


def _check_length(key: str, name: str, value, least: float, most: float, says: str, grid: bool = True) -> None:
    if not is_length(value):
        raise ParameterError(f"resistors: {key} has {name}={value!r}, not a length in um")
    if value < least - 1e-9:
        raise ParameterError(f"resistors: {key} has {name}={value} um, under {least} um ({says})")
    if value > most + 1e-9:
        raise ParameterError(f"resistors: {key} has {name}={value} um, over {most} um, the most this generator draws")
    steps = value / CENTRED_GRID
    if grid and abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"resistors: {key} has {name}={value} um, off the 10 nm grid that keeps the "
                             "centred resistor on the 5 nm grid")


def check_resistors(resistors, body_net: str) -> dict[str, Rppd]:
    if not isinstance(body_net, str) or not NAME.match(body_net):
        raise ParameterError(f"body_net: {body_net!r} can't be a port name")
    if not isinstance(resistors, dict) or not resistors:
        raise ParameterError("resistors: give at least one name with its Rppd(w, l, segments)")
    for key, each in resistors.items():
        if not isinstance(key, str) or not NAME.match(key):
            raise ParameterError(f"resistors: {key!r} can't name a resistor (capitals and digits, a capital first)")
        if any(f"{key}{end}" == body_net for end in "AB"):
            raise ParameterError(f"resistors: {key}'s ports would take the body net {body_net}")
        if not isinstance(each, Rppd):
            raise ParameterError(f"resistors: {key} is {each!r}, not an Rppd(w, l, segments)")
        _check_length(key, "w", each.w, W_MIN, W_MAX, "the kit's least rppd width, Rppd.a")
        segments = each.segments
        if not isinstance(segments, int) or isinstance(segments, bool) or segments < 2 or segments % 2:
            raise ParameterError(f"resistors: {key} has segments={segments!r}; an even count, at least 2, brings "
                                 "both ends out at the bottom")
        if segments > RES_SEGMENTS_MAX:
            raise ParameterError(f"resistors: {key} has segments={segments}, over {RES_SEGMENTS_MAX}")
        _check_length(key, "l", each.l, L_MIN, RES_LENGTH_MAX, "the shortest segment with a straight part",
                      grid=False)

        # Check the drawn segment, which takes in the bend squares and the end clearance, for the grid too
        drawn = each.l + (2 * each.w * each.bends - 2 * CLEARANCE) / segments
        if abs(drawn / CENTRED_GRID - round(drawn / CENTRED_GRID)) > 1e-6:
            below = each.l - (drawn - math.floor(drawn / CENTRED_GRID + 1e-9) * CENTRED_GRID)
            raise ParameterError(f"resistors: {key} has l={each.l} um, which draws segments of {drawn:.4f} um, off "
                                 f"the 10 nm grid; l={below:.4f} or {below + CENTRED_GRID:.4f} um can be drawn")
    return dict(resistors)


def rppd_resistors(resistors: dict[str, Rppd], name: str | None = None, body_net: str = "VSS",
                   kit: str = KIT) -> Placed:
    check_kit(kit)
    resistors = check_resistors(resistors, body_net)
    name = name or "rppd_resistors"

    # Place the resistors left to right with their contact heads on one line
    places: dict[str, tuple[float, Box]] = {}
    x = 0.0
    for key, each in resistors.items():
        width = snap((each.segments - 1) * (each.w + SPACING) + each.w)
        height = snap(each.drawn + TO_CONTACT + CLEARANCE + HEAD)
        places[key] = (x, Box(x, 0.0, snap(x + width), height))
        x = snap(x + width + GAP)

    # Stack the buses below the heads, in port order
    ports_order = [f"{key}{end}" for key in resistors for end in "AB"]
    right = max(box.x2 for _, box in places.values())
    buses = {}
    top = -BUS_GAP
    for port in ports_order:
        buses[port] = Box(0.0, snap(top - BUS), right, snap(top))
        top = snap(top - BUS - BUS_SPACE)

    tcl = Tcl()
    tcl.comment(f"{name}: rppd resistors, body on {body_net}")
    straps = Tcl()
    drawn: dict[Rppd, str] = {}
    for key, each in resistors.items():
        x0, outline = places[key]
        pitch = snap(each.w + SPACING)
        tcl.comment(f"XR{key}: rppd {each.spice()}, drawn as {each.segments} segments of {each.drawn} um")

        # Place another copy of a resistor already drawn, its lower-left corner where the first
        # one's was moved, because the generator centres the fold on the cell's origin
        if each in drawn:
            tcl.box(Box(x0, 0.0, x0, 0.0))
            tcl.lines += [f"getcell ${drawn[each]} 0", f"identify XR{key}"]
        else:
            # Draw with the kit's generator at the origin, then move the cell into place. Its snake
            # drawing pops two boxes more than it pushes. The first extra pop makes the box it was
            # called with its origin, and the second would stop it on "Empty stack", so two boxes
            # are pushed for it.
            tcl.box(Box(0.0, 0.0, 0.0, 0.0))
            tcl.lines += ["pushbox", "pushbox"]
            tcl.device("rppd", f"XR{key}", {"w": each.w, "l": each.drawn, "nx": each.segments, "snake": 1,
                                            "m": 1, "bar": 0, "guard": 0, "vias": 0, "doports": 0})
            tcl.lines += [f"select cell XR{key}", f"move to {x0:.3f}um 0.000um"]

            # Mend the far end in the generated cell and save it for the blocks that place this one.
            # The same slip leaves out the poly between the last segment's body and its contact
            # head, which opens the resistor.
            centre_x, centre_y = snap(outline.width / 2), snap(outline.height / 2)
            last = snap((each.segments - 1) * pitch + each.w / 2 - centre_x)
            mend = Box(snap(last - each.w / 2), snap(HEAD - centre_y), snap(last + each.w / 2),
                       snap(HEAD + TO_CONTACT - centre_y))
            drawn[each] = f"cell_{key}"
            tcl.lines += [f"set cell_{key} [instance list celldef XR{key}]", f"load $cell_{key}"]
            tcl.paint("poly", mend)
            tcl.lines += ["save", f"cellname timestamp $cell_{key} 1", "save", f"load {name}"]

        # Run each end down to its bus on Metal1
        for end, segment in (("A", 0), ("B", each.segments - 1)):
            cx = snap(x0 + segment * pitch + each.w / 2)
            bus = buses[f"{key}{end}"]
            via = Box(snap(cx - VIA / 2), snap(bus.cy - VIA / 2), snap(cx - VIA / 2) + VIA, snap(bus.cy - VIA / 2) + VIA)
            straps.paint("metal1", Box(snap(cx - M1W / 2), snap(via.y1 - rule("V1.c1")), snap(cx - M1W / 2) + M1W,
                                       snap(HEAD + rule("Cnt.a") / 2)))
            straps.via("metal1", via)

    # Paint the buses and surround everything with the body ring
    for bus in buses.values():
        straps.paint("metal2", bus)
    core = Box(0.0, buses[ports_order[-1]].y1, right, max(box.y2 for _, box in places.values()))
    ring = guard_ring("ptap", core.grow(snap_up(RING_CLEAR)), net=body_net)

    # Label the buses in port order, then the ring
    ports = [Port(port, "metal2", Box(bus.x1, bus.y1, snap(bus.x1 + BUS), bus.y2)) for port, bus in buses.items()]
    ports.append(ring.ports[0])
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)
    anchors = {**buses, "core": core}
    return Placed(name, tcl.text() + straps.text() + ring.tcl + labels.text(), ports, ring.outline, anchors)
