"""Controller bench figures."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from withhold import adqs, edges, wrdata
from withhold.post import PostError, post_function

NS = 1e-9
SUPPLY_SPREAD = 0.001                     # of vdd, over the record
LEAST_ROWS = 100
STEP_GROUP = 2e-9                         # MODE1 and MODE0 crossings this close are one step
STEP_SETTLED = 2e-9                       # the new word is read this long after its step
TAIL_PERIODS = 5                          # least record after a mode step

PHASES = ("phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb")
ENABLES = tuple(f"{stage}_{path}{side}" for stage in "iq" for path in ("xis", "xic", "xqs", "xqc")
                for side in ("", "b"))
OUTPUTS = PHASES + ENABLES + ("frame",)
REGISTERS = ("q1", "q0", "m1", "m0")

# Phase groups, each output with the level at which it is on
GROUPS = {
    "phi1": (("phi1", 1), ("phi1e", 1), ("phi1b", 0), ("phi1eb", 0)),
    "phi2": (("phi2", 1), ("phi2e", 1), ("phi2b", 0), ("phi2eb", 0)),
}

# Early phases, their late phases and the direction of their turn-off
LEADS = (("phi1e", "phi1", "fall"), ("phi1eb", "phi1b", "rise"),
         ("phi2e", "phi2", "fall"), ("phi2eb", "phi2b", "rise"))

# Each S/H's paths by the coefficients (ci, cq) they take; the Q stage has the opposite polarity
PATHS = {
    "I": {(1, 0): "i_xis", (-1, 0): "i_xic", (0, 1): "i_xqs", (0, -1): "i_xqc"},
    "Q": {(0, 1): "q_xqc", (0, -1): "q_xqs", (1, 0): "q_xic", (-1, 0): "q_xis"},
}

# Phases that no path may overlap, each with its complement
BLOCKING = (("phi2", "phi2b"), ("phi2e", "phi2eb"))

# Runs of the startup bench, by the instance's suffix: a power-up state of the counter and the
# mode register, or every net at one level
STARTUP_RUNS = {"_0": 0, "_1": 1, "_2": 2, "_3": 3, "_zero": "zero", "_vdd": "vdd"}
STARTUP_INSTANCE = "xrun"


class ControllerError(PostError):
    """A controller bench output that gives no valid figure."""


def progress(text: str) -> None:
    print(f"controller_figures: {text}", file=sys.stderr, flush=True)


# Reading the waves

@dataclass
class Waves:
    path: Path
    time: np.ndarray
    nodes: dict[str, np.ndarray]
    vdd: float
    current: np.ndarray | None = None

    def wave(self, name: str) -> np.ndarray:
        return self.nodes[name]

    def level(self, name: str, when: float) -> int | None:
        try:
            return edges.level_at(self.time, self.nodes[name], when, self.vdd, name)
        except edges.EdgeError as exc:
            raise ControllerError(f"{self.path}: {exc}") from None

    def crossings(self, name: str, direction: str) -> np.ndarray:
        try:
            return edges.crossings(self.time, self.nodes[name], self.vdd / 2, direction, name)
        except edges.EdgeError as exc:
            raise ControllerError(f"{self.path}: {exc}") from None


def read_waves(path: Path, names: list[str], current: bool = False) -> Waves:
    """Time, node voltages by name, the supply and optionally the VDD source's current."""
    columns = ["v(vdd)"] + [f"v({name})" for name in names] + (["i(vdd)"] if current else [])
    try:
        table = wrdata.read(path, tuple(columns), scale="time", least_rows=LEAST_ROWS)
    except wrdata.WrdataError as exc:
        raise ControllerError(str(exc)) from None
    time = table["time"]
    try:
        edges.check_waveform(time, table["v(vdd)"], "v(vdd)")
    except edges.EdgeError as exc:
        raise ControllerError(f"{path}: {exc}") from None

    # Take the supply from the record, which must hold it steady
    supply = table["v(vdd)"]
    vdd = float(np.median(supply))
    if vdd <= 0 or np.max(np.abs(supply - vdd)) > SUPPLY_SPREAD * vdd:
        raise ControllerError(f"{path}: v(vdd) is not a steady positive supply "
                              f"({supply.min():g} V to {supply.max():g} V)")
    nodes = {name: table[f"v({name})"] for name in names}
    return Waves(Path(path), time, nodes, vdd, table["i(vdd)"] if current else None)


# Intervals

Interval = tuple[float, float]


def on_intervals(waves: Waves, name: str, on: int) -> list[Interval]:
    """Where the node is on, above half vdd for on = 1 and below it for on = 0."""
    rises = waves.crossings(name, "rise")
    falls = waves.crossings(name, "fall")
    events = sorted([(float(t), True) for t in rises] + [(float(t), False) for t in falls])
    above = bool(waves.wave(name)[0] >= waves.vdd / 2)
    found = []
    start = waves.time[0] if above == bool(on) else None
    for when, rising in events:
        if rising == bool(on):
            start = when
        elif start is not None:
            found.append((float(start), when))
            start = None
    if start is not None:
        found.append((float(start), float(waves.time[-1])))
    return found


def union(*lists: list[Interval]) -> list[Interval]:
    """Merged intervals; two that touch become one."""
    merged: list[list[float]] = []
    for start, end in sorted(interval for intervals in lists for interval in intervals):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [(start, end) for start, end in merged]


def intersection(first: list[Interval], second: list[Interval]) -> list[Interval]:
    """Intervals of positive length where both lists are on."""
    found = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        end = min(first[i][1], second[j][1])
        if end > start:
            found.append((start, end))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return found


def path_on(waves: Waves, enable: str, suffix: str = "") -> list[Interval]:
    """A path is on while its enable is above half vdd or its complement below it."""
    return union(on_intervals(waves, enable + suffix, 1), on_intervals(waves, enable + "b" + suffix, 0))


def blocking_on(waves: Waves, suffix: str = "") -> list[Interval]:
    return union(*(union(on_intervals(waves, phase + suffix, 1), on_intervals(waves, complement + suffix, 0))
                   for phase, complement in BLOCKING))


def margin(waves: Waves, window: Interval, suffix: str = "") -> float | None:
    """Least time inside the window between a path's on interval and phi2 or phi2e being on,
    for the log; an overlap counts as a negative margin."""
    blocking = blocking_on(waves, suffix)
    least = None
    for paths in PATHS.values():
        for enable in paths.values():
            for start, end in path_on(waves, enable, suffix):
                if end <= window[0] or start >= window[1]:
                    continue
                for other_start, other_end in blocking:
                    gap = other_start - end if other_start >= start else start - other_end
                    least = gap if least is None else min(least, gap)
    return least


def overlaps(waves: Waves, window: Interval, suffix: str = "") -> list[Interval]:
    """Distinct intervals inside the window where two paths of one S/H are on at once, or a path
    is on while phi2 or phi2e is."""
    blocking = blocking_on(waves, suffix)
    found = []
    for paths in PATHS.values():
        on = [path_on(waves, enable, suffix) for enable in paths.values()]
        for first, second in combinations(on, 2):
            found += intersection(first, second)
        for path in on:
            found += intersection(path, blocking)
    return [interval for interval in union(found) if interval[1] > window[0] and interval[0] < window[1]]


def log_margin(waves: Waves, inside: Interval, suffix: str = "") -> None:
    least = margin(waves, inside, suffix)
    if least is not None:
        progress(f"least time between a path on and phi2 or phi2e on: {least / NS:.4f} ns")


# Periods

@dataclass
class Period:
    start: float                          # rising CLK crossing
    end: float | None                     # next rising CLK crossing
    sample: float | None = None           # mid phi1
    read_i: float | None = None           # end of phi2, where y_I is read
    read_q: float | None = None           # end of the next phi1, where y_Q is read


def first_between(times: np.ndarray, low: float, high: float | None) -> float | None:
    inside = times[(times > low) & ((times < high) if high is not None else True)]
    return float(inside[0]) if inside.size else None


def periods(waves: Waves, suffix: str = "") -> list[Period]:
    """Periods from each rising CLK crossing, with their sampling and read instants."""
    rises = waves.crossings("clk", "rise")
    falls = waves.crossings("clk", "fall")
    if rises.size < 2:
        raise ControllerError(f"{waves.path}: CLK rises {rises.size} times, too few for a period")
    phi1_up = waves.crossings("phi1" + suffix, "rise")
    phi1_down = waves.crossings("phi1" + suffix, "fall")
    early1_down = waves.crossings("phi1e" + suffix, "fall")
    early2_down = waves.crossings("phi2e" + suffix, "fall")
    found = []
    for index, start in enumerate(rises):
        end = float(rises[index + 1]) if index + 1 < rises.size else None
        after = float(rises[index + 2]) if index + 2 < rises.size else None
        fall = first_between(falls, start, end)
        period = Period(float(start), end)

        # Sample at mid phi1, from its rise inside CLK's high half to its fall after it
        if fall is not None:
            up = first_between(phi1_up, start, fall)
            down = first_between(phi1_down, fall, end)
            if up is not None and down is not None:
                period.sample = (up + down) / 2

        # Read y_I at phi2e's fall after the next CLK rise and y_Q at phi1e's fall after the next CLK fall
        if end is not None:
            next_fall = first_between(falls, end, after)
            period.read_i = first_between(early2_down, end, next_fall)
            if next_fall is not None:
                period.read_q = first_between(early1_down, next_fall, after)
        found.append(period)
    return found


def clock_period(waves: Waves) -> float:
    return float(np.median(np.diff(waves.crossings("clk", "rise"))))


def window(waves: Waves) -> Interval:
    """Where the bench's marker v(check) is high."""
    high = on_intervals(waves, "check", 1)
    if len(high) != 1:
        raise ControllerError(f"{waves.path}: v(check) must be high once, found {len(high)} times")
    return high[0]


def checked(waves: Waves, found: list[Period]) -> list[Period]:
    """Whole periods inside the marker, which must end inside the record."""
    start, end = window(waves)
    if end >= waves.time[-1]:
        raise ControllerError(f"{waves.path}: the record ends at {waves.time[-1] / NS:.1f} ns, "
                              "inside the checked periods")
    quarter = clock_period(waves) / 4
    return [period for period in found
            if period.end is not None and start <= period.start + quarter <= end]


# Selector reads

def mode_at(waves: Waves, when: float) -> str | None:
    word = (waves.level("mode1", when), waves.level("mode0", when))
    for name, bits in adqs.MODES.items():
        if bits == word:
            return name
    return None


def selected(waves: Waves, stage: str, when: float | None, suffix: str = "") -> tuple[int, int] | None:
    """The coefficients of the one path of the stage that is fully on, while every other is fully
    off, or None otherwise."""
    if when is None:
        return None
    chosen = []
    for coefficients, enable in PATHS[stage].items():
        state = (waves.level(enable + suffix, when), waves.level(enable + "b" + suffix, when))
        if state == (1, 0):
            chosen.append(coefficients)
        elif state != (0, 1):
            return None
    return chosen[0] if len(chosen) == 1 else None


def matches(waves: Waves, period: Period, mode: str | None, n: int | None, suffix: str = "") -> list[bool]:
    """For each S/H, whether its on path at mid phi1 is the one adqs.selector gives."""
    if mode is None or n is None:
        return [False, False]
    expected = adqs.selector(mode, n)
    return [selected(waves, stage, period.sample, suffix) == coefficients
            for stage, coefficients in zip(PATHS, expected)]


def frame_numbers(waves: Waves, found: list[Period], suffix: str = "") -> list[int | None]:
    """n of each period as the ADC counts it: 0 where FRAME is high at the read of y_I, then one
    more each period; unknown before the first mark, after an undecided FRAME and past 3."""
    numbers: list[int | None] = []
    n = None
    for period in found:
        frame = waves.level("frame" + suffix, period.read_i) if period.read_i is not None else None
        if frame == 1:
            n = 0
        elif frame is None or n is None:
            n = None
        else:
            n += 1
        numbers.append(n if n is not None and n < 4 else None)
    return numbers


def modes_in_force(waves: Waves, found: list[Period], numbers: list[int | None]) -> list[str | None]:
    """The mode word at the start of the latest n = 0 period, for each period."""
    modes: list[str | None] = []
    mode = None
    for period, n in zip(found, numbers):
        if n == 0:
            mode = mode_at(waves, period.start)
        modes.append(mode if n is not None else None)
    return modes


def sequence_mismatches(waves: Waves, found: list[Period], chosen: list[Period]) -> int:
    """Sampling phases of the chosen periods whose on path is not the table's, each S/H apart."""
    numbers = frame_numbers(waves, found)
    modes = modes_in_force(waves, found, numbers)
    count = 0
    for period, n, mode in zip(found, numbers, modes):
        if period in chosen:
            wrong = matches(waves, period, mode, n).count(False)
            if wrong:
                progress(f"period at {period.start / NS:.1f} ns, n {n}, mode {mode}: "
                         f"{wrong} S/H off the table")
            count += wrong
    return count


def number_from_path(mode: str, coefficients: tuple[int, int] | None) -> int | None:
    for n in range(4):
        if adqs.selector(mode, n)[0] == coefficients:
            return n
    return None


def frame_mismatches(waves: Waves, chosen: list[Period]) -> int:
    """Read instants of the forward and backward frames where FRAME is not high for n = 0 alone,
    n taken from the I stage's path and the mode from the word at its latest +xI period."""
    count = 0
    mode = None
    for period in chosen:
        coefficients = selected(waves, "I", period.sample)
        if coefficients == (1, 0):
            mode = mode_at(waves, period.start)
        if mode in ("baseband", "reserved"):
            continue
        n = number_from_path(mode, coefficients) if mode is not None else None
        for name, read in (("y_I", period.read_i), ("y_Q", period.read_q)):
            level = waves.level("frame", read) if read is not None else None
            if n is None or level is None or level != int(n == 0):
                progress(f"FRAME at the read of {name} of the period at {period.start / NS:.1f} ns: "
                         f"{level}, n {n}, mode {mode}")
                count += 1
    return count


# Phases bench

def group_intervals(waves: Waves) -> list[tuple[float, float, str]]:
    """On intervals of each phase group, any member on, in time order."""
    found = []
    for group, members in GROUPS.items():
        for start, end in union(*(on_intervals(waves, name, on) for name, on in members)):
            found.append((start, end, group))
    return sorted(found)


def nonoverlap(waves: Waves) -> float:
    """Least time from one group's last turn-off to the other group's first turn-on, both ways."""
    found = group_intervals(waves)
    gaps: dict[str, list[float]] = {"phi1 to phi2": [], "phi2 to phi1": []}
    for (_, end, before), (start, _, after) in zip(found, found[1:]):
        if before == after:
            raise ControllerError(f"{waves.path}: {before} turns on twice, at {end / NS:.3f} ns "
                                  "and again, without the other group between")
        gaps[f"{before} to {after}"].append(start - end)
    for direction, values in gaps.items():
        if not values:
            raise ControllerError(f"{waves.path}: no hand-over {direction} in the record")
        progress(f"non-overlap {direction}: least {min(values) / NS:.4f} ns of {len(values)}")
    return min(min(values) for values in gaps.values())


def lead(waves: Waves) -> float:
    """Least time from an early phase's turn-off to its late phase's nearest turn-off."""
    quarter = clock_period(waves) / 4
    least = None
    for early, late, direction in LEADS:
        early_off = waves.crossings(early, direction)
        late_off = waves.crossings(late, direction)
        if early_off.size == 0 or late_off.size == 0:
            raise ControllerError(f"{waves.path}: {early} or {late} never turns off in the record")
        values = []
        for when in late_off:
            nearest = early_off[np.argmin(np.abs(early_off - when))]
            if abs(when - nearest) > quarter:
                raise ControllerError(f"{waves.path}: {late} turns off at {when / NS:.3f} ns with no "
                                      f"turn-off of {early} within a quarter period")
            values.append(float(when - nearest))
        progress(f"lead {early} to {late}: least {min(values) / NS:.4f} ns of {len(values)}")
        least = min(values) if least is None else min(least, min(values))
    return least


def slowest_edge(waves: Waves) -> float:
    """Slowest 10-90 % transition over every output; each must rise and fall in the record."""
    worst = None
    for name in OUTPUTS:
        try:
            found = edges.transitions(waves.time, waves.wave(name), waves.vdd, name)
        except edges.EdgeError as exc:
            raise ControllerError(f"{waves.path}: {exc}") from None
        kinds = {edge.direction for edge in found}
        if kinds != {"rise", "fall"}:
            raise ControllerError(f"{waves.path}: {name} makes no full "
                                  f"{' or '.join(sorted({'rise', 'fall'} - kinds))} in the record")
        edge = edges.slowest(found)
        if worst is None or edge.duration > worst[1].duration:
            worst = (name, edge)
    progress(f"slowest edge: {worst[0]} {worst[1].direction} at {worst[1].t50 / NS:.3f} ns, "
             f"{worst[1].duration / NS:.4f} ns")
    return worst[1].duration


def supply_current(waves: Waves) -> float:
    """Mean current from the VDD source over the whole periods of the record."""
    rises = waves.crossings("clk", "rise")
    if rises.size < 2:
        raise ControllerError(f"{waves.path}: the record holds no whole period")
    start, end = float(rises[0]), float(rises[-1])
    inside = (waves.time > start) & (waves.time < end)
    time = np.concatenate(([start], waves.time[inside], [end]))
    current = np.interp(time, waves.time, waves.current)
    mean = -float(np.trapezoid(current, time)) / (end - start)
    if mean <= 0:
        raise ControllerError(f"{waves.path}: the VDD source delivers no current ({mean:g} A)")
    progress(f"supply current over {rises.size - 1} periods: {mean * 1e3:.4f} mA")
    return mean


PHASES_WAVES = "phases.txt"


@post_function(PHASES_WAVES)
def phases_figures(run: Path) -> dict[str, float]:
    """Non-overlap, lead and slowest edge in ns and supply current in mA, from phases.txt."""
    path = Path(run) / PHASES_WAVES
    waves = read_waves(path, ["clk", *OUTPUTS], current=True)
    progress(f"{path}: {waves.time.size} points, {waves.time[0] / NS:g} to {waves.time[-1] / NS:g} ns, "
             f"vdd {waves.vdd:g} V")
    return {"nonoverlap_ns": nonoverlap(waves) / NS, "lead_ns": lead(waves) / NS,
            "edge_ns": slowest_edge(waves) / NS, "idd_ma": supply_current(waves) * 1e3}


# Sequence bench

SEQUENCE_WAVES = "sequence.txt"


@post_function(SEQUENCE_WAVES)
def sequence_figures(run: Path) -> dict[str, float]:
    """Path mismatches, overlaps and FRAME mismatches over the marked periods, from sequence.txt."""
    path = Path(run) / SEQUENCE_WAVES
    waves = read_waves(path, ["clk", "mode1", "mode0", "check", *OUTPUTS])
    found = periods(waves)
    chosen = checked(waves, found)
    progress(f"{path}: {len(chosen)} periods checked, vdd {waves.vdd:g} V")
    mismatches = sequence_mismatches(waves, found, chosen)
    events = overlaps(waves, window(waves))
    for start, end in events:
        progress(f"overlap from {start / NS:.3f} to {end / NS:.3f} ns")
    frames = frame_mismatches(waves, chosen)
    log_margin(waves, window(waves))
    progress(f"{mismatches} mismatches, {len(events)} overlaps, {frames} FRAME mismatches")
    return {"mismatches": float(mismatches), "overlaps": float(len(events)),
            "frame_mismatches": float(frames)}


# Mode change bench

@dataclass
class Step:
    time: float
    mode: str


def mode_steps(waves: Waves, inside: Interval) -> list[Step]:
    """Steps of the mode word inside the window, each with the word it steps to."""
    times = sorted(float(t) for name in ("mode1", "mode0") for t in waves.crossings(name, "both"))
    groups: list[list[float]] = []
    for when in times:
        if groups and when - groups[-1][-1] < STEP_GROUP:
            groups[-1].append(when)
        else:
            groups.append([when])
    found = []
    for group in groups:
        if not inside[0] <= group[0] <= inside[1]:
            continue
        mode = mode_at(waves, group[-1] + STEP_SETTLED)
        if mode is None:
            raise ControllerError(f"{waves.path}: the mode word is undecided after its step at "
                                  f"{group[0] / NS:.3f} ns")
        found.append(Step(group[0], mode))
    return found


def latency(waves: Waves, found: list[Period], numbers: list[int | None], step: Step) -> float:
    """Periods from the step to the start of the first period from which a whole frame follows
    the new mode's table, or to the end of the record without one."""
    period_length = clock_period(waves)
    for index, period in enumerate(found):
        if period.start <= step.time:
            continue
        frame = list(zip(found[index:index + 4], numbers[index:index + 4]))
        if len(frame) == 4 and all(all(matches(waves, p, step.mode, n)) for p, n in frame):
            return (period.start - step.time) / period_length
    progress(f"no frame in {step.mode} mode after the step at {step.time / NS:.3f} ns")
    return (waves.time[-1] - step.time) / period_length


MODECHANGE_WAVES = "modechange.txt"


@post_function(MODECHANGE_WAVES)
def modechange_figures(run: Path) -> dict[str, float]:
    """Path mismatches, overlaps and the worst latency in periods, from modechange.txt."""
    path = Path(run) / MODECHANGE_WAVES
    waves = read_waves(path, ["clk", "mode1", "mode0", "check", *OUTPUTS])
    found = periods(waves)
    chosen = checked(waves, found)
    inside = window(waves)
    steps = mode_steps(waves, inside)
    if not steps:
        raise ControllerError(f"{path}: the mode word makes no step inside the checked periods")
    period_length = clock_period(waves)
    for step in steps:
        if waves.time[-1] - step.time < TAIL_PERIODS * period_length:
            raise ControllerError(f"{path}: the record ends {(waves.time[-1] - step.time) / period_length:.2f} "
                                  f"periods after the step at {step.time / NS:.3f} ns, under {TAIL_PERIODS}")
    progress(f"{path}: {len(chosen)} periods checked, {len(steps)} mode steps, vdd {waves.vdd:g} V")

    mismatches = sequence_mismatches(waves, found, chosen)
    events = overlaps(waves, inside)
    for start, end in events:
        progress(f"overlap from {start / NS:.3f} to {end / NS:.3f} ns")
    numbers = frame_numbers(waves, found)
    worst = 0.0
    for step in steps:
        value = latency(waves, found, numbers, step)
        progress(f"step to {step.mode} at {step.time / NS:.3f} ns: {value:.3f} periods")
        worst = max(worst, value)
    log_margin(waves, inside)
    progress(f"{mismatches} mismatches, {len(events)} overlaps")
    return {"mismatches": float(mismatches), "overlaps": float(len(events)), "latency_periods": worst}


# Startup bench

def startup_names(suffix: str) -> list[str]:
    instance = STARTUP_INSTANCE + suffix
    return [f"{port}{suffix}" for port in OUTPUTS] + [f"{instance}.{net}" for net in REGISTERS]


def register_value(waves: Waves, suffix: str, pair: tuple[str, str], when: float) -> int | None:
    instance = STARTUP_INSTANCE + suffix
    bits = [waves.level(f"{instance}.{net}", when) for net in pair]
    return None if None in bits else 2 * bits[0] + bits[1]


def check_power_up(waves: Waves, suffix: str, state: int | str, first_edge: float) -> None:
    """Refuse a run whose record does not begin in the state the bench set."""
    instance = STARTUP_INSTANCE + suffix
    if isinstance(state, int):
        for pair, register in ((("q1", "q0"), "counter"), (("m1", "m0"), "mode register")):
            for when in (waves.time[0], first_edge - 1 * NS):
                value = register_value(waves, suffix, pair, when)
                if value != state:
                    raise ControllerError(f"{waves.path}: the {register} of {instance} reads {value} at "
                                          f"{when / NS:.3f} ns, not its power-up state {state}")
        return
    level = 1 if state == "vdd" else 0
    names = startup_names(suffix)
    wrong = [name for name in names if waves.level(name, waves.time[0]) != level]
    if wrong:
        raise ControllerError(f"{waves.path}: {', '.join(wrong)} of {instance} do not start at "
                              f"{'vdd' if level else '0 V'}")


def startup_run(waves: Waves, found: list[Period], suffix: str, state: int | str,
                inside: Interval) -> tuple[int, int]:
    """Mismatches over the first full frame and overlaps inside the window of one run."""
    instance = STARTUP_INSTANCE + suffix
    check_power_up(waves, suffix, state, found[0].start)
    whole = [period for period in found if period.end is not None]
    reads = 4 * (len(PATHS) + 2)

    # Find the first n = 0 from the counter at mid phi1
    first = None
    for index, period in enumerate(whole[:4]):
        if period.sample is not None and register_value(waves, suffix, ("q1", "q0"), period.sample) == 0:
            first = index
            break
    events = len(overlaps(waves, inside, suffix))
    if first is None:
        progress(f"{instance}: no n = 0 in the first four periods, so all {reads} reads are mismatches")
        return reads, events
    frame = whole[first:first + 4]
    if len(frame) < 4 or frame[-1].read_q is None:
        raise ControllerError(f"{waves.path}: the record ends inside the first frame of {instance}")

    # Compare each sampling phase and FRAME's reads with the table
    mode = mode_at(waves, frame[0].start)
    count = 0
    for n, period in enumerate(frame):
        count += matches(waves, period, mode, n, suffix).count(False)
        for read in (period.read_i, period.read_q):
            level = waves.level("frame" + suffix, read) if read is not None else None
            count += level is None or level != int(n == 0)
    progress(f"{instance} from {state}: first n = 0 at {frame[0].start / NS:.1f} ns in {mode} mode, "
             f"{count} mismatches, {events} overlaps")
    return count, events


STARTUP_WAVES = "startup.txt"


@post_function(STARTUP_WAVES)
def startup_figures(run: Path) -> dict[str, float]:
    """Mismatches over the first frame and overlaps after the first period of every run, from
    startup.txt."""
    path = Path(run) / STARTUP_WAVES
    names = ["clk", "mode1", "mode0", "check"]
    for suffix in STARTUP_RUNS:
        names += startup_names(suffix)
    waves = read_waves(path, names)
    inside = window(waves)
    mismatches = events = 0
    for suffix, state in STARTUP_RUNS.items():
        found = periods(waves, suffix)
        count, overlapping = startup_run(waves, found, suffix, state, inside)
        mismatches += count
        events += overlapping
    return {"mismatches": float(mismatches), "overlaps": float(events)}
