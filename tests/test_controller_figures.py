"""Controller bench tests."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, corner_env, schematics
from withhold import adqs, bench
from withhold.controller_figures import (OUTPUTS, PATHS, PHASES, STARTUP_INSTANCE, STARTUP_RUNS,
                                        ControllerError, modechange_figures, nonoverlap,
                                        phases_figures, read_waves, sequence_figures,
                                        startup_figures)

CASES = ROOT / "tests" / "cases" / "controller"
CELLS = ("controller", "inv_1", "inv_4", "inv_delay", "nand2", "nor2", "tg_logic", "dff")
VDD = 3.3
NS = 1e-9
PERIOD = 100.0                            # ns
FIRST = 50.0                              # first rising CLK crossing, ns
RAMP = 0.3                                # 0-100 % time of the stand-in edges, ns
MODE_RAMP = 0.5
CURRENT = 0.1e-3                          # stand-in supply current, A

# Stand-in outputs: 50 % times after each CLK edge in ns, and the level each output takes there
AFTER_RISE = {"phi2e": (3.0, 0), "phi2eb": (3.2, 1), "phi2": (6.0, 0), "phi2b": (6.2, 1),
              "phi1e": (9.0, 1), "phi1eb": (9.2, 0), "phi1": (12.0, 1), "phi1b": (12.2, 0)}
AFTER_FALL = {"phi1e": (3.0, 0), "phi1eb": (3.2, 1), "phi1": (6.0, 0), "phi1b": (6.2, 1),
              "phi2e": (9.0, 1), "phi2eb": (9.2, 0), "phi2": (12.0, 1), "phi2b": (12.2, 0)}
ENABLE_ON = (12.3, 12.5)                  # enable and complement after the rise
ENABLE_OFF = (6.3, 6.5)                   # after the fall
FRAME_AFTER_FALL = 7.0
REGISTER_AFTER_RISE = 1.0

# Stand-in figures
NONOVERLAP = 9.0 - 6.2
LEAD = 3.0
EDGE = 0.8 * RAMP


# Stand-in waveforms

@dataclass
class Signal:
    level: int
    edges: list[list[float]] = field(default_factory=list)

    def at(self, when: float, level: int, ramp: float = RAMP) -> None:
        self.edges.append([when, level, ramp])

    def near(self, when: float) -> list[float]:
        """The edge whose 50 % time is nearest."""
        return min(self.edges, key=lambda edge: abs(edge[0] - when))

    def corners(self) -> list[tuple[float, float]]:
        points = [(0.0, VDD * self.level)]
        level = self.level
        for when, new, ramp in sorted(self.edges):
            points += [(when - ramp / 2, VDD * level), (when + ramp / 2, VDD * new)]
            level = new
        return points


def word_at(steps, when: float) -> str:
    return [name for time, name in steps if time <= when][-1]


def controller(periods: int, steps=((0.0, "forward"),), count: int = 2, register: str = "forward",
               suffix: str = "", late_load: int | None = None) -> dict[str, Signal]:
    """Stand-in outputs over periods CLK periods, from the counter at count and the mode register
    at register, the mode word stepping at steps (ns, mode). With late_load, the mode register
    misses the load at that period."""
    on = {"phi1": 0, "phi1b": 1, "phi1e": 0, "phi1eb": 1, "phi2": 1, "phi2b": 0, "phi2e": 1, "phi2eb": 0}
    signals = {f"{name}{suffix}": Signal(level) for name, level in on.items()}
    for path in OUTPUTS[len(PHASES):-1]:
        signals[f"{path}{suffix}"] = Signal(int(path.endswith("b")))
    signals["frame" + suffix] = Signal(0)
    instance = STARTUP_INSTANCE + suffix
    bits = {"q1": count // 2, "q0": count % 2, "m1": adqs.MODES[register][0], "m0": adqs.MODES[register][1]}
    for net, bit in bits.items():
        signals[f"{instance}.{net}"] = Signal(bit)

    n, mode, frame = count, register, 0
    for p in range(periods):
        rise = FIRST + p * PERIOD
        fall = rise + PERIOD / 2
        n = (n + 1) % 4
        if n == 0 and p != late_load:
            mode = word_at(steps, rise)
        for net, bit in zip(("q1", "q0", "m1", "m0"), (n // 2, n % 2, *adqs.MODES[mode])):
            signals[f"{instance}.{net}"].at(rise + REGISTER_AFTER_RISE, bit)

        # Phases and the selected path of each S/H
        for name, (delay, level) in AFTER_RISE.items():
            signals[name + suffix].at(rise + delay, level)
        for name, (delay, level) in AFTER_FALL.items():
            signals[name + suffix].at(fall + delay, level)
        for stage, coefficients in zip(PATHS, adqs.selector(mode, n)):
            enable = PATHS[stage][coefficients]
            signals[enable + suffix].at(rise + ENABLE_ON[0], 1)
            signals[enable + "b" + suffix].at(rise + ENABLE_ON[1], 0)
            signals[enable + suffix].at(fall + ENABLE_OFF[0], 0)
            signals[enable + "b" + suffix].at(fall + ENABLE_OFF[1], 1)

        # FRAME takes n = 0 at the end of phi1
        if int(n == 0) != frame:
            frame = int(n == 0)
            signals["frame" + suffix].at(fall + FRAME_AFTER_FALL, frame)
    return signals


def sources(periods: int, steps=((0.0, "forward"),), check: tuple[float, float | None] | None = None) -> dict[str, Signal]:
    """CLK over periods and one more rise, the mode word and the check marker."""
    clock = Signal(0)
    for p in range(periods + 1):
        clock.at(FIRST + p * PERIOD, 1, 0.5)
        clock.at(FIRST + p * PERIOD + PERIOD / 2, 0, 0.5)
    found = {"clk": clock}
    for bit, name in enumerate(("mode1", "mode0")):
        signal = Signal(adqs.MODES[steps[0][1]][bit])
        for (_, before), (when, after) in zip(steps, steps[1:]):
            if adqs.MODES[before][bit] != adqs.MODES[after][bit]:
                signal.at(when, adqs.MODES[after][bit], MODE_RAMP)
        found[name] = signal
    if check is not None:
        marker = Signal(0)
        marker.at(check[0], 1, 0.5)
        if check[1] is not None:
            marker.at(check[1], 0, 0.5)
        found["check"] = marker
    return found


def write(path: Path, signals: dict[str, Signal], end: float, begin: float = 0.0,
          current: float | None = None) -> Path:
    """A wrdata file of the signals from begin to end ns, on a grid that holds every corner."""
    corners = {name: signal.corners() for name, signal in signals.items()}
    grid = sorted({begin, end} | {round(t, 6) for points in corners.values() for t, _ in points
                                   if begin <= t <= end})
    grid = np.array(grid)
    columns = ["time", "v(vdd)"] + [f"v({name})" for name in signals] + (["i(vdd)"] if current is not None else [])
    table = [grid * NS, np.full(grid.size, VDD)]
    for points in corners.values():
        table.append(np.interp(grid, [t for t, _ in points], [v for _, v in points]))
    if current is not None:
        table.append(np.full(grid.size, -current))
    rows = np.column_stack(table)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def start(p: int) -> float:
    return FIRST + p * PERIOD


def on_path(signals: dict[str, Signal], p: int, stage: str, suffix: str = "") -> str:
    """The enable that the stand-in turns on in period p."""
    for enable in PATHS[stage].values():
        if any(abs(edge[0] - start(p) - ENABLE_ON[0]) < 1e-6 for edge in signals[enable + suffix].edges):
            return enable
    raise AssertionError(f"no {stage} path in period {p}")


def move_path(signals: dict[str, Signal], p: int, old: str, new: str) -> None:
    """Move the pulse of period p from one path to another."""
    rise, fall = start(p), start(p) + PERIOD / 2
    for name in (old, old + "b"):
        signals[name].edges = [edge for edge in signals[name].edges if not rise < edge[0] < fall + 10]
    signals[new].at(rise + ENABLE_ON[0], 1)
    signals[new + "b"].at(rise + ENABLE_ON[1], 0)
    signals[new].at(fall + ENABLE_OFF[0], 0)
    signals[new + "b"].at(fall + ENABLE_OFF[1], 1)


# Phases bench

def phases_signals() -> dict[str, Signal]:
    return {**sources(10), **controller(10)}


def write_phases(folder: Path, signals: dict[str, Signal] | None = None, current: float = CURRENT) -> Path:
    signals = phases_signals() if signals is None else signals
    signals = {name: signal for name, signal in signals.items() if "." not in name}
    return write(folder / "phases.txt", signals, start(9) + 1, start(5) - 5, current)


def test_phases_stand_in(tmp_path):
    write_phases(tmp_path)
    figures = phases_figures(tmp_path)
    print(figures)
    assert figures["nonoverlap_ns"] == pytest.approx(NONOVERLAP, abs=1e-6)
    assert figures["lead_ns"] == pytest.approx(LEAD, abs=1e-6)
    assert figures["edge_ns"] == pytest.approx(EDGE, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(CURRENT * 1e3, rel=1e-9)


# Non-overlap just under and at its 1 ns limit, both hand-overs
@pytest.mark.parametrize("gap", [0.99, 1.0])
@pytest.mark.parametrize("direction", ["phi1 to phi2", "phi2 to phi1"])
def test_nonoverlap_limit(tmp_path, gap, direction):
    signals = phases_signals()
    if direction == "phi1 to phi2":
        # Move phi2e's turn-on after the fall of period 6 to gap after phi1b's turn-off
        signals["phi2e"].near(start(6) + 59)[0] = start(6) + 50 + 6.2 + gap
    else:
        # Move phi1eb's turn-on, its fall, after the rise of period 7
        signals["phi1eb"].near(start(7) + 9.2)[0] = start(7) + 6.2 + gap
    write_phases(tmp_path, signals)
    figures = phases_figures(tmp_path)
    print(f"{direction}, gap {gap} ns: nonoverlap {figures['nonoverlap_ns']:.6f} ns")
    assert figures["nonoverlap_ns"] == pytest.approx(gap, abs=1e-6)


# The least hand-over wins whichever comes first
@pytest.mark.parametrize("gaps", [(1.2, 1.1), (1.1, 1.2)])
def test_nonoverlap_worst_in_both_orders(tmp_path, gaps):
    signals = phases_signals()
    signals["phi2e"].near(start(6) + 59)[0] = start(6) + 56.2 + gaps[0]
    signals["phi1e"].near(start(7) + 9)[0] = start(7) + 6.2 + gaps[1]
    write_phases(tmp_path, signals)
    figures = phases_figures(tmp_path)
    print(f"gaps {gaps}: nonoverlap {figures['nonoverlap_ns']:.6f} ns")
    assert figures["nonoverlap_ns"] == pytest.approx(1.1, abs=1e-6)


# A complement that turns off last sets the hand-over
def test_nonoverlap_takes_the_last_turn_off(tmp_path):
    signals = phases_signals()
    signals["phi1b"].near(start(6) + 56.2)[0] = start(6) + 57.5
    write_phases(tmp_path, signals)
    assert phases_figures(tmp_path)["nonoverlap_ns"] == pytest.approx(9.0 - 7.5, abs=1e-6)


@pytest.mark.parametrize("lead", [1.24, 1.25])
@pytest.mark.parametrize("pair", [("phi2e", "phi2"), ("phi1eb", "phi1b")])
def test_lead_limit(tmp_path, lead, pair):
    signals = phases_signals()
    early, late = pair
    if early == "phi2e":
        signals[late].near(start(7) + 6)[0] = start(7) + 3.0 + lead
    else:
        signals[late].near(start(7) + 56.2)[0] = start(7) + 50 + 3.2 + lead
    write_phases(tmp_path, signals)
    figures = phases_figures(tmp_path)
    print(f"{early} to {late} {lead} ns: lead {figures['lead_ns']:.6f} ns")
    assert figures["lead_ns"] == pytest.approx(lead, abs=1e-6)


@pytest.mark.parametrize("leads", [(1.4, 1.3), (1.3, 1.4)])
def test_lead_worst_in_both_orders(tmp_path, leads):
    signals = phases_signals()
    signals["phi2"].near(start(6) + 6)[0] = start(6) + 3.0 + leads[0]
    signals["phi1"].near(start(6) + 56)[0] = start(6) + 53.0 + leads[1]
    write_phases(tmp_path, signals)
    assert phases_figures(tmp_path)["lead_ns"] == pytest.approx(1.3, abs=1e-6)


def test_lead_late_phase_first_is_negative(tmp_path):
    signals = phases_signals()
    signals["phi1"].near(start(6) + 56)[0] = start(6) + 52.0
    write_phases(tmp_path, signals)
    assert phases_figures(tmp_path)["lead_ns"] == pytest.approx(-1.0, abs=1e-6)


# Edge just over 1 ns on an enable, and the slower of two edges in both orders
@pytest.mark.parametrize("edge", [1.0, 1.01])
def test_edge_limit(tmp_path, edge):
    signals = phases_signals()
    signals["i_xqc"].near(start(6) + 12.3)[2] = edge / 0.8
    write_phases(tmp_path, signals)
    figures = phases_figures(tmp_path)
    print(f"i_xqc rise of {edge} ns: edge {figures['edge_ns']:.6f} ns")
    assert figures["edge_ns"] == pytest.approx(edge, abs=1e-6)


@pytest.mark.parametrize("edges", [(0.9, 0.95), (0.95, 0.9)])
def test_edge_worst_in_both_orders(tmp_path, edges):
    signals = phases_signals()
    signals["frame"].near(start(5) + 57)[2] = edges[0] / 0.8
    signals["phi2b"].near(start(8) + 62.2)[2] = edges[1] / 0.8
    write_phases(tmp_path, signals)
    assert phases_figures(tmp_path)["edge_ns"] == pytest.approx(0.95, abs=1e-6)


# A broken record fails
def test_phases_missing_file(tmp_path):
    with pytest.raises(ControllerError, match="no file"):
        phases_figures(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "is empty"),
    ("garbled.txt", "not a row of numbers"),
    ("cut.txt", "ends inside a line"),
    ("no_phi2e.txt", r"no column v\(phi2e\)"),
])
def test_phases_bad_files(tmp_path, case, message):
    (tmp_path / "phases.txt").write_bytes((CASES / case).read_bytes())
    with pytest.raises(ControllerError, match=message):
        phases_figures(tmp_path)


def test_phases_refuses_a_stuck_output(tmp_path):
    signals = phases_signals()
    signals["q_xis"].edges.clear()
    write_phases(tmp_path, signals)
    with pytest.raises(ControllerError, match="q_xis makes no full"):
        phases_figures(tmp_path)


def test_phases_refuses_a_missing_phase(tmp_path):
    signals = phases_signals()
    for name in ("phi2", "phi2b", "phi2e", "phi2eb"):
        signals[name].edges = [edge for edge in signals[name].edges
                               if not start(6) + 50 < edge[0] < start(7) + 50]
    write_phases(tmp_path, signals)
    with pytest.raises(ControllerError, match="phi1 turns on twice"):
        phases_figures(tmp_path)


def test_phases_refuses_no_current(tmp_path):
    write_phases(tmp_path, current=-CURRENT)
    with pytest.raises(ControllerError, match="delivers no current"):
        phases_figures(tmp_path)


# Non-overlap against a hand reading of a saved tt run. phases_tt.txt holds 745 to 851 ns of the
# phases bench at tt from 'signoff sim signoff/controller.toml phases --schematic', one period
# with a hand-over each way.
def hand_crossing(t: np.ndarray, v: np.ndarray, rising: bool) -> list[float]:
    above = v > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        if bool(above[i + 1]) == rising:
            found.append(t[i] + (VDD / 2 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return found


def test_nonoverlap_against_hand_reading():
    path = CASES / "phases_tt.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    column = {name: table[:, names.index(f"v({name})")] for name in PHASES}
    t = table[:, 0]
    edge = {(name, rising): hand_crossing(t, column[name], rising) for name in PHASES for rising in (True, False)}
    for key, found in edge.items():
        assert len(found) == 1, key

    # The last turn-off of one group and the first turn-on of the other, read by hand
    off1 = edge[("phi1b", True)][0]
    assert off1 > max(edge[("phi1", False)][0], edge[("phi1e", False)][0], edge[("phi1eb", True)][0])
    on2 = edge[("phi2e", True)][0]
    assert on2 < min(edge[("phi2", True)][0], edge[("phi2b", False)][0], edge[("phi2eb", False)][0])
    off2 = edge[("phi2b", True)][0]
    assert off2 > max(edge[("phi2", False)][0], edge[("phi2e", False)][0], edge[("phi2eb", True)][0])
    on1 = edge[("phi1e", True)][0]
    assert on1 < min(edge[("phi1", True)][0], edge[("phi1b", False)][0], edge[("phi1eb", False)][0])
    by_hand = min(on2 - off1, on1 - off2)
    print(f"by hand: phi1 to phi2 {(on2 - off1) / NS:.4f} ns, phi2 to phi1 {(on1 - off2) / NS:.4f} ns")

    # A swapped edge would move the reading by far more than the tolerance
    swapped = on2 - edge[("phi1", False)][0]
    assert abs(swapped - (on2 - off1)) > 50e-12

    waves = read_waves(path, ["clk", *PHASES])
    figure = nonoverlap(waves)
    print(f"nonoverlap {figure / NS:.4f} ns")
    assert figure == pytest.approx(by_hand, abs=1e-12)
    assert figure / NS == pytest.approx(2.4549, abs=1e-4)


# Sequence bench

MODES = ("forward", "backward", "baseband", "reserved")
SEQUENCE_PERIODS = 50                     # the settle period, 48 checked and one for the last reads


def sequence_steps() -> list[tuple[float, str]]:
    return [(0.0, MODES[0])] + [(start(1 + 4 * (3 * k - 1) + 1) + 25, MODES[k]) for k in (1, 2, 3)]


def sequence_signals(**faults) -> dict[str, Signal]:
    steps = sequence_steps()
    return {**sources(SEQUENCE_PERIODS - 1, steps, (start(1), start(49))),
            **controller(SEQUENCE_PERIODS, steps, **faults)}


def write_sequence(folder: Path, signals: dict[str, Signal]) -> Path:
    return write(folder / "sequence.txt", signals, start(49) + 70)


def test_sequence_stand_in(tmp_path):
    write_sequence(tmp_path, sequence_signals())
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 0.0, "overlaps": 0.0, "frame_mismatches": 0.0}


def test_sequence_matches_the_deck(tmp_path):
    deck = render_deck(tmp_path, "sequence")
    assert deck_steps(deck) == pytest.approx([when for when, _ in sequence_steps()[1:]])
    assert deck_words(deck) == [name for _, name in sequence_steps()]


# One wrong path of the Q stage in a backward frame
def test_sequence_single_wrong_path(tmp_path):
    signals = sequence_signals()
    old = on_path(signals, 14, "Q")
    new = next(enable for enable in PATHS["Q"].values() if enable != old)
    move_path(signals, 14, old, new)
    print(f"period 14: {new} in place of {old}")
    write_sequence(tmp_path, signals)
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 1.0, "overlaps": 0.0, "frame_mismatches": 0.0}


# A complement that turns off after phi2e turns on, once
def test_sequence_single_overlap(tmp_path):
    signals = sequence_signals()
    enable = on_path(signals, 16, "I")
    signals[enable + "b"].near(start(16) + 56.5)[0] = start(16) + 59.5
    write_sequence(tmp_path, signals)
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 0.0, "overlaps": 1.0, "frame_mismatches": 0.0}


# Two paths of the I stage on at once for one phase
def test_sequence_two_paths_on(tmp_path):
    signals = sequence_signals()
    assert on_path(signals, 30, "I") == "i_xis"
    signals["i_xic"].at(start(30) + 12.3, 1)
    signals["i_xic"].at(start(30) + 56.3, 0)
    write_sequence(tmp_path, signals)
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 1.0, "overlaps": 1.0, "frame_mismatches": 0.0}


# FRAME one period late: four wrong reads in each of the six forward and backward frames
def test_sequence_frame_one_period_late(tmp_path):
    signals = sequence_signals()
    for edge in signals["frame"].edges:
        edge[0] += PERIOD
    write_sequence(tmp_path, signals)
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures["frame_mismatches"] == 24
    assert figures["mismatches"] > 0


# FRAME halfway at one read is a mismatch
def test_sequence_frame_undecided(tmp_path):
    signals = sequence_signals()
    edge = signals["frame"].near(start(6) + 57)
    edge[0], edge[2] = start(6) + 53.0, 2.0
    write_sequence(tmp_path, signals)
    figures = sequence_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 0.0, "overlaps": 0.0, "frame_mismatches": 1.0}


def test_sequence_refuses_a_cut_record(tmp_path):
    write(tmp_path / "sequence.txt", sequence_signals(), start(40))
    with pytest.raises(ControllerError, match="inside the checked periods"):
        sequence_figures(tmp_path)


def test_sequence_refuses_no_marker(tmp_path):
    signals = sequence_signals()
    signals["check"].edges.clear()
    write_sequence(tmp_path, signals)
    with pytest.raises(ControllerError, match=r"v\(check\) must be high once"):
        sequence_figures(tmp_path)


# Mode change bench

MODECHANGE_PERIODS = 26


def modechange_steps(tmp_path: Path) -> list[tuple[float, str]]:
    deck = render_deck(tmp_path, "modechange")
    words = deck_words(deck)
    return [(0.0, words[0])] + list(zip(deck_steps(deck), words[1:]))


def modechange_signals(steps, **faults) -> dict[str, Signal]:
    return {**sources(MODECHANGE_PERIODS - 1, steps, (start(1), start(25))),
            **controller(MODECHANGE_PERIODS, steps, **faults)}


def test_modechange_stand_in(tmp_path):
    steps = modechange_steps(tmp_path)
    print(steps)
    write(tmp_path / "modechange.txt", modechange_signals(steps), start(25) + 70)
    figures = modechange_figures(tmp_path)
    print(figures)
    assert figures["mismatches"] == 0 and figures["overlaps"] == 0
    # The step 3 ns after the n = 0 edge of period 9 waits for period 13
    assert figures["latency_periods"] == pytest.approx((start(13) - start(9) - 3) / PERIOD, abs=1e-6)


# A load missed at period 17 leaves the mode one frame late
def test_modechange_late_load(tmp_path):
    steps = modechange_steps(tmp_path)
    write(tmp_path / "modechange.txt", modechange_signals(steps, late_load=17), start(25) + 70)
    figures = modechange_figures(tmp_path)
    print(figures)
    assert figures["latency_periods"] > 4
    assert figures["mismatches"] > 0


# Steps of 2.75 and 3.5 periods, in either order
@pytest.mark.parametrize("times", [(start(2) + 25, start(5) + 50), (start(1) + 50, start(6) + 25)])
def test_modechange_worst_in_both_orders(tmp_path, times):
    steps = [(0.0, "baseband"), (times[0], "forward"), (times[1], "backward")]
    write(tmp_path / "modechange.txt", modechange_signals(steps), start(25) + 70)
    figures = modechange_figures(tmp_path)
    print(figures)
    assert figures["latency_periods"] == pytest.approx(3.5, abs=1e-6)
    assert figures["mismatches"] == 0


def test_modechange_refuses_a_short_tail(tmp_path):
    steps = [(0.0, "forward"), (start(22) + 25, "backward")]
    write(tmp_path / "modechange.txt", modechange_signals(steps), start(25) + 70)
    with pytest.raises(ControllerError, match="periods after the step"):
        modechange_figures(tmp_path)


# Startup bench

STARTUP_PERIODS = 8


def startup_signals(runs=None) -> dict[str, Signal]:
    """Each run from its state; the flood runs start with all outputs at one level and come up
    with the counter at 1."""
    signals = sources(STARTUP_PERIODS - 1, ((0.0, "forward"),), (PERIOD, None))
    for suffix, state in STARTUP_RUNS.items():
        if isinstance(state, int):
            found = controller(STARTUP_PERIODS, count=state, register=list(adqs.MODES)[state], suffix=suffix)
        else:
            level = int(state == "vdd")
            found = controller(STARTUP_PERIODS, count=1, suffix=suffix)
            for signal in found.values():
                # Start at the flood level and settle to the model's level within 2 ns
                if signal.level != level:
                    signal.edges.append([2.0, signal.level, RAMP])
                    signal.level = level
        signals.update(found)
    return signals


def write_startup(folder: Path, signals: dict[str, Signal]) -> Path:
    return write(folder / "startup.txt", signals, start(7) + 70)


def test_startup_stand_in(tmp_path):
    write_startup(tmp_path, startup_signals())
    figures = startup_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 0.0, "overlaps": 0.0}


def test_startup_runs_match_the_deck(tmp_path):
    deck = render_deck(tmp_path, "startup")
    instances = re.findall(r"^(XRUN\w+) clk", deck, re.MULTILINE)
    assert [name.lower() for name in instances] == [STARTUP_INSTANCE + suffix for suffix in STARTUP_RUNS]


# FRAME a period late in one run: four reads of the first frame are wrong
def test_startup_frame_one_period_late(tmp_path):
    signals = startup_signals()
    for edge in signals["frame_2"].edges:
        edge[0] += PERIOD
    write_startup(tmp_path, signals)
    figures = startup_figures(tmp_path)
    print(figures)
    assert figures == {"mismatches": 4.0, "overlaps": 0.0}


# A glitch of a path over phi2 inside the first period is let pass, after it it counts
@pytest.mark.parametrize("glitch, counted", [((5.0, 20.0), 0), ((120.0, 130.0), 1)])
def test_startup_overlap_after_first_period(tmp_path, glitch, counted):
    signals = startup_signals()
    signals["i_xqc_vdd"].at(glitch[0], 1)
    signals["i_xqc_vdd"].at(glitch[1], 0)
    write_startup(tmp_path, signals)
    figures = startup_figures(tmp_path)
    print(figures)
    assert figures["overlaps"] == counted


# A counter that never reaches n = 0 leaves the whole first frame wrong
def test_startup_no_first_frame(tmp_path):
    signals = startup_signals()
    for net in ("q1", "q0"):
        signal = signals[f"{STARTUP_INSTANCE}_zero.{net}"]
        signal.edges = [[2.0, 1, RAMP]]
    write_startup(tmp_path, signals)
    figures = startup_figures(tmp_path)
    print(figures)
    assert figures["mismatches"] == 16


def test_startup_refuses_a_state_not_taken(tmp_path):
    signals = startup_signals()
    signals[f"{STARTUP_INSTANCE}_1.m0"].level = 0
    write_startup(tmp_path, signals)
    with pytest.raises(ControllerError, match="mode register of xrun_1 reads 0"):
        startup_figures(tmp_path)


# Decks

def render_deck(tmp_path: Path, name: str, netlist: str | None = None) -> str:
    env = corner_env(tmp_path, netlist=schematics(*CELLS) if netlist is None else netlist)
    return bench.render(name, bench.Corner.from_env(env))


def pwl_points(deck: str, source: str) -> list[tuple[float, float]]:
    text = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", deck, re.MULTILINE | re.DOTALL)[1]
    words = text.replace("+", " ").split()
    return [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]


def deck_steps(deck: str) -> list[float]:
    """Times in ns where either mode bit starts to move, taken as the stand-in's 50 % times."""
    times = set()
    for source in ("VMODE1", "VMODE0"):
        points = pwl_points(deck, source)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                times.add(round(t0 / NS, 6))
    return sorted(times)


def deck_words(deck: str) -> list[str]:
    """The mode word at the start and after each step point of the PWL."""
    bits = [pwl_points(deck, source) for source in ("VMODE1", "VMODE0")]
    names = {bits: name for name, bits in adqs.MODES.items()}
    return [names[(int(high[1] > 1), int(low[1] > 1))] for high, low in zip(bits[0][::2], bits[1][::2])]


def config_figures() -> dict[str, set[str]]:
    with open(ROOT / "signoff" / "controller.toml", "rb") as f:
        config = tomllib.load(f)
    found: dict[str, set[str]] = {}
    for row in config["spec"]:
        name, figure = row["figure"].split(".")
        found.setdefault(name, set()).add(figure)
    return found


@pytest.mark.parametrize("name", ["phases", "sequence", "modechange", "startup"])
def test_deck_declares_the_rows_figures(tmp_path, name):
    deck = render_deck(tmp_path, name)
    declared = set(bench.declared_figures(deck))
    print(f"{name}: {sorted(declared)}")
    assert config_figures()[name] <= declared
    post = bench.load_post(bench.declared_post(deck))
    assert f"wrdata {post.reads[0]}" in deck
    assert "set num_threads=1" in deck
    assert ".option method=gear klu" in deck


@pytest.mark.parametrize("name", ["phases", "sequence", "modechange"])
def test_deck_writes_what_the_post_reads(tmp_path, name):
    deck = render_deck(tmp_path, name)
    written = set(re.search(r"^wrdata \S+ (.*)$", deck, re.MULTILINE)[1].split())
    assert {f"v({port})" for port in OUTPUTS} <= written
    assert {"v(vdd)", "v(clk)", "v(mode1)", "v(mode0)"} <= written
    assert ("v(check)" in written) == (name != "phases")


def test_deck_loads(tmp_path):
    deck = render_deck(tmp_path, "phases")
    loads = dict(re.findall(r"^C\w+ (\w+) 0 (\w+)$", deck, re.MULTILINE))
    assert loads == {port: "100f" if port in PHASES or port == "frame" else "40f" for port in OUTPUTS}


def test_mode_words_match_adqs():
    import jinja2
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "benches")))
    words = environment.get_template("controller.j2").module.words
    assert {name: tuple(bits) for name, bits in words.items()} == adqs.MODES


# Power-up states in the decks

def test_startup_floods_every_net(tmp_path):
    deck = render_deck(tmp_path, "startup")
    netlist = tmp_path / "run" / "cells.spice"
    inner = bench.nets(netlist, "controller")
    for suffix, level in (("zero", "0"), ("vdd", "3.3")):
        held = dict(re.findall(rf"^\.ic v\((\S+)\)=(\S+)$", deck, re.MULTILINE))
        for path in inner:
            assert held[f"xrun_{suffix}." + ".".join(path)] == level
        for port in OUTPUTS:
            assert held[f"{port}_{suffix}"] == level
    print(f"{len(inner)} inner nets and {len(OUTPUTS)} outputs held in each flood run")


def ic_values(deck: str) -> dict[str, float]:
    joined = re.sub(r"\n\+", " ", deck)
    found = {}
    for line in joined.splitlines():
        if line.startswith(".ic"):
            found.update({node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line)})
    return found


@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_startup_states_are_consistent(tmp_path, state):
    held = ic_values(render_deck(tmp_path, "startup"))
    instance = f"xrun_{state}"
    for dff, q, bit in (("xc1", "q1", state // 2), ("xc0", "q0", state % 2),
                        ("xm1", "m1", state // 2), ("xm0", "m0", state % 2)):
        level = {name: held[f"{instance}.{dff}.{name}"] / VDD for name in ("m1", "m2", "m3", "s1", "s2", "s3")}
        # Master and slave hold the same bit, each latch with its loop closed, and Q is that bit
        assert level == {"m1": bit, "m2": 1 - bit, "m3": bit, "s1": 1 - bit, "s2": bit, "s3": 1 - bit}
        assert held[f"{instance}.{q}"] / VDD == bit
        assert held[f"{instance}.{q}b"] / VDD == 1 - bit


def test_flat_netlist_names(tmp_path):
    flat = (".subckt controller CLK MODE1 MODE0 " + " ".join(port.upper() for port in OUTPUTS)
            + " VDD VSS\nX0 xc0_s1 CLK VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
            + "X1 xc0_s1 xc0_s2 VDD VDD sg13_hv_pmos w=1u l=0.4u\nC0 xc0_s2 VSS 1f\n.ends controller\n")
    deck = render_deck(tmp_path, "sequence", netlist=flat)
    assert "v(xdut.xc0_s1)=" in deck and "v(xdut.xc0.s1)" not in deck
    assert bench.nets(tmp_path / "run" / "cells.spice", "controller") == [("xc0_s1",), ("xc0_s2",)]


# Netlist walk

def test_nets_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematics(*CELLS))
    found = bench.nets(netlist, "controller")
    print(f"{len(found)} inner nets of controller")
    assert ("xc0", "s1") in found and ("xn1", "x") in found and ("ckn",) in found
    assert not any(path[-1] in {"vdd", "vss", "clk", *OUTPUTS} for path in found if len(path) == 1)
    assert len(found) == len(set(found))


def test_nets_refuses_an_unknown_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematics("inv_1"))
    with pytest.raises(bench.BenchError, match="no subcircuit controller"):
        bench.nets(netlist, "controller")


# Every post function fails on a missing or garbled record
@pytest.mark.parametrize("post, file", [(sequence_figures, "sequence.txt"),
                                        (modechange_figures, "modechange.txt"),
                                        (startup_figures, "startup.txt")])
@pytest.mark.parametrize("case, message", [(None, "no file"), ("garbled.txt", "not a row of numbers|no column")])
def test_posts_refuse_bad_records(tmp_path, post, file, case, message):
    if case is not None:
        (tmp_path / file).write_bytes((CASES / case).read_bytes())
    with pytest.raises(ControllerError, match=message):
        post(tmp_path)
