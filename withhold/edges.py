"""Waveform edges and delays."""

from __future__ import annotations

import math
from typing import NamedTuple

import numpy as np

LOW = 0.1
HIGH = 0.9
MIDDLE = 0.5
DIRECTIONS = ("rise", "fall", "both")


class EdgeError(ValueError):
    """A waveform that is missing, empty, garbled, not finite or too short, or whose time does not rise."""


class Transition(NamedTuple):
    direction: str
    t10: float
    t50: float
    t90: float

    @property
    def duration(self) -> float:
        return abs(self.t90 - self.t10)


def check_waveform(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    """The time and value arrays as floats, or EdgeError naming the signal."""
    # Convert both arrays
    if t is None or v is None:
        raise EdgeError(f"{name}: no waveform")
    try:
        times = np.asarray(t, dtype=float)
        values = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise EdgeError(f"{name}: not an array of numbers ({exc})") from None

    # Check shape, finiteness and time order
    if times.ndim != 1 or values.ndim != 1:
        raise EdgeError(f"{name}: time and value must be one-dimensional")
    if times.size != values.size:
        raise EdgeError(f"{name}: {times.size} times for {values.size} values")
    if times.size < 2:
        raise EdgeError(f"{name}: {times.size} points, at least 2 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise EdgeError(f"{name}: a time or value is not finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise EdgeError(f"{name}: time does not rise at point {index} ({times[index]:g} s)")
    return times, values


def check_vdd(vdd: float) -> float:
    try:
        supply = float(vdd)
    except (TypeError, ValueError):
        raise EdgeError(f"vdd {vdd!r} is not a number") from None
    if not math.isfinite(supply) or supply <= 0:
        raise EdgeError(f"vdd {vdd!r} is not a positive number")
    return supply


def crossings(t, v, level: float, direction: str = "both", name: str = "v") -> np.ndarray:
    """Times where v crosses level in the given direction, interpolated linearly."""
    times, values = check_waveform(t, v, name)
    if direction not in DIRECTIONS:
        raise EdgeError(f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    if not math.isfinite(level):
        raise EdgeError(f"{name}: level {level!r} is not finite")

    # Find the steps where the side of the level changes
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    # Interpolate inside each step
    index = np.nonzero(chosen)[0]
    start, end = values[index], values[index + 1]
    return times[index] + (level - start) * (times[index + 1] - times[index]) / (end - start)


def transitions(t, v, vdd: float, name: str = "v") -> list[Transition]:
    """Full swings from 10 % to 90 % of vdd or back, in time order."""
    times, values = check_waveform(t, v, name)
    supply = check_vdd(vdd)
    low, high, middle = LOW * supply, HIGH * supply, MIDDLE * supply

    # Mark each point low, high or in between
    state = np.full(values.size, -1)
    state[values <= low] = 0
    state[values >= high] = 1

    # Pair each settled point with the next settled point of the other state
    found = []
    previous = None
    for index in np.nonzero(state >= 0)[0]:
        if previous is not None and state[index] != state[previous]:
            rise = state[index] == 1
            direction = "rise" if rise else "fall"
            leave = interpolate(times, values, previous, low if rise else high)
            arrive = interpolate(times, values, index - 1, high if rise else low)
            t10, t90 = (leave, arrive) if rise else (arrive, leave)

            # Take the last middle crossing, the one after which the edge goes on to settle
            window = slice(previous, index + 1)
            t50 = crossings(times[window], values[window], middle, direction, name)[-1]
            found.append(Transition(direction, t10, float(t50), t90))
        previous = index
    return found


def interpolate(times: np.ndarray, values: np.ndarray, index: int, level: float) -> float:
    """The time at which the step from point index to the next reaches level."""
    start, end = values[index], values[index + 1]
    return float(times[index] + (level - start) * (times[index + 1] - times[index]) / (end - start))


def slowest(edges: list[Transition]) -> Transition:
    """The transition with the longest 10-90 % time."""
    if not edges:
        raise EdgeError("no transition to compare")
    return max(edges, key=lambda edge: edge.duration)


def level_at(t, v, when: float, vdd: float, name: str = "v") -> int | None:
    """1 at or above 90 % of vdd, 0 at or below 10 %, None in between."""
    times, values = check_waveform(t, v, name)
    supply = check_vdd(vdd)
    if not (math.isfinite(when) and times[0] <= when <= times[-1]):
        raise EdgeError(f"{name}: {when!r} s lies outside the record, "
                        f"{times[0]:g} s to {times[-1]:g} s")
    value = float(np.interp(when, times, values))
    if value >= HIGH * supply:
        return 1
    if value <= LOW * supply:
        return 0
    return None


def delay(t, v_in, v_out, vdd: float, after: float = 0.0,
          names: tuple[str, str] = ("input", "output"), direction: str = "both") -> float:
    """From the first 50 % crossing of v_in at or after `after` to the next 50 % crossing of v_out,
    of the given direction."""
    supply = check_vdd(vdd)
    middle = MIDDLE * supply

    # Find the input edge
    start = crossings(t, v_in, middle, "both", names[0])
    start = start[start >= after]
    if start.size == 0:
        raise EdgeError(f"{names[0]}: no 50 % crossing at or after {after:g} s")

    # Find the output edge that follows it
    end = crossings(t, v_out, middle, direction, names[1])
    end = end[end >= start[0]]
    if end.size == 0:
        kind = "" if direction == "both" else f"{direction} "
        raise EdgeError(f"{names[1]}: no {kind}50 % crossing after the input's at {start[0]:g} s")
    return float(end[0] - start[0])
