"""OTA bench figures."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from withhold import wrdata
from withhold.post import PostError, post_function

GAIN_HZ = 10.0                            # dc_gain is read here
DC_PHASE_DEG = 0.1                        # the first ac point against the phase at DC
DC_GAIN_DB = 1.0                          # the first ac point against the DC sweep's gain
MAX_PHASE_STEP_DEG = 90.0                 # between neighbouring ac points
STATES = ("phi1", "phi2")                 # the CMFB switches' states in the ac bench
SWING_GAIN = 10 ** (70 / 20)              # 70 dB, 3162 V/V
SWING_MIN_SEGMENTS = 10                   # sweep steps inside the swing range
SWING_SPAN = 5                            # sweep steps in one gain difference
STEP_SETTLED = 0.01                       # of the step, over the record's last fifth
STEP_SIZE_ERROR = 0.10                    # a buffer's output step against its input step
EDGES = {"rise": +1, "fall": -1}
LOOP_PEAK_PHASE_DEG = 90.0                # the loop's phase where its gain is largest
LOOP_OP_CURRENT = 1e-9                    # a driven port's DC current in the cmloop bench, A

STEP_KEYS = ("small_time_s", "small_size_v", "small_edge",
             "large_time_s", "large_size_v", "large_edge")
KEY_LINE = re.compile(r"^\s*(?P<key>\w+)\s*=\s*(?P<value>\S+)\s*$")


class FigureError(PostError):
    """An OTA bench output that gives no valid figure."""


# Reading ngspice output

def read_wrdata(path: Path, columns: tuple[str, ...], scale: str | None = None,
                least_rows: int = 3) -> dict[str, np.ndarray]:
    """Columns of a wrdata file (withhold.wrdata)."""
    try:
        return wrdata.read(path, columns, scale, least_rows=least_rows)
    except wrdata.WrdataError as exc:
        raise FigureError(str(exc)) from None


def read_keys(path: Path, keys: tuple[str, ...]) -> dict[str, str]:
    """'KEY = VALUE' lines that a bench's control section echoes, exactly one for each key."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no file {path}")
    found: dict[str, str] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = KEY_LINE.match(line)
        if not match or match["key"] not in keys:
            raise FigureError(f"{path}:{number}: {line.strip()!r} is not one of "
                              f"'KEY = VALUE' with KEY in {', '.join(keys)}")
        if match["key"] in found:
            raise FigureError(f"{path}:{number}: {match['key']} given twice")
        found[match["key"]] = match["value"]
    missing = [k for k in keys if k not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return found


def read_step_params(path: Path) -> dict[str, float | int]:
    """The step bench's constants, the six keys of STEP_KEYS."""
    path = Path(path)
    found = read_keys(path, STEP_KEYS)

    # Convert and check the values
    params: dict[str, float | int] = {}
    for key, value in found.items():
        if key.endswith("_edge"):
            if value.lower() not in EDGES:
                raise FigureError(f"{path}: {key} = {value!r} is neither rise nor fall")
            params[key] = EDGES[value.lower()]
            continue
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{path}: {key} = {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise FigureError(f"{path}: {key} = {value!r} must be above zero")
        params[key] = number
    return params


# Open-loop gain

def dc_gain(sweep: np.ndarray, vdiff: np.ndarray) -> float:
    """Differential gain at DC, the slope from the first to the last point of a short DC sweep."""
    sweep = np.asarray(sweep, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if sweep.shape != vdiff.shape or sweep.ndim != 1 or len(sweep) < 2:
        raise FigureError(f"ac: {len(sweep)} DC inputs and {len(vdiff)} outputs, need at least 2 of each")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(vdiff))):
        raise FigureError("ac: a DC value is not finite")
    if sweep[-1] <= sweep[0]:
        raise FigureError("ac: the DC sweep does not rise")
    gain = float((vdiff[-1] - vdiff[0]) / (sweep[-1] - sweep[0]))
    if gain == 0:
        raise FigureError("ac: the output does not move in the DC sweep")
    return gain


def common_mode_error(sweep: np.ndarray, vcm: np.ndarray) -> float:
    """Output common mode against VOCM where the DC sweep's input is zero, in V."""
    sweep = np.asarray(sweep, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    if sweep.shape != vcm.shape or sweep.ndim != 1 or len(sweep) < 1:
        raise FigureError(f"ac: {len(sweep)} DC inputs and {len(vcm)} common modes")
    zero = int(np.argmin(np.abs(sweep)))
    if abs(sweep[zero]) > 1e-6 * np.ptp(sweep):
        raise FigureError(f"ac: the DC sweep has no point at zero input (nearest {sweep[zero]:.3g} V)")
    if not math.isfinite(vcm[zero]):
        raise FigureError("ac: the common mode at zero input is not finite")
    return float(vcm[zero])


def crossover(frequency: np.ndarray, h: np.ndarray, start: int, start_phase: float,
              what: str) -> tuple[float, float]:
    """The one frequency where |H| falls through 0 dB, and 180 deg plus the phase of H there.

    The phase is unwrapped point to point from point start, where it is start_phase (radians),
    so a phase of -190 deg reads -190, not +170. Frequency and phase are interpolated linearly
    against log f. No crossing, a second crossing anywhere in the sweep, a crossing below point
    start, or a step of more than 90 deg between neighbouring points up to the crossing fails
    (a pole moves the phase about 3.3 deg at 20 points a decade)."""
    db = 20 * np.log10(np.abs(h))
    log_f = np.log10(frequency)

    # Find the crossing
    above = db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise FigureError(f"{what}: the gain never crosses 0 dB up to {frequency[-1]:.6g} Hz")
    if len(crossings) > 1:
        where = ", ".join(f"{frequency[i]:.4g}-{frequency[i + 1]:.4g} Hz" for i in crossings)
        raise FigureError(f"{what}: the gain crosses 0 dB {len(crossings)} times ({where})")
    low = int(crossings[0])
    high = low + 1
    if low < start or not above[low]:
        raise FigureError(f"{what}: the gain rises through 0 dB near {frequency[low]:.6g} Hz, "
                          f"under the point at {frequency[start]:.6g} Hz where its phase is taken")

    # Unwrap the phase up to the crossing
    phase = np.unwrap(np.angle(h[start:high + 1]))
    steps = np.degrees(np.abs(np.diff(phase)))
    if np.any(steps > MAX_PHASE_STEP_DEG):
        at = start + int(np.argmax(steps > MAX_PHASE_STEP_DEG))
        raise FigureError(f"{what}: the phase moves {steps[at - start]:.1f} deg between "
                          f"{frequency[at]:.6g} and {frequency[at + 1]:.6g} Hz, too far to "
                          "unwrap; sweep more points a decade")
    phase = phase - phase[0] + start_phase

    # Interpolate at 0 dB
    fraction = db[low] / (db[low] - db[high])
    ugf = 10 ** (log_f[low] + fraction * (log_f[high] - log_f[low]))
    phase_ugf = phase[low - start] + fraction * (phase[high - start] - phase[low - start])
    return float(ugf), float(180.0 + math.degrees(phase_ugf))


def ac_response(frequency: np.ndarray, h: np.ndarray, gain_dc: float) -> dict[str, float]:
    """gain_db, ugf_mhz and pm_deg of a differential open-loop gain H, with its gain at DC.

    gain_db is |H| at 10 Hz, interpolated in dB against log f. ugf_mhz is the one frequency where
    |H| falls through 0 dB, interpolated the same way. Never crossing, a gain under 0 dB at the
    first point, or a second crossing fails.

    pm_deg = 180 + the phase at the UGF, taken against the phase at DC (0 deg, or 180 deg for an
    inverted output, by the sign of gain_dc). The first point must lie within 0.1 deg of the DC
    phase and 1 dB of the DC gain, or the sweep starts too close to the dominant pole. The phase
    is unwrapped from there as crossover() describes."""
    frequency = np.asarray(frequency, dtype=float)
    h = np.asarray(h, dtype=complex)
    if frequency.shape != h.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise FigureError(f"ac: {len(frequency)} frequencies and {len(h)} gains, "
                          "need at least 3 of each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(h))) or not math.isfinite(gain_dc):
        raise FigureError("ac: a value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError("ac: frequencies must be positive and rise from point to point")
    if not frequency[0] <= GAIN_HZ <= frequency[-1]:
        raise FigureError(f"ac: the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz) "
                          f"does not hold {GAIN_HZ:g} Hz")
    magnitude = np.abs(h)
    if np.any(magnitude == 0) or gain_dc == 0:
        raise FigureError("ac: a gain is zero")
    db = 20 * np.log10(magnitude)
    log_f = np.log10(frequency)

    # Hold the first point to DC
    dc_phase = 0.0 if gain_dc > 0 else math.pi
    first = math.remainder(float(np.angle(h[0])) - dc_phase, 2 * math.pi)
    if abs(math.degrees(first)) > DC_PHASE_DEG:
        raise FigureError(f"ac: the phase at {frequency[0]:.6g} Hz is {math.degrees(first):+.3f} deg "
                          f"from its DC value {math.degrees(dc_phase):.0f} deg (limit "
                          f"{DC_PHASE_DEG:g} deg); start the sweep lower")
    dc_db = 20 * math.log10(abs(gain_dc))
    if abs(db[0] - dc_db) > DC_GAIN_DB:
        raise FigureError(f"ac: the gain at {frequency[0]:.6g} Hz is {db[0]:.2f} dB against "
                          f"{dc_db:.2f} dB at DC")

    # Find the one 0 dB crossing and the margin there
    if db[0] < 0:
        raise FigureError(f"ac: the gain at {frequency[0]:.6g} Hz is {db[0]:.2f} dB, under 0 dB")
    ugf, pm = crossover(frequency, h, 0, first, "ac")

    # Interpolate the gain at 10 Hz
    gain = float(np.interp(math.log10(GAIN_HZ), log_f, db))
    return {"gain_db": gain, "ugf_mhz": ugf / 1e6, "pm_deg": pm}


@post_function("ac.txt", "ac_dc.txt")
def ac_figures(run: Path) -> dict[str, float]:
    """Figures of both CMFB switch states, from ac.txt (frequency, then hre_STATE and him_STATE)
    and ac_dc.txt (v-sweep, then vdiff_STATE and vcm_STATE).

    gain_db, ugf_mhz and pm_deg are the worse of the two states, and vocm_err_mv the one further
    from zero. ugf_STATE_mhz and pm_STATE_deg give each state's own."""
    run = Path(run)
    columns = tuple(f"{part}_{state}" for state in STATES for part in ("hre", "him"))
    vectors = read_wrdata(run / "ac.txt", columns, scale="frequency")
    sweep = read_wrdata(run / "ac_dc.txt", tuple(f"{part}_{state}" for state in STATES
                                                 for part in ("vdiff", "vcm")),
                        scale="v-sweep", least_rows=2)

    # Read each state
    states = {}
    for state in STATES:
        try:
            gain_dc = dc_gain(sweep["v-sweep"], sweep[f"vdiff_{state}"])
            error = common_mode_error(sweep["v-sweep"], sweep[f"vcm_{state}"])
        except FigureError as exc:
            raise FigureError(f"{run / 'ac_dc.txt'}, {state}: {exc}") from None
        try:
            states[state] = ac_response(vectors["frequency"],
                                        vectors[f"hre_{state}"] + 1j * vectors[f"him_{state}"],
                                        gain_dc)
        except FigureError as exc:
            raise FigureError(f"{run / 'ac.txt'}, {state}: {exc}") from None
        states[state]["vocm_err_mv"] = 1e3 * error

    # Take the worse of the two
    figures = {name: min(states[state][name] for state in STATES)
               for name in ("gain_db", "ugf_mhz", "pm_deg")}
    figures["vocm_err_mv"] = max((states[state]["vocm_err_mv"] for state in STATES), key=abs)
    for state in STATES:
        figures[f"ugf_{state}_mhz"] = states[state]["ugf_mhz"]
        figures[f"pm_{state}_deg"] = states[state]["pm_deg"]
    return figures


# Common-mode loop

def return_ratio(y11: np.ndarray, y12: np.ndarray, y21: np.ndarray,
                 y22: np.ndarray) -> np.ndarray:
    """Return ratio of a two-port's forward path, with its reverse transadmittance as feedback.

    In the cmloop bench port 1 is CMFB_TP and port 2 the outputs' common mode, both open in the
    circuit. The admittance -Y12 between the ports is taken as the feedback network (Cc, and Cs
    through its switches in phi2) and the rest as a unilateral amplifier of transadmittance
    Y21 - Y12 (the tail). Breaking the loop at that amplifier's input gives

        T = (Y21 - Y12) (-Y12) / (Y11 Y22 - Y12^2),

    so that 1 + T = det(Y) / (Y11 Y22 - Y12^2), whose zeros are the closed loop's poles."""
    y11, y12, y21, y22 = (np.asarray(y, dtype=complex) for y in (y11, y12, y21, y22))
    if not y11.shape == y12.shape == y21.shape == y22.shape:
        raise FigureError("cmloop: the four admittances differ in length")
    rest = y11 * y22 - y12 ** 2
    if np.any(rest == 0):
        raise FigureError("cmloop: Y11 Y22 - Y12^2 is zero at a point")
    return (y21 - y12) * -y12 / rest


def loop_response(frequency: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    """gain_db, ugf_mhz and pm_deg of a loop's return ratio T.

    The CMFB's capacitors give the loop no DC path, so |T| falls towards DC, and its phase is
    taken against the point where |T| is largest instead of against DC. There the feedback must
    be negative, the phase within 90 deg of 0, and gain_db is |T| there in dB. ugf_mhz and pm_deg
    come from crossover(), with the phase unwrapped from that point."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise FigureError(f"cmloop: {len(frequency)} frequencies and {len(loop)} loop gains, "
                          "need at least 3 of each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise FigureError("cmloop: a value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError("cmloop: frequencies must be positive and rise from point to point")
    if np.any(loop == 0):
        raise FigureError("cmloop: a loop gain is zero")

    # Anchor the phase where the loop gain is largest
    peak = int(np.argmax(np.abs(loop)))
    peak_db = 20 * math.log10(abs(loop[peak]))
    if peak_db <= 0:
        raise FigureError(f"cmloop: the loop gain is at most {peak_db:.2f} dB, at "
                          f"{frequency[peak]:.6g} Hz")
    peak_phase = float(np.angle(loop[peak]))
    if abs(math.degrees(peak_phase)) > LOOP_PEAK_PHASE_DEG:
        raise FigureError(f"cmloop: at its largest gain ({frequency[peak]:.6g} Hz) the loop's "
                          f"phase is {math.degrees(peak_phase):+.2f} deg, more than "
                          f"{LOOP_PEAK_PHASE_DEG:g} deg from 0, so its feedback is positive")

    ugf, pm = crossover(frequency, loop, peak, peak_phase, "cmloop")
    return {"gain_db": peak_db, "ugf_mhz": ugf / 1e6, "pm_deg": pm}


def operating_currents(path: Path) -> dict[str, float]:
    """The DC current into each driven port of the cmloop bench's copies, from KEY = VALUE lines.

    Each must stay within 1 nA, because a larger one means that a copy does not sit at the
    reference's operating point, and its admittances would belong to another."""
    keys = tuple(f"{port}_{pin}_{state}" for state in STATES for port in ("tp", "out")
                 for pin in ("t", "p", "n"))
    currents = {}
    for key, value in read_keys(path, keys).items():
        try:
            current = float(value)
        except ValueError:
            raise FigureError(f"{path}: {key} = {value!r} is not a number") from None
        if not abs(current) <= LOOP_OP_CURRENT:
            raise FigureError(f"{path}: {key} = {value}, beyond {LOOP_OP_CURRENT:g} A, so that "
                              "copy of the OTA is not at the reference's operating point")
        currents[key] = current
    return currents


@post_function("cmloop.txt", "cmloop_op.txt")
def cm_loop_figures(run: Path) -> dict[str, float]:
    """Figures of both CMFB switch states from cmloop.txt (frequency, then the real and imaginary
    parts of Y11, Y12, Y21 and Y22 of each state), after the DC currents of cmloop_op.txt.

    cm_pm_deg is the worse state's margin and cm_ugf_mhz that state's crossover, cm_gain_db the
    lower of the states' largest loop gains. cm_pm_STATE_deg and cm_ugf_STATE_mhz give each
    state's own."""
    run = Path(run)
    operating_currents(run / "cmloop_op.txt")
    columns = tuple(f"{y}{part}_{state}" for state in STATES for y in ("y11", "y12", "y21", "y22")
                    for part in ("re", "im"))
    vectors = read_wrdata(run / "cmloop.txt", columns, scale="frequency")

    # Read each state
    states = {}
    for state in STATES:
        y = [vectors[f"{name}re_{state}"] + 1j * vectors[f"{name}im_{state}"]
             for name in ("y11", "y12", "y21", "y22")]
        try:
            states[state] = loop_response(vectors["frequency"], return_ratio(*y))
        except FigureError as exc:
            raise FigureError(f"{run / 'cmloop.txt'}, {state}: {exc}") from None

    # Take the worse margin, and the crossover where it is
    worse = min(STATES, key=lambda state: states[state]["pm_deg"])
    figures = {"cm_pm_deg": states[worse]["pm_deg"], "cm_ugf_mhz": states[worse]["ugf_mhz"],
               "cm_gain_db": min(states[state]["gain_db"] for state in STATES)}
    for state in STATES:
        figures[f"cm_pm_{state}_deg"] = states[state]["pm_deg"]
        figures[f"cm_ugf_{state}_mhz"] = states[state]["ugf_mhz"]
    return figures


# Step response

def damping_from_overshoot(overshoot_pct: float) -> float:
    """zeta = -ln(OS) / sqrt(pi^2 + ln^2(OS)), OS as a fraction, for a second-order step."""
    if not 0 < overshoot_pct < 100:
        raise FigureError(f"overshoot {overshoot_pct:.4g} % gives no damping (need 0 to 100 %)")
    log_os = math.log(overshoot_pct / 100)
    return -log_os / math.sqrt(math.pi ** 2 + log_os ** 2)


def overshoot_from_damping(zeta: float) -> float:
    """OS = 100 exp(-pi zeta / sqrt(1 - zeta^2)) %, for 0 < zeta < 1."""
    if not 0 < zeta < 1:
        raise FigureError(f"damping {zeta:.4g} gives no overshoot (need 0 to 1)")
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def pm_from_damping(zeta: float) -> float:
    """Phase margin of a unity-feedback loop with two poles, L(s) = wn^2 / (s (s + 2 zeta wn)).

    The loop crosses 0 dB at wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), so
    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), about 100 zeta deg below 0.6."""
    if zeta <= 0:
        raise FigureError(f"damping {zeta:.4g} must be above zero")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                          - 2 * zeta ** 2)))


def pm_from_overshoot(overshoot_pct: float) -> float:
    """Phase margin estimated from a unity-gain buffer's step overshoot (second-order model)."""
    return pm_from_damping(damping_from_overshoot(overshoot_pct))


def settled_step(time: np.ndarray, value: np.ndarray, start: float, size: float,
                 name: str) -> tuple[float, float, float]:
    """Levels before and after a step, and the output's residual motion.

    The level before is the value at the step time and the level after is the record's last
    value. The motion is the output's span over the last fifth of the record after the step,
    which must stay within 1 % of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 3:
        raise FigureError(f"{name}: {len(time)} times and {len(value)} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FigureError(f"{name}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise FigureError(f"{name}: time does not rise from point to point")
    if not time[0] < start < time[-1]:
        raise FigureError(f"{name}: the step at {start:.6g} s is outside the record "
                          f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Level before and after
    before = float(np.interp(start, time, value))
    tail = time >= time[-1] - 0.2 * (time[-1] - start)
    if np.count_nonzero(tail) < 3:
        raise FigureError(f"{name}: fewer than 3 points in the record's last fifth")
    span = float(np.ptp(value[tail]))
    if span > STEP_SETTLED * size:
        raise FigureError(f"{name}: still moves {span * 1e3:.4g} mV in the record's last fifth "
                          f"(limit {STEP_SETTLED * size * 1e3:.4g} mV); lengthen the record")
    return before, float(value[-1]), span


def small_step(time: np.ndarray, vdiff: np.ndarray, start: float, size: float,
               edge: int) -> dict[str, float]:
    """overshoot_pct and pm_est_deg of the unity-gain buffer's small differential step.

    The overshoot is the furthest excursion past the final level after the step, over the
    output step. The buffer must step by the input's size within 10 %, in the edge's direction.
    An overshoot no larger than the record's residual motion fails, because the estimate needs
    one (without it the loop is at least critically damped)."""
    before, after, motion = settled_step(time, vdiff, start, size, "small step")
    step = after - before
    if step * edge <= 0 or abs(abs(step) - size) > STEP_SIZE_ERROR * size:
        raise FigureError(f"small step: the output moves {step * 1e3:.4g} mV for a "
                          f"{'rising' if edge > 0 else 'falling'} {size * 1e3:.4g} mV step")
    later = np.asarray(time) > start
    peak = float(np.max(edge * np.asarray(vdiff)[later]))
    if peak - edge * after <= motion:
        raise FigureError(f"small step: no overshoot above the record's residual motion "
                          f"({motion * 1e3:.3g} mV), so the phase margin (over "
                          f"{pm_from_damping(1.0):.1f} deg) cannot be estimated from it")
    overshoot = 100 * (peak - edge * after) / abs(step)
    return {"overshoot_pct": overshoot, "pm_est_deg": pm_from_overshoot(overshoot)}


def settling_ns(time: np.ndarray, value: np.ndarray, start: float, size: float,
                tolerance: float) -> float:
    """Time from the step until the output stays within tolerance times the step of its final level."""
    before, after, _ = settled_step(time, value, start, size, "settling")
    band = tolerance * abs(after - before)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    outside = np.nonzero((np.abs(value - after) > band) & (time > start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - 0.2 * (time[-1] - start):
        raise FigureError(f"settling: the output is still outside {tolerance:g} of the step in the "
                          "record's last fifth")
    return float((time[last + 1] - start) * 1e9)


def edge_slew(time: np.ndarray, value: np.ndarray, start: float, before: float,
              after: float, name: str) -> float:
    """Slope from 10 % to 90 % of one output's own swing, in V/us.

    This reads at or a little under the true slew rate, because the first and last tenths are
    left out and the short linear-settling stretch near 90 % is included. A maximum slope
    would instead catch the input edge's feedthrough and the time step's noise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    swing = after - before
    crossings = []
    for fraction in (0.1, 0.9):
        level = before + fraction * swing
        past = np.nonzero((time > start) & (np.sign(swing) * (value - level) >= 0))[0]
        if len(past) == 0:
            raise FigureError(f"{name}: never reaches {fraction:.0%} of its swing")
        k = int(past[0])
        t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
        crossings.append(t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    if crossings[1] <= crossings[0]:
        raise FigureError(f"{name}: reaches 90 % of its swing no later than 10 %")
    return 0.8 * abs(swing) / (crossings[1] - crossings[0]) / 1e6


def large_step(time: np.ndarray, voutp: np.ndarray, voutn: np.ndarray, start: float,
               size: float, edge: int) -> dict[str, float]:
    """slew_v_per_us, the slower of the two outputs' 10-90 % slopes in the large step.

    A rising edge takes OUTP up and OUTN down. The differential output must step by the input's
    size within 10 %, and each output must move its own way by at least a quarter of it."""
    levels = {}
    for name, value, sign in (("voutp", voutp, edge), ("voutn", voutn, -edge)):
        before, after, _ = settled_step(time, value, start, size, f"large step {name}")
        if (after - before) * sign < 0.25 * size:
            raise FigureError(f"large step: {name} moves {(after - before) * 1e3:.4g} mV for a "
                              f"{'rising' if edge > 0 else 'falling'} {size * 1e3:.4g} mV step")
        levels[name] = (before, after)
    step = (levels["voutp"][1] - levels["voutp"][0]) - (levels["voutn"][1] - levels["voutn"][0])
    if abs(step * edge - size) > STEP_SIZE_ERROR * size:
        raise FigureError(f"large step: the differential output moves {step * 1e3:.4g} mV "
                          f"for a {size * 1e3:.4g} mV step")
    slews = [edge_slew(time, value, start, *levels[name], f"large step {name}")
             for name, value in (("voutp", voutp), ("voutn", voutn))]
    return {"slew_v_per_us": min(slews)}


@post_function("step.txt", "step_small.txt", "step_large.txt")
def step_figures(run: Path) -> dict[str, float]:
    """Figures of step_small.txt (time, vdiff) and step_large.txt (time, voutp, voutn), with
    the step times, sizes and edges of step.txt."""
    run = Path(run)
    params = read_step_params(run / "step.txt")
    small = read_wrdata(run / "step_small.txt", ("vdiff",), scale="time")
    large = read_wrdata(run / "step_large.txt", ("voutp", "voutn"), scale="time")
    figures = small_step(small["time"], small["vdiff"], params["small_time_s"],
                         params["small_size_v"], int(params["small_edge"]))
    figures.update(large_step(large["time"], large["voutp"], large["voutn"],
                              params["large_time_s"], params["large_size_v"],
                              int(params["large_edge"])))
    return figures


# Output swing

def swing_range(vin: np.ndarray, vdiff: np.ndarray, gain: float = SWING_GAIN) -> dict[str, float]:
    """vdiff_pp_v, the differential output range where |d vdiff / d vin| >= gain (70 dB).

    The incremental gain is taken over SWING_SPAN sweep steps, at their middle. The range is the one
    run of steps at or above the gain that holds the balance point (where vdiff crosses zero),
    and its ends are interpolated linearly in gain. It fails when vdiff crosses zero other than
    once, when the gain is under the limit at balance, when the run reaches an end of the sweep,
    when the gain reaches the limit again outside the run, or when the run holds fewer than 10
    steps."""
    vin = np.asarray(vin, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if vin.shape != vdiff.shape or vin.ndim != 1 or len(vin) < 3:
        raise FigureError(f"swing: {len(vin)} inputs and {len(vdiff)} outputs, need at least 3")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vdiff))):
        raise FigureError("swing: a value is not finite")
    if np.any(np.diff(vin) <= 0):
        raise FigureError("swing: vin does not rise from point to point")

    # Take the incremental gain over SWING_SPAN sweep steps, because the difference of one step
    # carries the solver's noise, which near the limit flips single steps across it
    span = min(SWING_SPAN, len(vin) - 1)
    slope = np.abs((vdiff[span:] - vdiff[:-span]) / (vin[span:] - vin[:-span]))
    middle = (vdiff[:-span] + vdiff[span:]) / 2
    high = slope >= gain

    # Balance point
    positive = vdiff > 0
    balance = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(balance) == 0:
        raise FigureError(f"swing: vdiff never crosses zero "
                          f"({vdiff.min():.4g} to {vdiff.max():.4g} V)")
    if len(balance) > 1:
        raise FigureError(f"swing: vdiff crosses zero {len(balance)} times")
    centre = min(max(int(balance[0]) - span // 2, 0), len(high) - 1)
    if not high[centre]:
        raise FigureError(f"swing: the gain at balance is {20 * np.log10(slope[centre]):.2f} dB, "
                          f"under {20 * np.log10(gain):.1f} dB")

    # Grow the run around it
    first = centre
    while first > 0 and high[first - 1]:
        first -= 1
    last = centre
    while last < len(high) - 1 and high[last + 1]:
        last += 1
    if first == 0 or last == len(high) - 1:
        raise FigureError("swing: the gain is still at or above the limit at an end of the "
                          "sweep; widen it")
    if np.count_nonzero(high) != last - first + 1:
        raise FigureError("swing: the gain reaches the limit again outside the range around "
                          "balance, so the range is not one interval")
    if last - first + 1 < SWING_MIN_SEGMENTS:
        raise FigureError(f"swing: only {last - first + 1} sweep steps inside the range "
                          f"(need {SWING_MIN_SEGMENTS}); sweep finer")

    # Interpolate both ends at the limit
    def end(inside: int, outside: int) -> float:
        fraction = (slope[inside] - gain) / (slope[inside] - slope[outside])
        return middle[inside] + fraction * (middle[outside] - middle[inside])

    return {"vdiff_pp_v": float(abs(end(last, last + 1) - end(first, first - 1)))}


@post_function("swing.txt")
def swing_figures(run: Path) -> dict[str, float]:
    """Figures of swing.txt (the sweep's scale, then vin and vdiff)."""
    vectors = read_wrdata(Path(run) / "swing.txt", ("vin", "vdiff"))
    try:
        return swing_range(vectors["vin"], vectors["vdiff"])
    except FigureError as exc:
        raise FigureError(f"{Path(run) / 'swing.txt'}: {exc}") from None


# Cross-checks at tt

def ugf_from_gm_mhz(gm1: float, load: float) -> float:
    """gm1 / (2 pi C), gm1 of one input device and C the load of one output.

    The differential half circuit gives (VOUTP - VOUTN) / Vid = gm1 / (s C) well above the
    dominant pole, so the per-side load sets the unity-gain frequency."""
    return gm1 / (2 * math.pi * load) / 1e6


def slew_from_tail_v_per_us(tail: float, load: float) -> float:
    """I_tail / (2 C), the slew rate of each output of the fully differential telescopic OTA.

    Each PMOS load keeps its half of the tail current while the pair is fully steered, so each
    output slews at half the tail current over its own load."""
    return tail / (2 * load) / 1e6


def loop_decay_ns(ugf_mhz: float, pm_deg: float) -> float:
    """Time constant of the slower closed-loop pole of T(s) = K / (s (1 + s / p2)), in ns.

    The two-pole loop that crosses 0 dB at ugf_mhz with margin pm_deg has p2 = wc tan(PM) and
    K = wc sqrt(1 + (wc / p2)^2). Its closed loop s^2 + p2 s + K p2 = 0 decays at
    (p2 - sqrt(p2^2 - 4 K p2)) / 2 where the root is real, and at p2 / 2 where it rings."""
    if not (ugf_mhz > 0 and 0 < pm_deg < 90):
        raise FigureError(f"a two-pole loop needs a crossover above 0 and a margin of 0 to 90 deg, "
                          f"not {ugf_mhz:.4g} MHz and {pm_deg:.4g} deg")
    crossover = 2 * math.pi * ugf_mhz * 1e6
    pole = crossover * math.tan(math.radians(pm_deg))
    gain = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    discriminant = pole ** 2 - 4 * gain * pole
    rate = (pole - math.sqrt(discriminant)) / 2 if discriminant >= 0 else pole / 2
    return 1e9 / rate


def decay_ns(time: np.ndarray, deviation: np.ndarray, start: float) -> float:
    """Time constant of a deviation's decay after its peak past start, in ns.

    It is the least-squares slope of ln(deviation) while the deviation falls from a half to a
    twentieth of its peak, where a kick's own edge and the solver's noise floor are left out.
    The deviation must keep the peak's sign there."""
    time = np.asarray(time, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if time.shape != deviation.shape or len(time) < 3:
        raise FigureError(f"decay: {len(time)} times and {len(deviation)} values")
    after = np.nonzero(time >= start)[0]
    if len(after) < 3:
        raise FigureError(f"decay: fewer than 3 points after {start:.6g} s")
    peak = after[int(np.argmax(np.abs(deviation[after])))]
    if deviation[peak] == 0:
        raise FigureError("decay: the deviation stays at zero")
    shape = deviation[peak:] / deviation[peak]
    below = np.nonzero(shape < 0.05)[0]
    if len(below) == 0:
        raise FigureError("decay: the deviation never falls under a twentieth of its peak")
    window = np.nonzero((shape[:below[0]] <= 0.5))[0]
    if len(window) < 3:
        raise FigureError("decay: fewer than 3 points between a half and a twentieth of the peak")
    slope = np.polyfit(time[peak:][window], np.log(shape[window]), 1)[0]
    if slope >= 0:
        raise FigureError("decay: the deviation does not fall")
    return float(-1e9 / slope)



# Supply drop

SUPPLY_LINE = re.compile(r"^\s*(?:port\s+(?P<port>VDD|VSS)|piece\s+(?P<net>VDD|VSS)\s+(?P<piece>\S+))"
                         r"\s*=\s*(?P<value>\S+)\s*$")


def supply_drop(ports: dict[str, float], pieces: dict[str, dict[str, float]]) -> dict[str, float]:
    """vdd_drop_mv, the most that a piece of VDD sits under the VDD port, and vss_rise_mv, the most
    that a piece of VSS sits over the VSS port, in mV."""
    for net in ("VDD", "VSS"):
        if net not in ports:
            raise FigureError(f"supply: no port {net}")
        if not pieces.get(net):
            raise FigureError(f"supply: no piece of {net}, so the netlist has no wire resistance on it")
    drop = max(ports["VDD"] - value for value in pieces["VDD"].values())
    rise = max(value - ports["VSS"] for value in pieces["VSS"].values())
    return {"vdd_drop_mv": 1e3 * drop, "vss_rise_mv": 1e3 * rise}


@post_function("supply.txt")
def supply_figures(run: Path) -> dict[str, float]:
    """Figures of supply.txt: 'port NET = V' for VDD and VSS, and 'piece NET NAME = V' for each piece."""
    path = Path(run) / "supply.txt"
    if not path.is_file():
        raise FigureError(f"no file {path}")
    ports: dict[str, float] = {}
    pieces: dict[str, dict[str, float]] = {"VDD": {}, "VSS": {}}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = SUPPLY_LINE.match(line)
        try:
            value = float(match["value"]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {line.strip()!r} is not 'port NET = V' or 'piece NET NAME = V'")
        if match["port"]:
            if match["port"] in ports:
                raise FigureError(f"{path}:{number}: port {match['port']} given twice")
            ports[match["port"]] = value
        else:
            if match["piece"] in pieces[match["net"]]:
                raise FigureError(f"{path}:{number}: piece {match['piece']} given twice")
            pieces[match["net"]][match["piece"]] = value
    try:
        return supply_drop(ports, pieces)
    except FigureError as exc:
        raise FigureError(f"{path}: {exc}") from None
