"""Matched MIM capacitor row."""

from __future__ import annotations

import itertools
import re

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.cap_array import (CONTACT_INSET, DUMMY, NAME, PLATE_MARGIN, TAB, TOPVIA, TOPVIA_METAL,
                                           TRACK, TRUNK, TRUNK_PITCH, VIA, check_capacitors, check_unit)
from withhold.primitives.common import CAP_PLACES_MAX, ParameterError, check_kit
from withhold.rules import KIT, rule, snap, snap_up

# Plates wider than this keep Mn.f from their neighbours, narrower ones Mn.e
WIDE_PLATE = 10.0

# Two spacings from Magic's rule deck that KLayout's deck does not check: Vmim to TopVia1
# (MIM.c + MIM.d + M5.b, 1.17 um) and MIM to Via4 (MIM.i, 0.81 um, held here with a margin)
VMIM_TO_TOPVIA = 1.17
MIM_TO_VIA4 = 0.85

VIA_GAP = 0.15                           # TopVia1 to via4 in one Metal5 pad
BOTTOM_TAB = 0.50                        # Metal5 tab from each bottom plate to its via4

CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def square(x: float, y: float, size: float) -> Box:
    left, low = snap(x - size / 2), snap(y - size / 2)
    return Box(left, low, snap(left + size), snap(low + size))


def check_name(name) -> None:
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ParameterError(f"name: {name!r} can't be a cell name (lower-case letters, digits and _, "
                             "a letter first)")


def check_shared(plate: str, shared, capacitors: dict[str, int], dummy_net: str) -> dict[str, str]:
    """Each capacitor's bus for one plate; capacitors given one name share one bus."""
    if shared is None:
        shared = {}
    if not isinstance(shared, dict):
        raise ParameterError(f"{plate}: {shared!r} is not a mapping of capacitor names to bus names")
    for key, bus in shared.items():
        if key not in capacitors:
            raise ParameterError(f"{plate}: {key!r} is not one of the capacitors ({', '.join(capacitors)})")
        if not isinstance(bus, str) or not NAME.match(bus):
            raise ParameterError(f"{plate}: {key}'s bus {bus!r} can't be a port name (capitals and digits, "
                                 "a capital first)")
        if bus == dummy_net:
            raise ParameterError(f"{plate}: {key}'s bus {bus!r} is the dummies' net")
    buses = {key: shared.get(key, key) for key in capacitors}
    for key, bus in buses.items():
        if bus in capacitors and buses[bus] != bus:
            raise ParameterError(f"{plate}: {key}'s bus {bus!r} is the name of a capacitor whose {plate} plate "
                                 f"is on bus {buses[bus]!r}")
    return buses


def offsets(row: list[str]) -> dict[str, int]:
    """Sum of each name's places about the middle, in half pitches."""
    sums: dict[str, int] = {}
    for i, name in enumerate(row):
        if name != DUMMY:
            sums[name] = sums.get(name, 0) + 2 * i - (len(row) - 1)
    return sums


def check_row_pattern(pattern, capacitors: dict[str, int]) -> list[str]:
    if isinstance(pattern, str):
        row = pattern.split()
    elif isinstance(pattern, (list, tuple)):
        row = list(pattern)
    else:
        raise ParameterError(f"pattern: {pattern!r} is neither names separated by spaces nor a list of names")
    if not row:
        raise ParameterError("pattern: no places")
    if len(row) > CAP_PLACES_MAX:
        raise ParameterError(f"pattern: {len(row)} places are over the {CAP_PLACES_MAX} of the longest row")
    for name in row:
        if not isinstance(name, str) or (name != DUMMY and name not in capacitors):
            raise ParameterError(f"pattern: {name!r} is not one of the capacitors ({', '.join(capacitors)})")
    for name, units in capacitors.items():
        if row.count(name) != units:
            raise ParameterError(f"pattern: {name} has {row.count(name)} units, not {units}")
    for name, offset in offsets(row).items():
        if offset:
            raise ParameterError(f"pattern: {name}'s centroid is off the middle by "
                                 f"{offset / 2 / row.count(name):g} pitches")
    return row


def place_row(capacitors: dict[str, int]) -> list[str]:
    """Mirrored pairs of places dealt from the ends inwards, so two capacitors of two units read A B B A."""
    odd = [name for name, units in capacitors.items() if units % 2]
    if len(odd) > 1:
        raise ParameterError(f"capacitors: {' and '.join(odd)} have odd unit counts, and only one can take "
                             "the middle place, so their centroids can't all be at the middle")

    # Deal forwards and then backwards, so every capacitor gets outer and inner pairs
    wanted = {name: units // 2 for name, units in capacitors.items()}
    dealt = {name: 0 for name in capacitors}
    half = []
    turn = 0
    while len(half) < sum(wanted.values()):
        for name in (list(capacitors) if turn % 2 == 0 else list(capacitors)[::-1]):
            if dealt[name] < wanted[name]:
                half.append(name)
                dealt[name] += 1
        turn += 1
    return half + odd + half[::-1]


def check_dummies(dummies, places: int) -> int:
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ParameterError(f"dummies: {dummies!r}; give a whole number of dummies for each end, 0 for none")
    if places + 2 * dummies > CAP_PLACES_MAX:
        raise ParameterError(f"dummies: {dummies} at each end make {places + 2 * dummies} places, over the "
                             f"{CAP_PLACES_MAX} of the longest row")
    return dummies


def cap_row(capacitors: dict[str, int], unit: float, pattern: str | list | None = None, name: str = "cap_row",
            dummies: int = 1, dummy_net: str = "VSS", top: dict[str, str] | None = None,
            bottom: dict[str, str] | None = None, kit: str = KIT) -> Placed:
    check_kit(kit)
    check_name(name)
    capacitors = check_capacitors(capacitors, dummy_net)
    check_unit(unit)
    top_of = check_shared("top", top, capacitors, dummy_net)
    bottom_of = check_shared("bottom", bottom, capacitors, dummy_net)
    for first, second in itertools.combinations(capacitors, 2):
        if top_of[first] == top_of[second] and bottom_of[first] == bottom_of[second]:
            raise ParameterError(f"top: {first} and {second} share their bottom bus as well, so the two are one "
                                 "capacitor")
    core = place_row(capacitors) if pattern is None else check_row_pattern(pattern, capacitors)
    dummies = check_dummies(dummies, len(core))
    row = [DUMMY] * dummies + core + [DUMMY] * dummies

    # Size the columns
    plate = snap(unit + 2 * PLATE_MARGIN)
    gap = rule("Mn.f") if plate > WIDE_PLATE else rule("Mn.e")
    pitch = snap(plate + gap)
    length = snap(len(row) * pitch - gap)
    inset = snap(PLATE_MARGIN + CONTACT_INSET)

    # Lay out one column at x = 0. The top plate's TopMetal1 tab runs up to a TopVia1 on a Metal5
    # pad above the plate, and the bottom plate's Metal5 tab down to a via4.
    centre = snap(plate / 2)
    topvia = square(centre, snap_up(plate - inset + VMIM_TO_TOPVIA + TOPVIA / 2), TOPVIA)
    top_tab = Box(snap(centre - TAB / 2), snap(plate - inset - TAB), snap(centre + TAB / 2),
                  snap(topvia.y2 + TOPVIA_METAL))
    top_via = square(centre, snap(topvia.y2 + VIA_GAP + VIA / 2), VIA)
    pad = Box(topvia.x1, topvia.y1, topvia.x2, snap(top_via.y2 + rule("Mn.c1")))
    bottom_via = square(centre, snap(PLATE_MARGIN - MIM_TO_VIA4 - VIA / 2), VIA)
    bottom_tab = Box(snap(centre - BOTTOM_TAB / 2), snap(bottom_via.y1 - rule("Mn.c1")),
                     snap(centre + BOTTOM_TAB / 2), PLATE_MARGIN)

    # Place the top buses above the row, then the bottom buses and the dummies' bus below it
    top_names = list(dict.fromkeys(f"{bus}_T" for bus in top_of.values()))
    bottom_names = list(dict.fromkeys(f"{bus}_B" for bus in bottom_of.values()))
    if DUMMY in row:
        bottom_names.append(dummy_net)
    bus_boxes = {}
    for k, port in enumerate(top_names):
        y1 = snap(pad.y2 + k * TRUNK_PITCH)
        bus_boxes[port] = Box(0, y1, length, snap(y1 + TRUNK))
    for k, port in enumerate(bottom_names):
        y2 = snap(bottom_tab.y1 - k * TRUNK_PITCH)
        bus_boxes[port] = Box(0, snap(y2 - TRUNK), length, y2)
    top_end = bus_boxes[top_names[-1]].y2
    bottom_end = bus_boxes[bottom_names[-1]].y1

    tcl = Tcl()
    summary = ", ".join(f"{key} x{units}" for key, units in capacitors.items())
    tcl.comment(f"{name}: cap_cmim units of {unit} um, {summary}, {dummies} dummies at each end")
    tcl.comment("  " + " ".join(row))

    # Draw each unit with its tabs and pads
    for j, owner in enumerate(row):
        x = snap(j * pitch)
        tcl.paint("metal5", Box(x, 0, snap(x + plate), plate))
        tcl.paint("mimcap", Box(snap(x + PLATE_MARGIN), PLATE_MARGIN, snap(x + plate - PLATE_MARGIN),
                                snap(plate - PLATE_MARGIN)))
        top = Box(snap(x + inset), inset, snap(x + plate - inset), snap(plate - inset))
        tcl.paint("mimcc", top)
        tcl.paint("metal6", top)
        tcl.paint("metal6", top_tab.moved(x, 0))
        tcl.paint("metal5", pad.moved(x, 0))
        tcl.paint("via5", topvia.moved(x, 0))
        tcl.paint("metal5", bottom_tab.moved(x, 0))
        tcl.via("metal4", bottom_via.moved(x, 0))
        track_x = snap(x + centre)

        # Short a dummy's plates through its pad, and take its bottom plate to the dummies' bus
        if owner == DUMMY:
            tcl.paint("metal5", Box(snap(x + pad.x1), snap(plate - PLATE_MARGIN / 2), snap(x + pad.x2), pad.y1))
            down = dummy_net
        else:
            tcl.via("metal4", top_via.moved(x, 0))
            tcl.paint("metal4", Box(snap(track_x - TRACK / 2), snap(top_via.y1 - rule("Mn.c1")),
                                    snap(track_x + TRACK / 2), top_end))
            tcl.via("metal3", square(track_x, bus_boxes[f"{top_of[owner]}_T"].cy, VIA))
            down = f"{bottom_of[owner]}_B"

        # Run every bottom track to the outermost bus, so each one crosses every other bus
        tcl.paint("metal4", Box(snap(track_x - TRACK / 2), bottom_end, snap(track_x + TRACK / 2),
                                snap(bottom_via.y2 + rule("Mn.c1"))))
        tcl.via("metal3", square(track_x, bus_boxes[down].cy, VIA))

    for box in bus_boxes.values():
        tcl.paint("metal3", box)

    # Label each bus at its left end, each capacitor's top and then its bottom
    order = []
    for key in capacitors:
        order += [f"{top_of[key]}_T", f"{bottom_of[key]}_B"]
    order = list(dict.fromkeys(order)) + ([dummy_net] if DUMMY in row else [])
    ports = [Port(port, "metal3", Box(0, bus_boxes[port].y1, TRUNK, bus_boxes[port].y2)) for port in order]
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)

    outline = Box(0, bottom_end, length, top_end)
    anchors = {f"bus:{port}": box for port, box in bus_boxes.items()}
    anchors["plates"] = Box(0, 0, length, plate)
    return Placed(name, tcl.text() + labels.text(), ports, outline, anchors)
