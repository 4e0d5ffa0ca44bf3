"""Generator parameter checks."""

from __future__ import annotations

from withhold.rules import DEVICES, GRID, KIT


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


def check_on_grid(name: str, value: float) -> None:
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name}: {value} um is not on the {GRID * 1000:.0f} nm grid")


def check_mos(device: str, w: float, l: float) -> dict:
    limits = check_device(device)

    # Reject bools and NaN as well as non-numbers
    for name, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise ParameterError(f"{name}: {value!r} is not a length in um")

    # Check the limits, then the grid
    if l < limits["lmin"] - 1e-9:
        raise ParameterError(f"l: {l} um is under the kit minimum {limits['lmin']} um for {device}")
    if w < limits["wmin"] - 1e-9:
        raise ParameterError(f"w: {w} um is under the model's least finger width {limits['wmin']} um for {device}")
    check_on_grid("w", w)
    check_on_grid("l", l)
    return limits
