"""Edge helper tests."""

from __future__ import annotations

import numpy as np
import pytest

from withhold.edges import (EdgeError, Transition, check_waveform, crossings, delay, level_at,
                            slowest, transitions)

VDD = 3.3
NS = 1e-9


def ramp(points: list[tuple[float, float]]) -> tuple[np.ndarray, np.ndarray]:
    """A piecewise-linear waveform from (ns, V) corners, sampled every 10 ps."""
    corners_t = np.array([p[0] for p in points]) * NS
    corners_v = np.array([p[1] for p in points])
    t = np.round(np.arange(corners_t[0], corners_t[-1] + 5e-12, 10e-12), 15)
    return t, np.interp(t, corners_t, corners_v)


# A 1 ns rise at 1 ns and a 2 ns fall at 3 ns
def test_ramp_crossings_by_hand():
    t, v = ramp([(0, 0), (1, 0), (2, VDD), (3, VDD), (5, 0), (6, 0)])
    print("rise 1 to 2 ns, fall 3 to 5 ns")
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([1.5 * NS])
    assert crossings(t, v, VDD / 2, "fall") == pytest.approx([4.0 * NS])
    assert crossings(t, v, VDD / 2, "both") == pytest.approx([1.5 * NS, 4.0 * NS])
    assert crossings(t, v, 0.25 * VDD, "fall") == pytest.approx([4.5 * NS])

    rise, fall = transitions(t, v, VDD)
    print(f"rise {rise}\nfall {fall}")
    assert rise.direction == "rise" and fall.direction == "fall"
    assert (rise.t10, rise.t50, rise.t90) == pytest.approx((1.1 * NS, 1.5 * NS, 1.9 * NS))
    assert (fall.t90, fall.t50, fall.t10) == pytest.approx((3.2 * NS, 4.0 * NS, 4.8 * NS))
    assert rise.duration == pytest.approx(0.8 * NS)
    assert fall.duration == pytest.approx(1.6 * NS)


def test_levels_by_hand():
    t, v = ramp([(0, 0), (1, 0), (2, VDD), (3, VDD)])
    assert level_at(t, v, 0.5 * NS, VDD) == 0
    assert level_at(t, v, 1.5 * NS, VDD) is None
    assert level_at(t, v, 2.5 * NS, VDD) == 1


def test_delay_by_hand():
    t, v_in = ramp([(0, 0), (1, 0), (1.2, VDD), (6, VDD)])
    _, v_out = ramp([(0, VDD), (1.6, VDD), (2.6, 0), (6, 0)])
    print(f"delay {delay(t, v_in, v_out, VDD) / NS:.4f} ns, 2.1 - 1.1 by hand")
    assert delay(t, v_in, v_out, VDD) == pytest.approx(1.0 * NS)


# A pulse whose top stops just short of or just past 90 %, and a dip just short of or past 10 %
@pytest.mark.parametrize("peak, count", [(0.899, 0), (0.901, 2)])
def test_pulse_just_past_the_high_threshold(peak, count):
    t, v = ramp([(0, 0), (1, 0), (2, peak * VDD), (3, peak * VDD), (4, 0), (5, 0)])
    found = transitions(t, v, VDD)
    print(f"peak {peak} of vdd: {len(found)} transitions")
    assert len(found) == count
    assert level_at(t, v, 2.5 * NS, VDD) == (1 if count else None)


@pytest.mark.parametrize("dip, count", [(0.101, 0), (0.099, 2)])
def test_dip_just_past_the_low_threshold(dip, count):
    t, v = ramp([(0, VDD), (1, VDD), (2, dip * VDD), (3, dip * VDD), (4, VDD), (5, VDD)])
    found = transitions(t, v, VDD)
    print(f"dip {dip} of vdd: {len(found)} transitions")
    assert len(found) == count
    assert level_at(t, v, 2.5 * NS, VDD) == (0 if count else None)


def test_swing_cut_by_the_record_is_dropped():
    # Starts at half supply and rises, then falls and ends at half supply
    t, v = ramp([(0, 0.5 * VDD), (1, VDD), (2, VDD), (3, 0.5 * VDD)])
    assert transitions(t, v, VDD) == []

    # Starts inside a rise that still passes 10 % within the record
    t, v = ramp([(0, 0.05 * VDD), (1, VDD), (2, VDD)])
    assert [edge.direction for edge in transitions(t, v, VDD)] == ["rise"]


def test_glitch_inside_a_rise_takes_the_last_middle_crossing():
    t, v = ramp([(0, 0), (1, 0), (2, 0.6 * VDD), (3, 0.4 * VDD), (4, VDD), (5, VDD)])
    (rise,) = transitions(t, v, VDD)
    assert rise.t50 == pytest.approx(3 * NS + 0.1 / 0.6 * NS)


# Unequal edges in both orders: the slower one is picked
@pytest.mark.parametrize("rise_ns, fall_ns", [(0.5, 2.0), (2.0, 0.5)])
def test_slowest_edge_in_either_order(rise_ns, fall_ns):
    t, v = ramp([(0, 0), (1, 0), (1 + rise_ns, VDD), (4, VDD), (4 + fall_ns, 0), (8, 0)])
    edges = transitions(t, v, VDD)
    worst = slowest(edges)
    print(f"rise {rise_ns} ns, fall {fall_ns} ns: slowest {worst.direction} {worst.duration / NS:.3f} ns")
    assert worst.direction == ("rise" if rise_ns > fall_ns else "fall")
    assert worst.duration == pytest.approx(0.8 * max(rise_ns, fall_ns) * NS)


@pytest.mark.parametrize("rise_ns, fall_ns", [(0.3, 1.1), (1.1, 0.3)])
def test_worst_delay_in_either_order(rise_ns, fall_ns):
    t, v_in = ramp([(0, 0), (1, 0), (1.01, VDD), (5, VDD), (5.01, 0), (9, 0)])
    _, v_out = ramp([(0, VDD), (1, VDD), (1 + 2 * fall_ns, 0), (5, 0), (5 + 2 * rise_ns, VDD), (9, VDD)])
    fall = delay(t, v_in, v_out, VDD, after=0)
    rise = delay(t, v_in, v_out, VDD, after=4 * NS)
    print(f"output fall {fall / NS:.3f} ns, rise {rise / NS:.3f} ns")
    assert fall == pytest.approx((fall_ns - 0.005) * NS, abs=1e-13)
    assert rise == pytest.approx((rise_ns - 0.005) * NS, abs=1e-13)
    assert max(fall, rise) == pytest.approx((max(rise_ns, fall_ns) - 0.005) * NS, abs=1e-13)


# Bad input
@pytest.mark.parametrize("t, v, message", [
    (None, [0, 1], "no waveform"),
    ([], [], "0 points"),
    ([0.0], [1.0], "1 points"),
    ([0, 1, 2], [0, 1], "3 times for 2 values"),
    (["0", "x"], [0, 1], "not an array of numbers"),
    ([0, 1, 2], [0, float("nan"), 1], "not finite"),
    ([0, 1, float("inf")], [0, 1, 1], "not finite"),
    ([0, 1, 1], [0, 1, 2], "does not rise"),
    ([0, 2, 1], [0, 1, 2], "does not rise"),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]], "one-dimensional"),
])
def test_bad_waveform_fails(t, v, message):
    with pytest.raises(EdgeError, match=f"out: .*{message}"):
        check_waveform(t, v, "out")
    with pytest.raises(EdgeError):
        transitions(t, v, VDD, name="out")
    with pytest.raises(EdgeError):
        crossings(t, v, 1.0, "rise", name="out")


def test_bad_arguments_fail():
    t, v = ramp([(0, 0), (1, VDD)])
    with pytest.raises(EdgeError, match="direction"):
        crossings(t, v, 1.0, "up")
    with pytest.raises(EdgeError, match="vdd"):
        transitions(t, v, 0.0)
    with pytest.raises(EdgeError, match="outside the record"):
        level_at(t, v, 2 * NS, VDD)
    with pytest.raises(EdgeError, match="no transition"):
        slowest([])


def test_missing_edge_fails():
    t, flat = ramp([(0, 0), (5, 0)])
    _, step = ramp([(0, 0), (1, 0), (1.2, VDD), (5, VDD)])
    with pytest.raises(EdgeError, match="input: no 50 % crossing"):
        delay(t, flat, step, VDD)
    with pytest.raises(EdgeError, match="output: no 50 % crossing"):
        delay(t, step, flat, VDD)
    with pytest.raises(EdgeError, match="input: no 50 % crossing"):
        delay(t, step, step, VDD, after=2 * NS)
    with pytest.raises(EdgeError, match="output"):
        delay(t, step, [0.0, 1.0], VDD)


def test_transition_duration_is_positive_for_a_fall():
    assert Transition("fall", 2.0, 1.5, 1.0).duration == 1.0


def test_delay_to_an_output_edge_of_one_direction():
    # The output glitches up before it falls
    t, v_in = ramp([(0, 0), (1, 0), (1.01, VDD), (6, VDD)])
    _, v_out = ramp([(0, 0), (1.2, 0), (1.3, VDD), (2.0, VDD), (2.5, 0), (6, 0)])
    print(f"any edge {delay(t, v_in, v_out, VDD) / NS:.3f} ns, "
          f"falling edge {delay(t, v_in, v_out, VDD, direction='fall') / NS:.3f} ns")
    assert delay(t, v_in, v_out, VDD) == pytest.approx(0.245 * NS, abs=1e-13)
    assert delay(t, v_in, v_out, VDD, direction="fall") == pytest.approx(1.245 * NS, abs=1e-13)
    _, falls_only = ramp([(0, VDD), (2.0, VDD), (2.5, 0), (6, 0)])
    with pytest.raises(EdgeError, match="output: no rise 50 % crossing"):
        delay(t, v_in, falls_only, VDD, direction="rise")


def test_transition_unpacks_as_a_tuple():
    t, v = ramp([(0, 0), (1, 0), (2, VDD), (3, VDD)])
    direction, t10, t50, t90 = transitions(t, v, VDD)[0]
    assert direction == "rise" and t10 < t50 < t90
