"""Generator parameter checks."""

from __future__ import annotations

import math

from withhold.rules import DEVICES, GRID, KIT

# Generator limits
# Finger width: half of it and the buses below the row stay well inside LU.a and LU.b (20 um)
# of the ring.
W_MAX = 20.0
# Gate length: a practical limit, the same as the widest finger. The OTA's longest gate is 1 um.
L_MAX = 20.0
# Ring width: the tap holds one column of contacts down its middle, so more width adds area and
# no contact.
RING_WIDTH_MAX = 2.0
# Counts stop a slip such as fingers=10**6 before any Tcl is written. They are well above what the
# S/H pair's cells use (16 fingers, 8 units a capacitor, a 7 x 7 core), and 128 fingers a side
# already make a row of about 230 um.
FINGERS_MAX = 128                        # fingers of one device, or of one side of a pair
CAP_UNITS_MAX = 64                       # units of one capacitor
CAP_PLACES_MAX = 169                     # places of a capacitor core (13 x 13), its dummies included
# Folded resistors: 32 segments of 30 um make about 1 mm of rppd (500 kOhm at 0.5 um), far over
# bias_ws's 93 um.
RES_LENGTH_MAX = 30.0                    # one segment of a folded resistor, um
RES_SEGMENTS_MAX = 32                    # segments of one resistor


class ParameterError(ValueError):
    """The message starts with the parameter's name."""


def check_kit(kit: str) -> None:
    if kit != KIT:
        raise ParameterError(f"kit: {kit!r} is not a kit these generators draw for (only {KIT})")


def check_device(device: str) -> dict:
    try:
        return DEVICES[device]
    except KeyError:
        raise ParameterError(f"device: {device!r} is not one of {', '.join(DEVICES)}") from None


def is_length(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_fingers(name: str, value: int) -> None:
    """Upper bound only: each generator checks its own least and parity first."""
    if value > FINGERS_MAX:
        raise ParameterError(f"{name}: {value} is over {FINGERS_MAX}, the most fingers these generators draw "
                             "for one device")


def check_on_grid(name: str, value: float) -> None:
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name}: {value} um is not on the {GRID * 1000:.0f} nm grid")


def check_mos(device: str, w: float, l: float) -> dict:
    limits = check_device(device)

    # Reject bools, NaN and infinity as well as non-numbers
    for name, value in (("w", w), ("l", l)):
        if not is_length(value):
            raise ParameterError(f"{name}: {value!r} is not a length in um")

    # Check the limits, then the grid
    if l < limits["lmin"] - 1e-9:
        raise ParameterError(f"l: {l} um is under the kit minimum {limits['lmin']} um for {device}")
    if w < limits["wmin"] - 1e-9:
        raise ParameterError(f"w: {w} um is under the model's least finger width {limits['wmin']} um for {device}")
    if l > L_MAX + 1e-9:
        raise ParameterError(f"l: {l} um is over {L_MAX} um, the longest gate these generators draw")
    if w > W_MAX + 1e-9:
        raise ParameterError(f"w: {w} um is over {W_MAX} um, the widest finger these generators draw (LU.a, LU.b)")
    check_on_grid("w", w)
    check_on_grid("l", l)
    return limits
