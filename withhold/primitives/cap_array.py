"""Common-centroid MIM capacitor array."""

from __future__ import annotations

import math
import re

from withhold.magic import Box, Placed, Port, Tcl
from withhold.primitives.common import CAP_PLACES_MAX, CAP_UNITS_MAX, ParameterError, check_kit, check_on_grid
from withhold.rules import KIT, rule, snap, snap_up

# cap_cmim at cap_typ in fF per um2 and per um, the CJ and CJSW of cmim_core (capacitors_mod.lib)
AREA_CAP = 1.5
PERIMETER_CAP = 0.04

# Vmim area inside the MIM, as the kit's Magic generator draws it (cap_surround)
CONTACT_INSET = 0.2
PLATE_MARGIN = rule("MIM.c")
UNIT_MIN = snap_up(rule("TM1.a") + 2 * CONTACT_INSET)   # top plate at TopMetal1's least width
UNIT_MAX = 30.0                                        # the kit's Magic generator's largest cap_cmim

ROW_GAP = rule("Mn.f")                   # plates are over 10 um wide
TRACK = 0.30                             # Metal4 track, a via3/via4 area with its endcaps
TRACK_PITCH = 0.55
VIA = 0.20                               # Magic's via3 and via4 area
TOPVIA = snap(rule("TV1.a") + 2 * rule("TV1.c"))          # Magic's via5 area, 0.62 um
TOPVIA_METAL = snap(rule("TV1.d") - rule("TV1.c"))        # TopMetal1 beyond it, 0.32 um
TAB = rule("TM1.a")                      # TopMetal1 tab from each top plate into its channel
B_TAB = 0.50                             # Metal5 tab from each bottom plate to its track
PAD_LOW = 0.45                           # Metal5 below the TopVia1, holding the via4 clear of it
TRUNK = 0.50
TRUNK_PITCH = 0.80                       # over Mn.e (0.24) for trunks wider than 0.39 um
TRUNK_GAP = 1.00
STRAP = 2.00                             # Metal5 joining the dummy ring across the row gaps

# First track from the plate edge, which holds a via4 more than MIM.i (0.81 um) from the MIM
TRACK_MARGIN = 0.50

NAME = re.compile(r"^[A-Z][A-Z0-9]*$")
DUMMY = "."


def unit_for(capacitance_ff: float, units: int) -> float:
    """Side of a square unit, on the grid, so that `units` of them make `capacitance_ff`."""
    each = capacitance_ff / units
    side = (-4 * PERIMETER_CAP + math.sqrt(16 * PERIMETER_CAP ** 2 + 4 * AREA_CAP * each)) / (2 * AREA_CAP)
    return snap(side)


def unit_capacitance(side: float, area: float = AREA_CAP, perimeter: float = PERIMETER_CAP) -> float:
    """cap_cmim of one square unit in fF."""
    return area * side * side + perimeter * 4 * side


def check_capacitors(capacitors: dict[str, int], dummy_net: str) -> dict[str, int]:
    if not isinstance(capacitors, dict) or not capacitors:
        raise ParameterError("capacitors: give at least one name with its unit count")
    for name, units in capacitors.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError(f"capacitors: {name!r} can't be a port name (capitals and digits, a capital first)")
        if name == dummy_net:
            raise ParameterError(f"capacitors: {name!r} is the dummies' net")
        if not isinstance(units, int) or isinstance(units, bool):
            raise ParameterError(f"capacitors: {name} has {units!r} units, not a whole number")
        if units < 1:
            raise ParameterError(f"capacitors: {name} has no units")
        if units > CAP_UNITS_MAX:
            raise ParameterError(f"capacitors: {name} has {units} units, over the {CAP_UNITS_MAX} of one capacitor")
    total = sum(capacitors.values())
    if total > CAP_PLACES_MAX:
        raise ParameterError(f"capacitors: {total} units in all need more than the {CAP_PLACES_MAX} places of "
                             "the largest core")
    if not isinstance(dummy_net, str) or not NAME.match(dummy_net):
        raise ParameterError(f"dummy_net: {dummy_net!r} can't be a port name")
    return dict(capacitors)


def check_unit(unit) -> None:
    if not isinstance(unit, (int, float)) or isinstance(unit, bool) or unit != unit:
        raise ParameterError(f"unit: {unit!r} is not a length in um")
    if unit < UNIT_MIN - 1e-9:
        raise ParameterError(f"unit: {unit} um is under {UNIT_MIN} um, where the top plate meets TM1.a")
    if unit > UNIT_MAX + 1e-9:
        raise ParameterError(f"unit: {unit} um is over {UNIT_MAX} um, the kit generator's largest cap_cmim")
    check_on_grid("unit", unit)


def offsets(pattern: list[list[str]]) -> dict[str, tuple[int, int]]:
    """Sum of each name's places about the centre, in half pitches (exact integers)."""
    rows, cols = len(pattern), len(pattern[0])
    sums: dict[str, tuple[int, int]] = {}
    for i, row in enumerate(pattern):
        for j, name in enumerate(row):
            if name == DUMMY:
                continue
            x, y = sums.get(name, (0, 0))
            sums[name] = (x + 2 * j - (cols - 1), y + (rows - 1) - 2 * i)
    return sums


def check_pattern(pattern, capacitors: dict[str, int]) -> list[list[str]]:
    if not isinstance(pattern, (list, tuple)) or not pattern:
        raise ParameterError("pattern: give the core as a list of rows of names")
    rows = [list(row) for row in pattern]
    if any(len(row) != len(rows[0]) for row in rows) or not rows[0]:
        raise ParameterError("pattern: every row must have the same number of places")
    if len(rows) * len(rows[0]) > CAP_PLACES_MAX:
        raise ParameterError(f"pattern: {len(rows)} x {len(rows[0])} places are over the {CAP_PLACES_MAX} of the "
                             "largest core")
    counts: dict[str, int] = {}
    for row in rows:
        for name in row:
            if name != DUMMY and name not in capacitors:
                raise ParameterError(f"pattern: {name!r} is not one of the capacitors ({', '.join(capacitors)})")
            counts[name] = counts.get(name, 0) + 1
    for name, units in capacitors.items():
        if counts.get(name, 0) != units:
            raise ParameterError(f"pattern: {name} has {counts.get(name, 0)} units, not {units}")
    for name, (x, y) in offsets(rows).items():
        if x or y:
            raise ParameterError(f"pattern: {name}'s centroid is off the centre by ({x / 2:g}, {y / 2:g}) pitches")
    return rows


def place(capacitors: dict[str, int]) -> list[list[str]]:
    """An odd square core, filled with pairs of places mirrored through its centre."""
    odd = [name for name, units in capacitors.items() if units % 2]
    if len(odd) > 1:
        raise ParameterError(f"capacitors: {' and '.join(odd)} have odd unit counts, and only one can take "
                             "the centre place, so their centroids can't all be at the centre")
    total = sum(capacitors.values())
    side = math.isqrt(total - 1) + 1
    side += 1 - side % 2

    # List the mirrored pairs from the centre outwards
    middle = (side - 1) / 2
    pairs = []
    for i in range(side):
        for j in range(side):
            if (i, j) < (side - 1 - i, side - 1 - j):
                dy, dx = i - middle, j - middle
                pairs.append(((dx * dx + dy * dy, math.atan2(dy, dx)), (i, j)))
    pairs.sort()

    # Deal the pairs out, forwards and then backwards, so every capacitor gets inner and outer ones
    wanted = {name: units // 2 for name, units in capacitors.items()}
    dealt = {name: 0 for name in capacitors}
    sequence = []
    turn = 0
    while len(sequence) < sum(wanted.values()):
        for name in (list(capacitors) if turn % 2 == 0 else list(capacitors)[::-1]):
            if dealt[name] < wanted[name]:
                sequence.append(name)
                dealt[name] += 1
        turn += 1

    core = [[DUMMY] * side for _ in range(side)]
    if odd:
        core[side // 2][side // 2] = odd[0]
    for name, (_, (i, j)) in zip(sequence, pairs):
        core[i][j] = core[side - 1 - i][side - 1 - j] = name
    return core


def cap_array(capacitors: dict[str, int], unit: float, pattern=None, name: str = "cap_array",
              dummy_net: str = "VSS", kit: str = KIT) -> Placed:
    check_kit(kit)
    capacitors = check_capacitors(capacitors, dummy_net)
    check_unit(unit)
    core = place(capacitors) if pattern is None else check_pattern(pattern, capacitors)

    # Surround the core with a ring of dummies
    rows, cols = len(core) + 2, len(core[0]) + 2
    grid = [[None] * cols] + [[None] + list(row) + [None] for row in core] + [[None] * cols]
    tracks = len(core)

    # Size the channel right of each plate. It holds the bottom-plate tracks, a shield, the top-plate
    # tracks and a second shield.
    plate = snap(unit + 2 * PLATE_MARGIN)
    inset = snap(PLATE_MARGIN + CONTACT_INSET)
    shields = (tracks, 2 * tracks + 1)
    tab_end = snap(TRACK_MARGIN + 2 * tracks * TRACK_PITCH + TOPVIA / 2 + TOPVIA_METAL)
    channel = snap_up(tab_end + rule("TM1.b") - inset)
    pitch_x, pitch_y = snap(plate + channel), snap(plate + ROW_GAP)
    height = snap(rows * pitch_y - ROW_GAP)

    def origin(i: int, j: int) -> tuple[float, float]:
        return snap(j * pitch_x), snap(height - plate - i * pitch_y)

    def slot_x(j: int, slot: int) -> float:
        return snap(j * pitch_x + plate + TRACK_MARGIN + slot * TRACK_PITCH)

    def tab_y(i: int) -> float:
        return snap(origin(i, 0)[1] + plate - inset - TAB / 2)

    def square(x: float, y: float, size: float) -> Box:
        return Box(snap(x - size / 2), snap(y - size / 2), snap(x - size / 2) + size, snap(y - size / 2) + size)

    def pad(x: float, y: float) -> Box:
        return Box(snap(x - TOPVIA / 2), snap(y - TOPVIA / 2 - PAD_LOW), snap(x + TOPVIA / 2), snap(y + TOPVIA / 2))

    def pad_via(x: float, y: float) -> Box:
        low = snap(y - TOPVIA / 2 - PAD_LOW + 0.10)
        return Box(snap(x - VIA / 2), low, snap(x + VIA / 2), snap(low + VIA))

    def track(x: float, y1: float, y2: float) -> Box:
        return Box(snap(x - TRACK / 2), y1, snap(x + TRACK / 2), y2)

    tcl = Tcl()
    summary = ", ".join(f"{key} x{units}" for key, units in capacitors.items())
    tcl.comment(f"{name}: cap_cmim units of {unit} um, {summary}, dummies on {dummy_net}")
    for row in core:
        tcl.comment("  " + " ".join(f"{each:>{max(map(len, capacitors))}}" for each in row))

    # Draw every unit alike, its TopMetal1 tab reaching the last slot
    for i in range(rows):
        for j in range(cols):
            x, y = origin(i, j)
            tcl.paint("metal5", Box(x, y, snap(x + plate), snap(y + plate)))
            tcl.paint("mimcap", Box(snap(x + PLATE_MARGIN), snap(y + PLATE_MARGIN),
                                    snap(x + plate - PLATE_MARGIN), snap(y + plate - PLATE_MARGIN)))
            top = Box(snap(x + inset), snap(y + inset), snap(x + plate - inset), snap(y + plate - inset))
            tcl.paint("mimcc", top)
            tcl.paint("metal6", top)
            top_y = tab_y(i)
            tcl.paint("metal6", Box(top.x2, snap(top_y - TAB / 2), snap(x + plate + tab_end), snap(top_y + TAB / 2)))

    # Connect each unit of row i. Its top plate goes up slot tracks + i and its bottom plate down
    # slot i - 1.
    top_tracks: dict[str, list[tuple[float, float]]] = {key: [] for key in capacitors}
    bottom_tracks: dict[str, list[tuple[float, float]]] = {key: [] for key in capacitors}
    dummy_tracks: list[tuple[float, float]] = []
    for i in range(1, rows - 1):
        for j in range(1, cols - 1):
            x, y = origin(i, j)
            top_y = tab_y(i)
            top_x, bottom_x = slot_x(j, tracks + i), slot_x(j, i - 1)
            owner = grid[i][j]
            tcl.paint("metal5", pad(top_x, top_y))
            tcl.paint("via5", square(top_x, top_y, TOPVIA))
            # Run the bottom tab from mid-plate, away from the top-plate tab of the row below
            bottom_y = snap(y + plate / 2)
            tcl.paint("metal5", Box(snap(x + plate), snap(bottom_y - B_TAB / 2), snap(bottom_x + TRACK / 2),
                                    snap(bottom_y + B_TAB / 2)))
            tcl.via("metal4", square(bottom_x, bottom_y, VIA))
            if owner == DUMMY:
                # Short a dummy's plates at its pad, and take its bottom track down to the ring
                tcl.paint("metal5", Box(snap(x + plate), pad(top_x, top_y).y1, pad(top_x, top_y).x2,
                                        pad(top_x, top_y).y2))
                dummy_tracks.append((bottom_x, bottom_y))
                continue
            tcl.via("metal4", pad_via(top_x, top_y))
            top_tracks[owner].append((top_x, pad_via(top_x, top_y).y1))
            bottom_tracks[owner].append((bottom_x, bottom_y))

    # Tie the dummy ring. Each unit is shorted at its pad, and straps run along the top and bottom
    # rows and across the row gaps of the side columns.
    ring = [(i, j) for i in range(rows) for j in range(cols) if i in (0, rows - 1) or j in (0, cols - 1)]
    for i, j in ring:
        x, y = origin(i, j)
        top_y = tab_y(i)
        top_x = slot_x(j, tracks + 1)
        tcl.paint("via5", square(top_x, top_y, TOPVIA))
        end = snap((j + 1) * pitch_x) if i in (0, rows - 1) and j < cols - 1 else pad(top_x, top_y).x2
        tcl.paint("metal5", Box(snap(x + plate), pad(top_x, top_y).y1, end, pad(top_x, top_y).y2))
        if j in (0, cols - 1) and i < rows - 1:
            cx = snap(x + plate / 2)
            tcl.paint("metal5", Box(snap(cx - STRAP / 2), snap(y - ROW_GAP), snap(cx + STRAP / 2), y))

    # Shield the top-plate tracks on both sides with tracks tied to the ring at both ends
    ring_top, ring_bottom = tab_y(0), tab_y(rows - 1)
    for j in range(1, cols - 1):
        for slot in shields:
            shield_x = slot_x(j, slot)
            low, high = pad_via(shield_x, ring_bottom), pad_via(shield_x, ring_top)
            tcl.paint("metal4", track(shield_x, snap(low.y1 - rule("Mn.c1")), snap(high.y2 + rule("Mn.c1"))))
            tcl.via("metal4", low)
            tcl.via("metal4", high)

    # Place each capacitor's top trunk above the array and its bottom trunk below
    right = snap((cols - 1) * pitch_x + plate)
    top_trunks, bottom_trunks = {}, {}
    for k, key in enumerate(capacitors):
        y1 = snap(height + TRUNK_GAP + k * TRUNK_PITCH)
        top_trunks[key] = Box(0, y1, right, snap(y1 + TRUNK))
        y2 = snap(-TRUNK_GAP - k * TRUNK_PITCH)
        bottom_trunks[key] = Box(0, snap(y2 - TRUNK), right, y2)
    top_end = max(box.y2 for box in top_trunks.values())
    bottom_end = min(box.y1 for box in bottom_trunks.values())

    # Run every track to the outermost trunk, so each one crosses every other capacitor's trunk
    for key in capacitors:
        for top_x, y_low in top_tracks[key]:
            tcl.paint("metal4", track(top_x, snap(y_low - rule("Mn.c1")), top_end))
            tcl.via("metal3", square(top_x, top_trunks[key].cy, VIA))
        for bottom_x, y_via in bottom_tracks[key]:
            tcl.paint("metal4", track(bottom_x, bottom_end, snap(y_via + VIA / 2 + rule("Mn.c1"))))
            tcl.via("metal3", square(bottom_x, bottom_trunks[key].cy, VIA))
    for bottom_x, y_via in dummy_tracks:
        ring_via = pad_via(bottom_x, ring_bottom)
        tcl.paint("metal4", track(bottom_x, snap(ring_via.y1 - rule("Mn.c1")), snap(y_via + VIA / 2 + rule("Mn.c1"))))
        tcl.via("metal4", ring_via)
    for box in (*top_trunks.values(), *bottom_trunks.values()):
        tcl.paint("metal3", box)

    # Label each capacitor's top and bottom trunk, then the ring
    ports = []
    for key in capacitors:
        for suffix, trunk in (("T", top_trunks[key]), ("B", bottom_trunks[key])):
            ports.append(Port(f"{key}_{suffix}", "metal3", Box(trunk.x1, trunk.y1, snap(trunk.x1 + TRUNK), trunk.y2)))
    x, y = origin(rows - 1, 0)
    ports.append(Port(dummy_net, "metal5", Box(x, y, snap(x + 1.0), snap(y + 1.0))))
    labels = Tcl()
    for index, port in enumerate(ports, start=1):
        labels.label(port, index)

    outline = Box(0, bottom_end, snap(right + tab_end), top_end)
    anchors = {"core": Box(*origin(rows - 2, 1), snap(origin(1, cols - 2)[0] + plate), snap(origin(1, 0)[1] + plate))}
    return Placed(name, tcl.text() + labels.text(), ports, outline, anchors)
