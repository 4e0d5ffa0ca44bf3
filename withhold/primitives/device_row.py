"""Device rows."""

from __future__ import annotations

from dataclasses import dataclass, field

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import FINGERS_MAX, ParameterError, check_device, check_kit, check_mos
from withhold.primitives.diff_pair import BUS, BUS_GAP, BUS_SPACE, CLEAR, CW, M1W, VIA
from withhold.primitives.guard_ring import guard_ring, outer_ring
from withhold.rules import DEVICES, KIT, rule, snap, snap_up

STRIP = snap_up(CW + 2 * rule("Cnt.f"))  # source or drain strip, one contact column
ISLAND_GAP = 0.42                        # Activ space between islands, twice Act.b
ISLAND_GATES_MAX = 2 * FINGERS_MAX + 2
BUS_PITCH = snap(BUS + BUS_SPACE)
STRAP = 0.30                             # Metal3 strap joining the buses of one net
STRAP_PITCH = 0.60
STRAP_MARGIN = 0.40                      # first strap to the ring clearance
VIA2 = 0.20                              # Magic's via2 area, a 0.19 um cut with its border

# Gate contact row below the Activ, the same for every finger wide enough for one contact
M1_LOW = snap(rule("Cnt.c") - rule("M1.c1"))
PC_TOP = snap(min(M1_LOW - rule("M1.b") - rule("M1.c1"), -rule("Cnt.e")))
PC = (snap(PC_TOP - CW), PC_TOP)
POLY_LOW = snap(PC[0] - rule("Cnt.d"))
PAD = (snap(PC[0] - rule("M1.c1")), snap(PC[1] + rule("M1.c1")))


@dataclass(frozen=True)
class Island:
    """One Activ piece: strips and gates alternate from the left, strips at both ends."""
    w: float
    strips: tuple[str, ...]
    gates: tuple[tuple[str | None, float], ...]   # (net, or None for a dummy held off, gate length)


@dataclass(frozen=True)
class RowSpec:
    device: str
    islands: tuple[Island, ...]
    strip_order: tuple[str, ...] = ()    # strip buses from the row upwards; others follow in first use
    gate_order: tuple[str, ...] = ()     # gate buses from the row downwards


@dataclass
class DrawnRow:
    tcl: Tcl
    above: dict[str, Box]
    below: dict[str, Box]
    dummy_pads: list[Box]
    length: float
    core: Box
    devices: list[str] = field(default_factory=list)


def check_net(name: str, value) -> str:
    if not isinstance(value, str) or not value.isascii() or not value.replace("_", "").isalnum():
        raise ParameterError(f"{name}: {value!r} is not a net name")
    return value


def check_island(device: str, island: Island, where: str) -> None:
    if not isinstance(island, Island):
        raise ParameterError(f"{where}: {island!r} is not an Island")
    if not island.gates:
        raise ParameterError(f"{where}: an island needs at least one gate")
    if not isinstance(island.strips, (tuple, list)):
        raise ParameterError(f"{where}: strips {island.strips!r} is not a tuple of net names")
    check_mos(device, island.w, check_device(device)["lmin"])
    least = snap(CW + 2 * rule("Cnt.c"))
    if island.w < least - 1e-9:
        raise ParameterError(f"w: {island.w} um is under one contact with its Activ enclosure ({least} um), "
                             f"which every strip of {where} needs")
    if len(island.gates) > ISLAND_GATES_MAX:
        raise ParameterError(f"{where} gates: {len(island.gates)} is over {ISLAND_GATES_MAX}, the gates of a pair "
                             f"of {FINGERS_MAX} fingers a side on one source with its two dummies")
    if len(island.strips) != len(island.gates) + 1:
        raise ParameterError(f"{where}: {len(island.gates)} gates need {len(island.gates) + 1} strips, "
                             f"not {len(island.strips)}")
    for strip in island.strips:
        check_net(f"{where} strip", strip)
    for gate in island.gates:
        if not isinstance(gate, tuple) or len(gate) != 2:
            raise ParameterError(f"{where}: gate {gate!r} is not a (net, length) pair")
        net, length = gate
        if net is not None:
            check_net(f"{where} gate", net)
        check_mos(device, island.w, length)


def _order(nets: list[str], first: tuple[str, ...], what: str) -> list[str]:
    for k, net in enumerate(first):
        if net not in nets:
            raise ParameterError(f"{what}: {net!r} is not a net of the row")
        if net in first[:k]:
            raise ParameterError(f"{what}: {net!r} is named twice")
    return list(first) + [net for net in dict.fromkeys(nets) if net not in first]


def draw_row(spec: RowSpec, left: float, right: float, y0: float = 0.0) -> DrawnRow:
    """Draw one row with its Activ bottom at y0; its buses run from `left` to `right`."""
    nmos = DEVICES[spec.device]["polarity"] == "n"
    diff, dcont = ("hvndiff", "hvndc") if nmos else ("hvpdiff", "hvpdc")

    # Lay the islands along x from 0
    strips: list[tuple[float, str]] = []
    gates: list[tuple[float, float, str | None, float]] = []
    activ: list[Box] = []
    x = 0.0
    for index, island in enumerate(spec.islands):
        if index:
            x = snap(x + ISLAND_GAP)
        start = x
        for k, net in enumerate(island.strips):
            strips.append((x, net))
            if k < len(island.gates):
                gate_net, length = island.gates[k]
                gates.append((snap(x + STRIP), length, gate_net, island.w))
                x = snap(x + STRIP + length)
        x = snap(x + STRIP)
        activ.append(Box(start, y0, x, snap(y0 + island.w)))
    length = x
    if right < length - 1e-9 or left > 1e-9:
        raise ParameterError(f"buses from {left} to {right} um do not cover the row's {length} um")

    # Stack the strip buses above the tallest island, the gate buses below the gate pads
    top = max(max(box.y2 for box in activ), max(snap(y0 + w + rule("Gat.c")) for *_, w in gates))
    above_nets = _order([net for _, net in strips], spec.strip_order, "strip_order")
    gate_nets = [net for _, _, net, _ in gates if net is not None]
    below_nets = _order(gate_nets, spec.gate_order, "gate_order")
    above = {}
    for k, net in enumerate(above_nets):
        low = snap(top + BUS_GAP + k * BUS_PITCH)
        above[net] = Box(left, low, right, snap(low + BUS))
    pad_low = snap(y0 + PAD[0])
    below = {}
    for k, net in enumerate(below_nets):
        high = snap(pad_low - BUS_GAP - k * BUS_PITCH)
        below[net] = Box(left, snap(high - BUS), right, high)

    def via_in(bus: Box, cx: float) -> Box:
        return Box(snap(cx - VIA / 2), snap(bus.cy - VIA / 2), snap(cx - VIA / 2) + VIA, snap(bus.cy - VIA / 2) + VIA)

    tcl = Tcl()
    for box in activ:
        tcl.paint(diff, box)

    # Run each strip up to its bus
    for (x1, net), island_w in zip(strips, _strip_widths(spec.islands)):
        cx = snap(x1 + STRIP / 2)
        via = via_in(above[net], cx)
        tcl.paint("metal1", Box(snap(cx - M1W / 2), snap(y0 + M1_LOW), snap(cx - M1W / 2) + M1W,
                                snap(via.y2 + rule("V1.c1"))))
        tcl.contact(dcont, Box(snap(cx - CW / 2), snap(y0 + rule("Cnt.c")), snap(cx - CW / 2) + CW,
                               snap(y0 + island_w - rule("Cnt.c"))))
        tcl.via("metal1", via)

    # Drop each gate to its bus; a dummy's pad is tied later
    dummy_pads = []
    for x1, gate_length, net, island_w in gates:
        tcl.paint("poly", Box(x1, snap(y0 + POLY_LOW), snap(x1 + gate_length), snap(y0 + island_w + rule("Gat.c"))))
        cx = snap(x1 + gate_length / 2)
        pad = Box(snap(cx - M1W / 2), snap(y0 + PAD[0]), snap(cx - M1W / 2) + M1W, snap(y0 + PAD[1]))
        if net is None:
            dummy_pads.append(pad)
        else:
            via = via_in(below[net], cx)
            tcl.paint("metal1", Box(pad.x1, snap(via.y1 - rule("V1.c1")), pad.x2, pad.y2))
            tcl.via("metal1", via)
        tcl.contact("polycont", Box(snap(cx - CW / 2), snap(y0 + PC[0]), snap(cx - CW / 2) + CW, snap(y0 + PC[1])))

    for bus in (*above.values(), *below.values()):
        tcl.paint("metal2", bus)
    low = min((bus.y1 for bus in below.values()), default=snap(y0 + POLY_LOW))
    high = max(bus.y2 for bus in above.values())
    return DrawnRow(tcl, above, below, dummy_pads, length, Box(left, low, right, high))


def _strip_widths(islands: tuple[Island, ...]) -> list[float]:
    return [island.w for island in islands for _ in island.strips]


def row_length(spec: RowSpec) -> float:
    x = 0.0
    for index, island in enumerate(spec.islands):
        if index:
            x = snap(x + ISLAND_GAP)
        for length in (gate[1] for gate in island.gates):
            x = snap(x + STRIP + length)
        x = snap(x + STRIP)
    return x


def device_cell(name: str, rows: list[RowSpec], ports: list[str], kit: str = KIT) -> Placed:
    """Rows stacked from the top down, each in its own rings, their buses joined on Metal3.

    An NMOS row sits in a p+ ring on VSS and a PMOS row in an n-well ring on VDD with a p+ ring
    around it. A row's bus of its ring's net is tied to the ring at both ends, and a dummy gate is
    tied to the ring below it, which holds it off."""
    check_kit(kit)
    if not isinstance(rows, (list, tuple)) or not rows:
        raise ParameterError(f"rows: {rows!r} is not a list of at least one RowSpec")
    for r, spec in enumerate(rows):
        if not isinstance(spec, RowSpec):
            raise ParameterError(f"rows: row {r} is not a RowSpec")
        if not isinstance(spec.islands, (tuple, list)):
            raise ParameterError(f"rows: row {r} islands {spec.islands!r} is not a tuple of Islands")
        if not spec.islands:
            raise ParameterError(f"rows: row {r} has no island")
        for i, island in enumerate(spec.islands):
            check_island(spec.device, island, f"row {r} island {i}")

    # Join every net that has more than one bus with a strap left of the rows
    bus_nets: list[str] = []
    for spec in rows:
        bus_nets += [net for island in spec.islands for net in island.strips]
        bus_nets += [gate[0] for island in spec.islands for gate in island.gates if gate[0] is not None]
    counts: dict[str, int] = {}
    for r, spec in enumerate(rows):
        nets = {net for island in spec.islands for net in island.strips}
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
        nets = {gate[0] for island in spec.islands for gate in island.gates if gate[0] is not None}
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    ring_nets = {"VDD", "VSS"}
    strapped = [net for net in dict.fromkeys(bus_nets) if counts[net] > 1]
    for k, port in enumerate(ports):
        if port not in counts and port not in ring_nets:
            raise ParameterError(f"ports: {port!r} is not a net of {name}")
        if port in ports[:k]:
            raise ParameterError(f"ports: {port!r} is named twice")
    left = -snap(STRAP_MARGIN + len(strapped) * STRAP_PITCH) if strapped else 0.0
    right = max(row_length(spec) for spec in rows)

    tcl = Tcl()
    tcl.comment(f"{name}: {len(rows)} rows")
    buses: dict[str, list[Box]] = {}
    rings = []
    outline = None
    for r, spec in enumerate(rows):
        nmos = DEVICES[spec.device]["polarity"] == "n"

        # Draw the row at 0, then move it under the row above
        trial = draw_row(spec, left, right)
        ring_probe = guard_ring("ptap" if nmos else "nwell", trial.core.grow(snap_up(CLEAR)))
        _, probe_outline, _ = outer_ring(ring_probe, nmos)
        y0 = 0.0 if outline is None else snap(outline.y1 - probe_outline.y2)
        drawn = draw_row(spec, left, right, y0)
        tcl.comment(f"row {r}: {spec.device}")
        tcl.extend(drawn.tcl)

        # Surround it with its rings and tie its ring net and dummies
        inner = guard_ring("ptap" if nmos else "nwell", drawn.core.grow(snap_up(CLEAR)))
        ring_tcl, ring_outline, ring_ports = outer_ring(inner, nmos)
        tcl.lines.append(inner.tcl.rstrip("\n"))
        if ring_tcl:
            tcl.lines.append(ring_tcl.rstrip("\n"))
        ring_net = "VSS" if nmos else "VDD"
        for bus in (drawn.above.get(ring_net), drawn.below.get(ring_net)):
            if bus is None:
                continue
            for side in ("left", "right"):
                piece = inner.anchors[side]
                tcl.paint("metal2", Box(min(bus.x1, piece.x1), bus.y1, max(bus.x2, piece.x2), bus.y2))
                tcl.via("metal1", Box(snap(piece.cx - VIA / 2), snap(bus.cy - VIA / 2),
                                      snap(piece.cx - VIA / 2) + VIA, snap(bus.cy - VIA / 2) + VIA))
        for pad in drawn.dummy_pads:
            tcl.paint("metal1", Box(pad.x1, inner.anchors["bottom"].y1, pad.x2, pad.y2))
        for net, bus in (*drawn.above.items(), *drawn.below.items()):
            buses.setdefault(net, []).append(bus)
        rings.append((inner, ring_outline, ring_ports))
        outline = ring_outline if outline is None else outline.union(ring_outline)

    # Strap the buses of each shared net
    straps = {}
    for k, net in enumerate(strapped):
        x = snap(left + STRAP_MARGIN + k * STRAP_PITCH + STRAP / 2)
        pieces = buses[net]
        strap = Box(snap(x - STRAP / 2), snap(min(bus.y1 for bus in pieces)), snap(x + STRAP / 2),
                    snap(max(bus.y2 for bus in pieces)))
        tcl.paint("metal3", strap)
        straps[f"strap:{net}"] = strap
        for bus in pieces:
            tcl.via("metal2", Box(snap(x - VIA2 / 2), snap(bus.cy - VIA2 / 2), snap(x - VIA2 / 2) + VIA2,
                                  snap(bus.cy - VIA2 / 2) + VIA2))

    # Label each port on its first bus, at the right end, and the rings
    found = []
    for net in ports:
        if net in ring_nets and net not in buses:
            continue
        bus = buses[net][0]
        found.append(Port(net, "metal2", Box(snap(bus.x2 - BUS), bus.y1, bus.x2, bus.y2)))
    labelled = {port.name for port in found}
    for _, _, ring_ports in rings:
        for port in ring_ports:
            if port.name not in labelled and port.name in ports:
                found.append(port)
                labelled.add(port.name)
    missing = [net for net in ports if net not in labelled]
    if missing:
        raise ParameterError(f"ports: {', '.join(missing)} of {name} has no bus or ring")
    labels = Tcl()
    for index, port in enumerate(found, start=1):
        labels.label(port, index)
    anchors = {f"bus:{net}": pieces[0] for net, pieces in buses.items()}
    anchors.update({f"bus{k}:{net}": piece for net, pieces in buses.items() for k, piece in enumerate(pieces)})
    anchors.update(straps)
    for r, (inner, ring_outline, _) in enumerate(rings):
        anchors[f"ring{r}"] = inner.anchors["outer"]
    return Placed(name, tcl.text() + labels.text(), found, outline, anchors)
