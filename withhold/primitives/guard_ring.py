"""Guard rings."""

from __future__ import annotations

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import RING_WIDTH_MAX, ParameterError, is_length
from withhold.rules import rule, snap, snap_up

# Use the thick-oxide (hv) taps, so that the ThickGateOx that Magic grows over the sg13_hv devices
# and over the ring merges (TGO.e) instead of leaving slivers between them.
KINDS = {
    # kind: (tap diffusion, tap contact, default net)
    "ptap": ("hvptap", "hvptapc", "VSS"),
    "nwell": ("hvntap", "hvntapc", "VDD"),
}

# Tap width: one contact column with its Activ enclosure and a margin, so the ring's Metal1 is
# wider than its contacts on both sides
TAP_WIDTH = 0.36


def _frame(inner: Box, width: float) -> list[Box]:
    outer = inner.grow(width)
    return [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),  # bottom
        Box(outer.x1, inner.y2, outer.x2, outer.y2),  # top
        Box(outer.x1, inner.y1, inner.x1, inner.y2),  # left
        Box(inner.x2, inner.y1, outer.x2, inner.y2),  # right
    ]


def guard_ring(kind: str, around: Box, net: str | None = None, width: float = TAP_WIDTH) -> Placed:
    """The inner edge lies on `around`, which the caller has already spaced from what it guards."""
    if kind not in KINDS:
        raise ParameterError(f"kind: {kind!r} is not a guard ring kind ({', '.join(KINDS)})")
    if not is_length(width):
        raise ParameterError(f"width: {width!r} is not a length in um")
    least = rule("Cnt.a") + 2 * rule("Cnt.c")
    if width < least - 1e-9:
        raise ParameterError(f"width: {width} um is under one contact with its Activ enclosure ({least:.2f} um)")
    if width > RING_WIDTH_MAX + 1e-9:
        raise ParameterError(f"width: {width} um is over {RING_WIDTH_MAX} um; the tap holds one column of contacts")
    if not all(is_length(edge) for edge in (around.x1, around.y1, around.x2, around.y2)):
        raise ParameterError(f"around: {around} has an edge that is not a finite length in um")
    if around.width <= 0 or around.height <= 0:
        raise ParameterError("around: the box to surround is empty")

    # Ring and contact frames
    diffusion, contact, default_net = KINDS[kind]
    net = net or default_net
    width = snap_up(width)
    inner = Box(snap(around.x1), snap(around.y1), snap(around.x2), snap(around.y2))
    tap = _frame(inner, width)
    # The contact strip runs down the middle of the tap; its ends meet at the corners.
    margin = snap((width - rule("Cnt.a")) / 2)
    cuts = _frame(inner.grow(margin), rule("Cnt.a"))

    tcl = Tcl()
    tcl.comment(f"guard ring {kind} on {net}: inner {inner}")

    # Cover an nwell ring and all inside it with NWell, NW.e1 beyond the tie
    outer = inner.grow(width)
    outline = outer
    if kind == "nwell":
        outline = outer.grow(snap_up(rule("NW.e1")))
        tcl.paint("nwell", outline)

    # Tap, Metal1 and contacts
    for piece in tap:
        tcl.paint(diffusion, piece)
        tcl.paint("metal1", piece)
    for piece in cuts:
        tcl.contact(contact, piece)

    # Label the middle of the bottom side
    mid = snap(inner.cx)
    label = Box(mid - width / 2, outer.y1, mid + width / 2, inner.y1)
    ports = [Port(net, "metal1", label)]
    anchors = {"inner": inner, "outer": outer, "bottom": tap[0], "top": tap[1], "left": tap[2], "right": tap[3]}
    return Placed(f"guard_ring_{kind}", tcl.text(), ports, outline, anchors)


def outer_ring(inner: Placed, nmos: bool) -> tuple[str, Box, list[Port]]:
    """Tcl, outline and ports of the rings about a device row, given its inner ring.

    A PMOS row's n-well ring gets a p+ ring on VSS around it, NW.f1 from the well, so that the
    substrate beside the well is tied."""
    if nmos:
        return "", inner.outline, list(inner.ports)
    outer = guard_ring("ptap", inner.outline.grow(snap_up(rule("NW.f1"))))
    return outer.tcl, outer.outline, list(inner.ports) + outer.ports
