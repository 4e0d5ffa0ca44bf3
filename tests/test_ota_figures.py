"""OTA figure extraction tests."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import BENCH_CASES, OTA_VALUES, corner_env, write_gds, write_ota_run
from withhold import bench, ota_plots
from withhold import ota_figures as of
from withhold.datasheet import DatasheetError
from withhold.ota_figures import FigureError

CASES = BENCH_CASES

# The ac bench's sweep: 20 points a decade, 0.01 Hz to 10 GHz
SWEEP = np.logspace(-2, 10, 241)


# Two-pole open-loop gain

def two_pole(frequency, gain, pole1, pole2, sign=1.0, delay=0.0, turn_deg=0.0):
    """sign * A0 / ((1 + jf/f1)(1 + jf/f2)), with an optional delay and constant phase turn."""
    f = np.asarray(frequency, dtype=float)
    return (sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
            * np.exp(-2j * np.pi * f * delay + 1j * math.radians(turn_deg)))


def two_pole_ugf(gain, pole1, pole2):
    """Root of (1 + x/f1^2)(1 + x/f2^2) = A0^2 in x = f^2."""
    a, b = pole1 ** 2, pole2 ** 2
    linear = 1 / a + 1 / b
    x = (-linear + math.sqrt(linear ** 2 - 4 * (1 - gain ** 2) / (a * b))) * a * b / 2
    return math.sqrt(x)


def two_pole_phase_deg(f, pole1, pole2, delay=0.0):
    return -math.degrees(math.atan(f / pole1) + math.atan(f / pole2)) - 360 * f * delay


def analytic(gain, pole1, pole2, delay=0.0):
    """gain_db at 10 Hz, ugf_mhz and pm_deg = 180 + the phase at the UGF, from the formulas."""
    ugf = two_pole_ugf(gain, pole1, pole2)
    gain_10 = gain / math.sqrt((1 + (10 / pole1) ** 2) * (1 + (10 / pole2) ** 2))
    pm = 180 + two_pole_phase_deg(ugf, pole1, pole2, delay)
    return {"gain_db": 20 * math.log10(gain_10), "ugf_mhz": ugf / 1e6, "pm_deg": pm}


def design(gain_db, ugf, pm):
    """Poles that give a two-pole gain these figures, found by fixed-point iteration."""
    gain = 10 ** (gain_db / 20)
    pole1, pole2 = ugf / gain, ugf
    for _ in range(200):
        second = 180 - pm - math.degrees(math.atan(ugf / pole1))
        pole2 = ugf / math.tan(math.radians(second))
        pole1 = ugf / math.sqrt(gain ** 2 / (1 + (ugf / pole2) ** 2) - 1)
    return gain, pole1, pole2


def response(gain, pole1, pole2, frequency=SWEEP, **shape):
    """ac_response of a two-pole gain, with its gain at DC."""
    h = two_pole(frequency, gain, pole1, pole2, **shape)
    return of.ac_response(frequency, h, shape.get("sign", 1.0) * gain)


def check_close(figures, expected, ugf_rel=1e-3, pm_deg=0.05, gain_db=1e-6):
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=gain_db)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=ugf_rel)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=pm_deg)


def write_wrdata(path: Path, columns: dict[str, np.ndarray]) -> Path:
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = [" " + "".join(f"{name:<18}" for name in names)]
    for values in zip(*columns.values()):
        rows.append("".join(f"{value: .10e} " for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def write_ac(folder: Path, frequency=SWEEP, phi1=None, phi2=None, dc=None, cm=None) -> Path:
    """ac.txt and ac_dc.txt of both switch states; dc gives each state's gain at DC and cm its
    output common mode against VOCM."""
    states = {"phi1": phi1, "phi2": phi2}
    columns = {"frequency": frequency}
    for state, h in states.items():
        if h is None:
            h = two_pole(frequency, *design(80, 130e6, 62))
            states[state] = h
        columns[f"hre_{state}"] = h.real
        columns[f"him_{state}"] = h.imag
    dc = dc or {state: 1e4 for state in states}
    cm = cm or {state: 0.0 for state in states}
    sweep = np.array([-1e-4, 0.0, 1e-4])
    dc_columns = {"v-sweep": sweep}
    for state in states:
        dc_columns[f"vdiff_{state}"] = sweep * dc[state]
        dc_columns[f"vcm_{state}"] = cm[state] + sweep ** 2
    write_wrdata(folder / "ac_dc.txt", dc_columns)
    return write_wrdata(folder / "ac.txt", columns)


# ac: figures against the formulas

@pytest.mark.parametrize("gain_db, ugf, pm", [(80, 130e6, 62), (70, 100e6, 55), (95, 200e6, 75),
                                               (60, 30e6, 40)])
def test_ac_two_pole_against_formulas(gain_db, ugf, pm):
    print(f"ac: two poles for {gain_db} dB, {ugf / 1e6:g} MHz, {pm} deg")
    gain, pole1, pole2 = design(gain_db, ugf, pm)
    figures = response(gain, pole1, pole2)
    check_close(figures, analytic(gain, pole1, pole2))
    check_close(figures, {"gain_db": gain_db, "ugf_mhz": ugf / 1e6, "pm_deg": pm}, gain_db=1e-2)


def test_ac_margin_is_taken_against_dc():
    # A dominant pole at 400 Hz already turns the phase by 1.43 deg at 10 Hz, which a margin
    # taken against the phase at 10 Hz would add
    gain, pole1, pole2 = 3.6e5, 400.0, 1.4e9
    figures = response(gain, pole1, pole2)
    lag_at_10 = math.degrees(math.atan(10 / pole1))
    print(f"ac: pm {figures['pm_deg']:.3f} deg, the phase at 10 Hz {-lag_at_10:.3f} deg")
    assert lag_at_10 == pytest.approx(1.432, abs=1e-3)
    check_close(figures, analytic(gain, pole1, pole2))


@pytest.mark.parametrize("first_hz, lag_deg, ok", [
    (0.01, 0.0014, True),
    (0.69, 0.0988, True),
    (0.71, 0.1017, False),
    (10.0, 1.432, False),
])
def test_ac_first_point_must_sit_at_the_dc_phase(first_hz, lag_deg, ok):
    # Dominant pole at 400 Hz: the first point lags DC by atan(f / 400 Hz)
    gain, pole1, pole2 = 3.6e5, 400.0, 1.4e9
    assert math.degrees(math.atan(first_hz / pole1)) == pytest.approx(lag_deg, abs=1e-4)
    frequency = np.logspace(math.log10(first_hz), 10, 200)
    if ok:
        # 10 Hz falls between points here, so the gain is interpolated
        check_close(response(gain, pole1, pole2, frequency), analytic(gain, pole1, pole2),
                    gain_db=1e-3)
    else:
        with pytest.raises(FigureError, match="from its DC value 0 deg .*start the sweep lower"):
            response(gain, pole1, pole2, frequency)


def test_ac_first_point_against_the_dc_gain():
    gain, pole1, pole2 = design(80, 130e6, 62)
    h = two_pole(SWEEP, gain, pole1, pole2)
    for dc, ok in [(gain * 10 ** (0.99 / 20), True), (gain * 10 ** (1.01 / 20), False),
                   (gain * 10 ** (-1.01 / 20), False)]:
        if ok:
            of.ac_response(SWEEP, h, dc)
        else:
            with pytest.raises(FigureError, match="dB at DC"):
                of.ac_response(SWEEP, h, dc)


def test_ac_dc_sign_against_the_first_point():
    # A DC sweep that reads an inverted gain where the sweep starts at 0 deg, and the reverse
    gain, pole1, pole2 = design(80, 130e6, 62)
    with pytest.raises(FigureError, match="from its DC value 180 deg"):
        of.ac_response(SWEEP, two_pole(SWEEP, gain, pole1, pole2), -gain)
    with pytest.raises(FigureError, match="from its DC value 0 deg"):
        of.ac_response(SWEEP, two_pole(SWEEP, gain, pole1, pole2, sign=-1), gain)


def test_ac_wrapped_phase_reads_negative_margin():
    # A delay takes the phase at the UGF to -190 deg, which np.angle gives as +170
    gain, pole1, pole2 = 1e4, 1e4, 2.5e8
    ugf = two_pole_ugf(gain, pole1, pole2)
    delay = (190 + two_pole_phase_deg(ugf, pole1, pole2)) / (360 * ugf)
    h = two_pole(SWEEP, gain, pole1, pole2, delay=delay)
    assert math.degrees(np.angle(h[np.searchsorted(SWEEP, ugf)])) > 0
    figures = of.ac_response(SWEEP, h, gain)
    expected = analytic(gain, pole1, pole2, delay)
    assert expected["pm_deg"] == pytest.approx(-10, abs=0.1)
    # the delay's phase is linear in f, not log f, so interpolating it costs about 0.1 deg
    check_close(figures, expected, pm_deg=0.2)


@pytest.mark.parametrize("turn_deg", [0.0, 0.05, -0.05])
def test_ac_inverted_output_reads_the_same_margin(turn_deg):
    # A turn of +0.05 deg puts the first point at -179.95 deg, so the phase wraps on the way down
    gain, pole1, pole2 = design(80, 130e6, 62)
    true = response(gain, pole1, pole2)
    inverted = response(gain, pole1, pole2, sign=-1, turn_deg=turn_deg)
    for name in true:
        assert inverted[name] == pytest.approx(true[name], abs=abs(turn_deg) + 1e-9), name


def test_ac_two_crossings_fail():
    gain, pole1, pole2 = design(80, 130e6, 62)
    h = two_pole(SWEEP, gain, pole1, pole2)
    h[-1] *= 1e5
    with pytest.raises(FigureError, match="crosses 0 dB 2 times"):
        of.ac_response(SWEEP, h, gain)

    # A resonance above the UGF lifts the gain over 0 dB and back
    resonance = 1 / (1 - (SWEEP / 1e9) ** 2 + 1j * SWEEP / (1e9 * 300))
    with pytest.raises(FigureError, match="crosses 0 dB 3 times"):
        of.ac_response(SWEEP, two_pole(SWEEP, gain, pole1, pole2) * resonance, gain)


def test_ac_gain_that_never_crosses_fails():
    frequency = np.logspace(-2, 6, 161)
    with pytest.raises(FigureError, match="never crosses 0 dB up to 1e\\+06 Hz"):
        response(*design(80, 130e6, 62), frequency)
    with pytest.raises(FigureError, match="under 0 dB"):
        response(0.5, 1e6, 1e8)


@pytest.mark.parametrize("first, last, ok", [(0.01, 1e10, True), (9.99, 1e10, True),
                                             (10.01, 1e10, False), (1e-3, 9.99, False)])
def test_ac_sweep_must_hold_10_hz(first, last, ok):
    frequency = np.geomspace(first, last, 241)
    gain, pole1, pole2 = 1e4, 1e4, 2.5e8
    if not ok:
        with pytest.raises(FigureError, match="does not hold 10 Hz"):
            response(gain, pole1, pole2, frequency)
        return
    check_close(response(gain, pole1, pole2, frequency), analytic(gain, pole1, pole2), gain_db=1e-3)


def test_ac_sparse_sweep_fails_instead_of_guessing():
    # One point a decade over a double pole at 3.16 MHz: 1 and 10 MHz are 110 deg apart
    frequency = np.logspace(-2, 10, 13)
    h = 1e4 / (1 + 1j * frequency / 10 ** 6.5) ** 2
    with pytest.raises(FigureError, match="too far to unwrap"):
        of.ac_response(frequency, h, 1e4)


@pytest.mark.parametrize("case, figure, value, over", [
    ("gain over", "gain_db", (70.05, 130e6, 62), True),
    ("gain under", "gain_db", (69.95, 130e6, 62), False),
    ("ugf over", "ugf_mhz", (80, 100.3e6, 62), True),
    ("ugf under", "ugf_mhz", (80, 99.7e6, 62), False),
    ("pm over", "pm_deg", (80, 130e6, 55.2), True),
    ("pm under", "pm_deg", (80, 130e6, 54.8), False),
])
def test_ac_just_past_each_limit(case, figure, value, over):
    limit = {"gain_db": 70, "ugf_mhz": 100, "pm_deg": 55}[figure]
    gain, pole1, pole2 = design(*value)
    figures = response(gain, pole1, pole2)
    print(f"ac {case}: {figure} = {figures[figure]:.4f} against {limit}")
    check_close(figures, analytic(gain, pole1, pole2))
    assert (figures[figure] >= limit) == over


def test_dc_gain_of_the_sweep():
    assert of.dc_gain(np.array([-1e-7, 0, 1e-7]), np.array([-0.035, 0.0004, 0.036])) == \
        pytest.approx(3.55e5)
    for sweep, vdiff, says in [([1e-7], [0.03], "need at least 2"),
                               ([1e-7, -1e-7], [0.03, -0.03], "does not rise"),
                               ([-1e-7, 1e-7], [0.03, 0.03], "does not move"),
                               ([-1e-7, 1e-7], [float("nan"), 0.03], "not finite")]:
        with pytest.raises(FigureError, match=says):
            of.dc_gain(np.array(sweep), np.array(vdiff))


# ac: the worse of the two switch states

@pytest.mark.parametrize("worse", ["phi1", "phi2"])
@pytest.mark.parametrize("figure, better, poorer", [
    ("gain_db", (85, 130e6, 62), (80, 130e6, 62)),
    ("ugf_mhz", (80, 140e6, 62), (80, 120e6, 62)),
    ("pm_deg", (80, 130e6, 66), (80, 130e6, 58)),
])
def test_ac_takes_the_worse_state(tmp_path, worse, figure, better, poorer):
    other = {"phi1": "phi2", "phi2": "phi1"}[worse]
    shapes = {worse: design(*poorer), other: design(*better)}
    write_ac(tmp_path, **{state: two_pole(SWEEP, *shape) for state, shape in shapes.items()},
             dc={state: shape[0] for state, shape in shapes.items()})
    figures = of.ac_figures(tmp_path)
    expected = analytic(*shapes[worse])
    print(f"ac: {figure} worse in {worse}: {figures[figure]:.4f}")
    assert figures[figure] == pytest.approx(expected[figure], rel=1e-3)
    assert figures[f"ugf_{worse}_mhz"] == pytest.approx(analytic(*shapes[worse])["ugf_mhz"], rel=1e-3)
    assert figures[f"pm_{other}_deg"] == pytest.approx(analytic(*shapes[other])["pm_deg"], abs=0.05)


@pytest.mark.parametrize("phi1, phi2, worse", [(-0.11e-3, 0.05e-3, -0.11), (0.05e-3, -0.11e-3, -0.11),
                                                (0.2e-3, -0.1e-3, 0.2), (-0.1e-3, 0.2e-3, 0.2)])
def test_ac_takes_the_common_mode_error_further_from_zero(tmp_path, phi1, phi2, worse):
    write_ac(tmp_path, cm={"phi1": phi1, "phi2": phi2})
    figures = of.ac_figures(tmp_path)
    print(f"ac: common mode {phi1 * 1e3:+.2f} and {phi2 * 1e3:+.2f} mV reads {figures['vocm_err_mv']:+.3f} mV")
    assert figures["vocm_err_mv"] == pytest.approx(worse, abs=1e-9)


def test_common_mode_error_is_read_at_zero_input():
    sweep = np.array([-1e-7, 0.0, 1e-7])
    assert of.common_mode_error(sweep, np.array([3e-3, -1e-4, 5e-3])) == pytest.approx(-1e-4)
    for points, values, says in [([-1e-7, 1e-7], [0.0, 0.0], "no point at zero input"),
                                 ([-1e-7, 2e-13, 1e-7], [0.0, 0.0, 0.0], "no point at zero input"),
                                 ([-1e-7, 0.0, 1e-7], [0.0, float("nan"), 0.0], "not finite"),
                                 ([-1e-7, 0.0], [0.0], "2 DC inputs and 1 common modes")]:
        with pytest.raises(FigureError, match=says):
            of.common_mode_error(np.array(points), np.array(values))


# ac: the files

def test_ac_file_reads_like_the_response(tmp_path):
    gain, pole1, pole2 = design(80, 130e6, 62)
    h = two_pole(SWEEP, gain, pole1, pole2)
    write_ac(tmp_path, phi1=h, phi2=h, dc={"phi1": gain, "phi2": gain})
    check_close(of.ac_figures(tmp_path), analytic(gain, pole1, pole2), gain_db=1e-6)


def bad_ac(tmp_path: Path, case: str) -> None:
    text = write_ac(tmp_path).read_text()
    lines = text.splitlines(keepends=True)
    path = tmp_path / "ac.txt"
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "header only":
        path.write_text(lines[0])
    elif case == "cut inside a line":
        path.write_text(text[:len(text) // 2])
    elif case == "short row":
        lines[40] = " ".join(lines[40].split()[:2]) + "\n"
        path.write_text("".join(lines))
    elif case == "garbled value":
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("".join(lines))
    elif case == "nan":
        words = lines[40].split()
        lines[40] = " ".join([words[0], "nan"] + words[2:]) + "\n"
        path.write_text("".join(lines))
    elif case == "non-monotonic":
        lines[40], lines[41] = lines[41], lines[40]
        path.write_text("".join(lines))
    elif case == "no header":
        path.write_text("".join(lines[1:]))
    elif case == "complex written whole":
        path.write_text("".join([" frequency h_phi1 h_phi1 h_phi2 h_phi2\n"] + lines[1:]))
    elif case == "no him":
        path.write_text("".join([lines[0].replace("him_phi2", "vim_phi2")] + lines[1:]))
    elif case == "one state":
        path.write_text("".join(" ".join(line.split()[:3]) + "\n" for line in lines))
    elif case == "time scale":
        path.write_text("".join([lines[0].replace("frequency", "time")] + lines[1:]))
    elif case == "no dc file":
        (tmp_path / "ac_dc.txt").unlink()
    elif case == "dc one point":
        dc = (tmp_path / "ac_dc.txt").read_text().splitlines(keepends=True)
        (tmp_path / "ac_dc.txt").write_text("".join(dc[:2]))
    elif case == "dc no state":
        dc = (tmp_path / "ac_dc.txt").read_text()
        (tmp_path / "ac_dc.txt").write_text(dc.replace("vdiff_phi1", "vdiff_phi3"))
    elif case == "dc no common mode":
        dc = (tmp_path / "ac_dc.txt").read_text()
        (tmp_path / "ac_dc.txt").write_text(dc.replace("vcm_phi2", "vcx_phi2"))


@pytest.mark.parametrize("case, says", [
    ("missing", "no file"),
    ("empty", "is empty"),
    ("header only", "holds 0 rows"),
    ("cut inside a line", "ends inside a line"),
    ("short row", ":41: 2 values for 5 columns"),
    ("garbled value", ":41: .* is not a row of numbers"),
    ("nan", "not finite"),
    ("non-monotonic", ":42: frequency does not rise"),
    ("no header", "does not begin with frequency"),
    ("complex written whole", "a column name repeats"),
    ("no him", "no column him_phi2"),
    ("one state", "no column hre_phi2, him_phi2"),
    ("time scale", "does not begin with frequency"),
    ("no dc file", "no file .*ac_dc.txt"),
    ("dc one point", "holds 1 rows"),
    ("dc no state", "no column vdiff_phi1"),
    ("dc no common mode", "no column vcm_phi2"),
])
def test_ac_bad_file_fails(tmp_path, case, says):
    print(f"ac file: {case}")
    bad_ac(tmp_path, case)
    with pytest.raises(FigureError, match=says):
        of.ac_figures(tmp_path)


# Common-mode loop

# The cm_loop_pm row's limit, and the behavioural model of ota_cm_model.spice, one side of it
CM_PM_LIMIT = 45.0
CM_MODEL = {"gm": 1.25e-3, "cc": 0.2e-12, "cs": 0.1e-12, "cg": 0.6e-12, "cl": 1.1e-12,
            "go": 1 / 2.857143e9, "gt": 1 / 5e12, "pole": 300e6}


def cm_two_port(frequency, gm=2.5e-3, cf=0.45e-12, cg=0.6e-12, cl=2.2e-12, go=7e-10, gt=2e-13,
                pole=None, switch=None, cs=0.0):
    """Y11, Y12, Y21, Y22 of a tail of transconductance gm (with a pole) feeding the output
    common mode, which returns to CMFB_TP through cf, and cs in series with a switch."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    feedback = s * cf + (1 / (1 / (s * cs) + switch) if cs else 0)
    tail = gm / (1 + s / (2 * np.pi * pole)) if pole else gm
    return gt + s * cg + feedback, -feedback, tail - feedback, go + s * cl + feedback


def cm_model_two_port(frequency, state):
    """The two-port of ota_cm_model.spice as the cmloop bench sees it: both sides, 1 pF a side."""
    m = CM_MODEL
    return cm_two_port(frequency, gm=2 * m["gm"], cf=2 * m["cc"], cg=m["cg"], cl=2 * m["cl"],
                       go=2 * m["go"], gt=m["gt"], pole=m["pole"], cs=2 * m["cs"],
                       switch={"phi1": 1e12, "phi2": 2e3}[state] / 2)


def exact_crossover(loop, low=1e3, high=1e11):
    """Crossover and margin of a return ratio given as a function of f, by bisection in log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(loop(low)))


def designed_loop(ugf, pm, frequency=SWEEP, cf=0.45e-12, cg=0.6e-12, cl=2.2e-12, **shape):
    """A two-port whose return ratio crosses near ugf with near pm of margin, by its tail's
    transconductance and pole (the capacitors' feedforward and the leakage move both a little)."""
    pole = ugf * math.tan(math.radians(pm))
    gm = (2 * math.pi * ugf * (cf * cg + cf * cl + cg * cl) / cf) * math.sqrt(1 + (ugf / pole) ** 2)
    return cm_two_port(frequency, gm=gm, cf=cf, cg=cg, cl=cl, pole=pole, **shape)


def test_return_ratio_of_a_known_two_port():
    f = np.array([1e3, 1e6, 1e8])
    y11, y12, y21, y22 = cm_two_port(f, gm=2.5e-3, cf=0.45e-12, cg=0.6e-12, cl=2.2e-12, go=0, gt=0)
    # No leakage and no output conductance: T = gm cf / (s (cf cg + cf cl + cg cl))
    by_hand = 2.5e-3 * 0.45e-12 / (2j * np.pi * f * (0.45 * 0.6 + 0.45 * 2.2 + 0.6 * 2.2) * 1e-24)
    assert np.allclose(of.return_ratio(y11, y12, y21, y22), by_hand, rtol=1e-12)
    # 1 + T is det(Y) over Y11 Y22 - Y12^2, whatever the two-port
    y = cm_two_port(f, pole=200e6, cs=0.2e-12, switch=3e3)
    det = y[0] * y[3] - y[1] * y[2]
    assert np.allclose(1 + of.return_ratio(*y), det / (y[0] * y[3] - y[1] ** 2), rtol=1e-12)


@pytest.mark.parametrize("ugf, pm", [(80e6, 78), (50e6, 60), (120e6, 46)])
def test_cm_loop_against_the_exact_crossing(ugf, pm):
    y = designed_loop(ugf, pm)
    figures = of.loop_response(SWEEP, of.return_ratio(*y))
    crossover, margin = exact_crossover(lambda f: of.return_ratio(*designed_loop(ugf, pm, f)))
    print(f"cmloop, designed {ugf / 1e6:g} MHz and {pm} deg: {figures['ugf_mhz']:.3f} MHz, "
          f"{figures['pm_deg']:.3f} deg, exact {crossover / 1e6:.3f} MHz, {margin:.3f} deg")
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    peak = np.max(np.abs(of.return_ratio(*designed_loop(ugf, pm, np.logspace(-2, 10, 24001)))))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(peak), abs=0.01)


@pytest.mark.parametrize("pm, over", [(45.3, True), (44.7, False)])
def test_cm_loop_just_past_the_limit(pm, over):
    figures = of.loop_response(SWEEP, of.return_ratio(*designed_loop(80e6, pm)))
    _, margin = exact_crossover(lambda f: of.return_ratio(*designed_loop(80e6, pm, f)))
    print(f"cmloop at {pm} deg designed: {figures['pm_deg']:.3f} deg, exact {margin:.3f} deg, "
          f"against {CM_PM_LIMIT}")
    assert 0 < (margin - CM_PM_LIMIT) * (1 if over else -1) < 0.5
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert (figures["pm_deg"] >= CM_PM_LIMIT) == over


def test_cm_loop_phase_is_taken_where_the_gain_is_largest():
    # Leakage at CMFB_TP lets |T| fall towards DC, and its phase there leads by up to 90 deg
    y = designed_loop(80e6, 70, gt=1e-10)
    loop = of.return_ratio(*y)
    assert math.degrees(np.angle(loop[0])) > 80
    crossover, margin = exact_crossover(lambda f: of.return_ratio(*designed_loop(80e6, 70, f,
                                                                                 gt=1e-10)))
    assert of.loop_response(SWEEP, loop)["pm_deg"] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("turn, ok", [(89.9, True), (-89.9, True), (90.1, False), (-90.1, False),
                                      (180.0, False)])
def test_cm_loop_feedback_must_be_negative_at_its_peak(turn, ok):
    # Without leakage the peak is the first point, where the phase is within 0.001 deg of 0
    loop = of.return_ratio(*designed_loop(80e6, 70, gt=0.0)) * np.exp(1j * math.radians(turn))
    if ok:
        of.loop_response(SWEEP, loop)
    else:
        with pytest.raises(FigureError, match="so its feedback is positive"):
            of.loop_response(SWEEP, loop)


def test_cm_loop_without_a_single_crossing_fails():
    loop = of.return_ratio(*designed_loop(80e6, 70))
    with pytest.raises(FigureError, match="at most -6.02 dB"):
        of.loop_response(SWEEP, np.full(len(SWEEP), 0.5 + 0j))
    with pytest.raises(FigureError, match="never crosses 0 dB"):
        of.loop_response(SWEEP[:150], loop[:150])
    bumped = loop.copy()
    bumped[-1] = 2.0
    with pytest.raises(FigureError, match="crosses 0 dB 2 times"):
        of.loop_response(SWEEP, bumped)
    # A gain that rises through 0 dB and stays up has its one crossing under its peak
    rising = 10 * (1j * SWEEP / 1e3) / (1 + 1j * SWEEP / 1e3)
    with pytest.raises(FigureError, match="rises through 0 dB near 100 Hz, under the point at 1e"):
        of.loop_response(SWEEP, rising)
    # Steps of 103 deg from 100 Hz on, one point a decade
    turn = np.exp(-1.8j * np.clip(np.arange(13) - 2, 0, None))
    with pytest.raises(FigureError, match="too far to unwrap"):
        of.loop_response(SWEEP[::20], loop[::20] * turn)


@pytest.mark.parametrize("case, says", [("nan", "not finite"), ("zero", "loop gain is zero"),
                                        ("falling", "rise from point to point"),
                                        ("short", "need at least 3")])
def test_cm_loop_bad_values_fail(case, says):
    frequency, loop = SWEEP.copy(), of.return_ratio(*designed_loop(80e6, 70))
    if case == "nan":
        loop[5] = np.nan
    elif case == "zero":
        loop[5] = 0
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "short":
        frequency, loop = frequency[:2], loop[:2]
    with pytest.raises(FigureError, match=says):
        of.loop_response(frequency, loop)


def write_cmloop(folder: Path, phi1=None, phi2=None, currents=None) -> Path:
    """cmloop.txt and cmloop_op.txt of both switch states, each a (Y11, Y12, Y21, Y22) tuple."""
    columns = {"frequency": SWEEP}
    for state, y in (("phi1", phi1), ("phi2", phi2)):
        y = y or designed_loop(80e6, 70)
        for name, value in zip(("y11", "y12", "y21", "y22"), y):
            columns[f"{name}re_{state}"] = value.real
            columns[f"{name}im_{state}"] = value.imag
    keys = [f"{port}_{pin}_{state}" for state in ("phi1", "phi2") for port in ("tp", "out")
            for pin in ("t", "p", "n")]
    currents = currents or {key: 1.5e-12 for key in keys}
    (folder / "cmloop_op.txt").write_text("".join(f"{key} = {value}\n"
                                                  for key, value in currents.items()))
    return write_wrdata(folder / "cmloop.txt", columns)


@pytest.mark.parametrize("worse", ["phi1", "phi2"])
def test_cm_loop_takes_the_worse_state(tmp_path, worse):
    # The worse margin comes with the higher crossover here, so cm_ugf_mhz must follow the margin
    other = {"phi1": "phi2", "phi2": "phi1"}[worse]
    shapes = {worse: (120e6, 58), other: (60e6, 75)}
    write_cmloop(tmp_path, **{state: designed_loop(*shape) for state, shape in shapes.items()})
    figures = of.cm_loop_figures(tmp_path)
    expected = {state: of.loop_response(SWEEP, of.return_ratio(*designed_loop(*shape)))
                for state, shape in shapes.items()}
    print(f"cmloop: worse in {worse}: {figures['cm_pm_deg']:.3f} deg at "
          f"{figures['cm_ugf_mhz']:.2f} MHz")
    assert expected[worse]["pm_deg"] < expected[other]["pm_deg"] - 10
    assert expected[worse]["ugf_mhz"] > expected[other]["ugf_mhz"] * 1.5
    assert figures["cm_pm_deg"] == pytest.approx(expected[worse]["pm_deg"], abs=1e-6)
    assert figures["cm_ugf_mhz"] == pytest.approx(expected[worse]["ugf_mhz"], rel=1e-6)
    assert figures[f"cm_pm_{other}_deg"] == pytest.approx(expected[other]["pm_deg"], abs=1e-6)
    assert figures[f"cm_ugf_{other}_mhz"] == pytest.approx(expected[other]["ugf_mhz"], rel=1e-6)


@pytest.mark.parametrize("lower", ["phi1", "phi2"])
def test_cm_loop_gain_is_the_lower_state(tmp_path, lower):
    # Less output conductance gives more loop gain in the flat band
    other = {"phi1": "phi2", "phi2": "phi1"}[lower]
    shapes = {lower: designed_loop(80e6, 70, go=7e-9), other: designed_loop(80e6, 70, go=7e-10)}
    write_cmloop(tmp_path, **shapes)
    figures = of.cm_loop_figures(tmp_path)
    gains = {state: of.loop_response(SWEEP, of.return_ratio(*y))["gain_db"]
             for state, y in shapes.items()}
    assert gains[lower] < gains[other] - 19
    assert figures["cm_gain_db"] == pytest.approx(gains[lower], abs=1e-6)


@pytest.mark.parametrize("current, ok", [(0.99e-9, True), (-0.99e-9, True), (1.01e-9, False),
                                         (-1.01e-9, False)])
def test_cm_loop_copies_must_sit_at_the_reference(tmp_path, current, ok):
    write_cmloop(tmp_path)
    path = tmp_path / "cmloop_op.txt"
    path.write_text(path.read_text().replace("out_p_phi2 = 1.5e-12", f"out_p_phi2 = {current}"))
    if ok:
        of.cm_loop_figures(tmp_path)
    else:
        with pytest.raises(FigureError, match="out_p_phi2 = .* beyond 1e-09 A"):
            of.cm_loop_figures(tmp_path)


@pytest.mark.parametrize("case, says", [
    ("no op file", "no file .*cmloop_op.txt"),
    ("op key missing", "no tp_n_phi1"),
    ("op value garbled", "tp_t_phi2 = 'x1.5e-12' is not a number"),
    ("op unknown key", "'tp_x_phi1 = 0' is not one of"),
    ("missing", "no file .*cmloop.txt"),
    ("no y21", "no column y21re_phi2"),
    ("garbled", "is not a row of numbers"),
    ("nan", "not finite"),
    ("cut", "ends inside a line"),
    ("no header", "does not begin with frequency"),
])
def test_cm_loop_bad_files_fail(tmp_path, case, says):
    print(f"cmloop files: {case}")
    path = write_cmloop(tmp_path)
    op = tmp_path / "cmloop_op.txt"
    text, lines = path.read_text(), path.read_text().splitlines(keepends=True)
    if case == "no op file":
        op.unlink()
    elif case == "op key missing":
        op.write_text("".join(line for line in op.read_text().splitlines(keepends=True)
                              if not line.startswith("tp_n_phi1")))
    elif case == "op value garbled":
        op.write_text(op.read_text().replace("tp_t_phi2 = ", "tp_t_phi2 = x"))
    elif case == "op unknown key":
        op.write_text(op.read_text() + "tp_x_phi1 = 0\n")
    elif case == "missing":
        path.unlink()
    elif case == "no y21":
        path.write_text(text.replace("y21re_phi2", "y21xx_phi2", 1))
    elif case == "garbled":
        lines[50] = lines[50].replace("e", "#", 1)
        path.write_text("".join(lines))
    elif case == "nan":
        words = lines[50].split()
        path.write_text("".join(lines[:50] + [" ".join(words[:3] + ["nan"] + words[4:]) + "\n"]
                                + lines[51:]))
    elif case == "cut":
        path.write_text(text[:-25])
    elif case == "no header":
        path.write_text("".join(lines[1:]))
    with pytest.raises(FigureError, match=says):
        of.cm_loop_figures(tmp_path)


def test_kick_decay_of_a_two_pole_loop():
    # numpy's roots of s^2 + p2 s + K p2 against the closed form, real and ringing
    for ugf, pm in [(90e6, 79), (80e6, 60), (80e6, 40)]:
        wc = 2 * math.pi * ugf
        p2 = wc * math.tan(math.radians(pm))
        k = wc * math.sqrt(1 + (wc / p2) ** 2)
        slowest = min(-np.roots([1, p2, k * p2]).real)
        assert of.loop_decay_ns(ugf / 1e6, pm) == pytest.approx(1e9 / slowest, rel=1e-9)
    # A margin near 90 deg leaves one pole at the crossover
    assert of.loop_decay_ns(100, 89.99) == pytest.approx(1e3 / (2 * math.pi * 100), rel=1e-3)
    for ugf, pm in [(0, 70), (100, 0), (100, 90)]:
        with pytest.raises(FigureError):
            of.loop_decay_ns(ugf, pm)


def test_decay_of_an_exponential():
    time = np.linspace(0, 60e-9, 3001)
    kick = np.clip((time - 10e-9) / 1e-9, 0, 1)
    deviation = np.where(time < 11e-9, 5e-3 * kick, 5e-3 * np.exp(-(time - 11e-9) / 1.3e-9))
    assert of.decay_ns(time, deviation, 10e-9) == pytest.approx(1.3, rel=1e-3)
    assert of.decay_ns(time, -deviation, 10e-9) == pytest.approx(1.3, rel=1e-3)
    with pytest.raises(FigureError, match="never falls under"):
        of.decay_ns(time, deviation + 1e-3, 10e-9)
    with pytest.raises(FigureError, match="fewer than 3 points between"):
        of.decay_ns(time[::200], deviation[::200], 10e-9)


# Step: overshoot and phase margin

def second_order(time, start, before, size, zeta, natural_hz):
    """Unity-gain step response of a second-order loop."""
    t = np.clip(time - start, 0, None)
    wn = 2 * math.pi * natural_hz
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t)
                                              + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    else:
        low, high = wn * (zeta - math.sqrt(zeta ** 2 - 1)), wn * (zeta + math.sqrt(zeta ** 2 - 1))
        shape = 1 - (high * np.exp(-low * t) - low * np.exp(-high * t)) / (high - low)
    return before + size * shape


@pytest.mark.parametrize("zeta, pm", [(0.5, 51.8), (0.6, 59.2), (0.7, 65.2)])
def test_pm_from_overshoot_textbook_values(zeta, pm):
    assert of.pm_from_overshoot(of.overshoot_from_damping(zeta)) == pytest.approx(pm, abs=0.1)
    assert of.damping_from_overshoot(of.overshoot_from_damping(zeta)) == pytest.approx(zeta)
    assert of.overshoot_from_damping(0.5) == pytest.approx(16.3, abs=0.05)


@pytest.mark.parametrize("overshoot", [0.0, -1.0, 100.0, float("nan")])
def test_pm_from_impossible_overshoot_fails(overshoot):
    with pytest.raises(FigureError):
        of.pm_from_overshoot(overshoot)


@pytest.mark.parametrize("zeta, edge", [(0.45, 1), (0.6, 1), (0.6, -1), (0.8, -1)])
def test_small_step_against_formulas(zeta, edge):
    time = np.linspace(0, 100e-9, 20001)
    vdiff = second_order(time, 10e-9, -0.01 * edge, 0.02 * edge, zeta, 100e6)
    figures = of.small_step(time, vdiff, 10e-9, 0.02, edge)
    print(f"small step zeta {zeta}, edge {edge}: {figures}")
    assert figures["overshoot_pct"] == pytest.approx(of.overshoot_from_damping(zeta), rel=1e-3)
    assert figures["pm_est_deg"] == pytest.approx(of.pm_from_damping(zeta), abs=0.05)


@pytest.mark.parametrize("case, says", [
    ("overdamped", "no overshoot"),
    ("too short", "still moves"),
    ("wrong edge", "for a falling"),
    ("half the step", "moves 10 mV"),
    ("step after record", "outside the record"),
    ("time back", "time does not rise"),
    ("nan", "not finite"),
])
def test_small_step_bad_record_fails(case, says):
    time = np.linspace(0, 100e-9, 20001)
    start, edge = 10e-9, 1
    vdiff = second_order(time, start, 0, 0.02, 1.5 if case == "overdamped" else 0.6, 100e6)
    if case == "too short":
        keep = time <= 20e-9
        time, vdiff = time[keep], vdiff[keep]
    elif case == "wrong edge":
        edge = -1
    elif case == "half the step":
        vdiff = vdiff / 2
    elif case == "step after record":
        start = 200e-9
    elif case == "time back":
        time[500] = time[499]
    elif case == "nan":
        vdiff[700] = np.nan
    with pytest.raises(FigureError, match=says):
        of.small_step(time, vdiff, start, 0.02, edge)


# Step: slew rate

def slewing(time, start, before, swing, slew, tau=0.0):
    """A ramp at slew V/s that hands over to an exponential of time constant tau, where the
    two have the same slope."""
    t = np.clip(time - start, 0, None)
    handover = slew * tau
    ramp_end = (abs(swing) - handover) / slew
    error = np.where(t < ramp_end, abs(swing) - slew * t,
                     handover * np.exp(-(t - ramp_end) / tau) if tau > 0 else 0.0)
    return before + np.sign(swing) * (abs(swing) - error)


def slewing_10_90(swing, slew, tau):
    handover = slew * tau
    t10 = 0.1 * swing / slew
    if handover >= 0.1 * swing:
        t90 = (swing - handover) / slew + tau * math.log(handover / (0.1 * swing))
    else:
        t90 = 0.9 * swing / slew
    return 0.8 * swing / (t90 - t10) / 1e6


@pytest.mark.parametrize("slew_p, slew_n, slower", [(60e6, 80e6, 60), (80e6, 60e6, 60),
                                                    (50.5e6, 70e6, 50.5), (70e6, 49.5e6, 49.5)])
@pytest.mark.parametrize("edge", [1, -1])
def test_large_step_takes_the_slower_output(slew_p, slew_n, slower, edge):
    time = np.linspace(0, 100e-9, 10001)
    voutp = slewing(time, 10e-9, 1.65 - 0.25 * edge, 0.5 * edge, slew_p)
    voutn = slewing(time, 10e-9, 1.65 + 0.25 * edge, -0.5 * edge, slew_n)
    figures = of.large_step(time, voutp, voutn, 10e-9, 1.0, edge)
    print(f"large step {slew_p / 1e6:g} and {slew_n / 1e6:g} V/us, edge {edge}: {figures}")
    assert figures["slew_v_per_us"] == pytest.approx(slower, rel=1e-6)
    assert (figures["slew_v_per_us"] >= 50) == (slower >= 50)


def test_large_step_with_linear_settling_reads_a_little_low():
    time = np.linspace(0, 100e-9, 20001)
    tau = 1.2e-9
    voutp = slewing(time, 10e-9, 1.4, 0.5, 50e6, tau)
    voutn = slewing(time, 10e-9, 1.9, -0.5, 50e6, tau)
    slew = of.large_step(time, voutp, voutn, 10e-9, 1.0, 1)["slew_v_per_us"]
    assert slew == pytest.approx(slewing_10_90(0.5, 50e6, tau), rel=1e-3)
    assert 45 < slew < 50


@pytest.mark.parametrize("case, says", [
    ("one output stuck", "voutn moves .* mV for a rising"),
    ("common mode moves", "differential output moves"),
    ("wrong edge", "voutp moves 500 mV for a falling"),
    ("not settled", "still moves"),
])
def test_large_step_bad_record_fails(case, says):
    time = np.linspace(0, 100e-9, 10001)
    voutp = slewing(time, 10e-9, 1.4, 0.5, 60e6)
    voutn = slewing(time, 10e-9, 1.9, -0.5, 60e6)
    edge = 1
    if case == "one output stuck":
        voutn = np.full_like(time, 1.9)
    elif case == "common mode moves":
        voutn = slewing(time, 10e-9, 1.9, -0.3, 60e6)
    elif case == "wrong edge":
        edge = -1
    elif case == "not settled":
        voutp = slewing(time, 10e-9, 1.4, 0.5, 5e6)
    with pytest.raises(FigureError, match=says):
        of.large_step(time, voutp, voutn, 10e-9, 1.0, edge)


# Step: the files

STEP_TXT = """small_time_s = 1e-08
small_size_v = 0.02
small_edge = rise
large_time_s = 1e-08
large_size_v = 1
large_edge = fall
"""


def write_step(folder: Path, params: str = STEP_TXT) -> None:
    time = np.linspace(0, 100e-9, 4001)
    (folder / "step.txt").write_text(params)
    write_wrdata(folder / "step_small.txt",
                 {"time": time, "vdiff": second_order(time, 10e-9, 0, 0.02, 0.6, 100e6)})
    write_wrdata(folder / "step_large.txt",
                 {"time": time, "voutp": slewing(time, 10e-9, 1.9, -0.5, 55e6),
                  "voutn": slewing(time, 10e-9, 1.4, 0.5, 65e6)})


def test_step_files_read_like_the_records(tmp_path):
    write_step(tmp_path)
    figures = of.step_figures(tmp_path)
    assert set(figures) == {"overshoot_pct", "pm_est_deg", "slew_v_per_us"}
    assert figures["overshoot_pct"] == pytest.approx(of.overshoot_from_damping(0.6), rel=1e-3)
    assert figures["pm_est_deg"] == pytest.approx(59.2, abs=0.1)
    assert figures["slew_v_per_us"] == pytest.approx(55, rel=1e-6)


@pytest.mark.parametrize("case, says", [
    ("no step.txt", "no file .*step.txt"),
    ("no small record", "no file .*step_small.txt"),
    ("no large record", "no file .*step_large.txt"),
    ("edge up", "small_edge = 'up' is neither rise nor fall"),
    ("suffix", "small_time_s = '10n' is not a number"),
    ("negative size", "large_size_v = '-1' must be above zero"),
    ("unknown key", "'large_rate = 3' is not one of"),
    ("key twice", "small_size_v given twice"),
    ("key missing", "no large_edge"),
    ("garbled record", "is not a row of numbers"),
])
def test_step_bad_files_fail(tmp_path, case, says):
    print(f"step files: {case}")
    params = STEP_TXT
    if case == "edge up":
        params = params.replace("small_edge = rise", "small_edge = up")
    elif case == "suffix":
        params = params.replace("small_time_s = 1e-08", "small_time_s = 10n")
    elif case == "negative size":
        params = params.replace("large_size_v = 1", "large_size_v = -1")
    elif case == "unknown key":
        params += "large_rate = 3\n"
    elif case == "key twice":
        params += "small_size_v = 0.02\n"
    elif case == "key missing":
        params = params.replace("large_edge = fall\n", "")
    write_step(tmp_path, params)
    if case == "no step.txt":
        (tmp_path / "step.txt").unlink()
    elif case == "no small record":
        (tmp_path / "step_small.txt").unlink()
    elif case == "no large record":
        (tmp_path / "step_large.txt").unlink()
    elif case == "garbled record":
        lines = (tmp_path / "step_large.txt").read_text().splitlines(keepends=True)
        lines[300] = lines[300][:20] + "#" + lines[300][21:]
        (tmp_path / "step_large.txt").write_text("".join(lines))
    with pytest.raises(FigureError, match=says):
        of.step_figures(tmp_path)


# Swing

def tanh_sweep(gain=1e4, limit=1.2, offset=0.0, sign=1.0, points=2001, span=400e-6):
    vin = np.linspace(-span, span, points)
    return vin, sign * limit * np.tanh(gain * (vin - offset) / limit)


def tanh_swing(gain, limit):
    """Range where gain sech^2 >= 3162: 2 limit sqrt(1 - 3162 / gain)."""
    return 2 * limit * math.sqrt(1 - of.SWING_GAIN / gain)


@pytest.mark.parametrize("gain, limit, offset, sign", [(1e4, 1.2, 0, 1), (1e4, 1.2, 20e-6, 1),
                                                       (1e4, 1.2, -20e-6, -1), (3e4, 0.9, 0, 1)])
def test_swing_against_formula(gain, limit, offset, sign):
    vin, vdiff = tanh_sweep(gain, limit, offset, sign)
    figures = of.swing_range(vin, vdiff)
    print(f"swing {gain:g} V/V, {limit} V, offset {offset * 1e6:g} uV: {figures}")
    assert figures["vdiff_pp_v"] == pytest.approx(tanh_swing(gain, limit), rel=2e-3)


@pytest.mark.parametrize("pp, over", [(1.47, True), (1.45, False)])
def test_swing_just_past_the_limit(pp, over):
    limit = pp / (2 * math.sqrt(1 - of.SWING_GAIN / 1e4))
    figures = of.swing_range(*tanh_sweep(1e4, limit, points=4001))
    assert figures["vdiff_pp_v"] == pytest.approx(pp, rel=1e-3)
    assert (figures["vdiff_pp_v"] >= 1.46) == over


def test_swing_reads_through_one_noisy_step_at_the_edge():
    """A single step whose difference the solver's noise lifts over the limit, just beyond the edge."""
    vin, vdiff = tanh_sweep(points=4001)
    clean = of.swing_range(vin, vdiff)["vdiff_pp_v"]
    slope = np.abs(np.diff(vdiff) / np.diff(vin))
    edge = int(np.nonzero(slope >= of.SWING_GAIN)[0][0])
    noisy = vdiff.copy()
    noisy[:edge - 2] -= 0.2 * (vdiff[edge - 2] - vdiff[edge - 3])
    assert np.abs(np.diff(noisy) / np.diff(vin))[edge - 3] >= of.SWING_GAIN
    assert of.swing_range(vin, noisy)["vdiff_pp_v"] == pytest.approx(clean, rel=2e-3)


@pytest.mark.parametrize("case, says", [
    ("low gain", "gain at balance is 69.54 dB"),
    ("narrow sweep", "at an end of the sweep"),
    ("second region", "not one interval"),
    ("never balanced", "never crosses zero"),
    ("balanced twice", "crosses zero 3 times"),
    ("coarse", "only 8 sweep steps"),
    ("falling vin", "vin does not rise"),
])
def test_swing_bad_sweep_fails(case, says):
    vin, vdiff = tanh_sweep()
    if case == "low gain":
        vin, vdiff = tanh_sweep(gain=3000)
    elif case == "narrow sweep":
        vin, vdiff = tanh_sweep(span=50e-6)
    elif case == "second region":
        vdiff = vdiff + 0.01 * np.tanh((vin - 300e-6) / 1e-7)
    elif case == "never balanced":
        vdiff = vdiff + 1.5
    elif case == "balanced twice":
        vdiff = vdiff - 3 * (vin / 400e-6) ** 3
    elif case == "coarse":
        vin, vdiff = tanh_sweep(points=21)
    elif case == "falling vin":
        vin, vdiff = vin[::-1], vdiff[::-1]
    with pytest.raises(FigureError, match=says):
        of.swing_range(vin, vdiff)


@pytest.mark.parametrize("case, says", [
    ("missing", "no file"),
    ("no vin", "no column vin"),
    ("garbled", "is not a row of numbers"),
    ("cut", "ends inside a line"),
])
def test_swing_bad_file_fails(tmp_path, case, says):
    vin, vdiff = tanh_sweep()
    path = write_wrdata(tmp_path / "swing.txt", {"v-sweep": vin, "vin": vin, "vdiff": vdiff})
    assert of.swing_figures(tmp_path)["vdiff_pp_v"] == pytest.approx(tanh_swing(1e4, 1.2), rel=2e-3)
    text = path.read_text()
    if case == "missing":
        path.unlink()
    elif case == "no vin":
        path.write_text(text.replace("vin", "vid", 1))
    elif case == "garbled":
        path.write_text(text.replace("e-04", "e-O4", 1))
    elif case == "cut":
        path.write_text(text[:-30])
    with pytest.raises(FigureError, match=says):
        of.swing_figures(tmp_path)


# Cross-check helpers

def test_cross_check_helpers():
    assert of.ugf_from_gm_mhz(1e-3, 1e-12) == pytest.approx(159.155, rel=1e-5)
    assert of.slew_from_tail_v_per_us(0.23e-3, 2.3e-12) == pytest.approx(50.0)
    assert of.pm_from_overshoot(of.overshoot_from_damping(0.6)) == pytest.approx(59.2, abs=0.1)


def test_post_functions_name_their_files():
    assert of.ac_figures.reads == ("ac.txt", "ac_dc.txt")
    assert of.step_figures.reads == ("step.txt", "step_small.txt", "step_large.txt")
    assert of.swing_figures.reads == ("swing.txt",)
    assert of.cm_loop_figures.reads == ("cmloop.txt", "cmloop_op.txt")


# Real ngspice runs of behavioural decks, written by the templates' own wrdata lines

def real_env(tmp_path: Path, **params: str) -> dict[str, str]:
    return corner_env(tmp_path, **{f"SIGNOFF_{name.upper()}": value for name, value in params.items()})


@pytest.mark.parametrize("sign", ["1", "-1"])
@pytest.mark.parametrize("slow", ["phi1", "phi2"])
def test_ngspice_ac_files_against_formulas(tmp_path, sign, slow):
    # The state with the lower second pole has the lower UGF and margin
    poles = {"phi1": 2.5e8, "phi2": 2.5e8}
    poles[slow] = 2e8
    figures = bench.run("ota_ac_twopole", real_env(tmp_path, sign=sign, pole_phi1=str(poles["phi1"]),
                                                   pole_phi2=str(poles["phi2"])), CASES)
    print(f"ngspice ac, sign {sign}, {slow} slower: {figures}")
    header = (tmp_path / "run" / "ac.txt").read_text().splitlines()[0].split()
    assert header == ["frequency", "hre_phi1", "him_phi1", "hre_phi2", "him_phi2"]
    check_close(figures, analytic(1e4, 1e4, 2e8), gain_db=1e-4, ugf_rel=1e-3, pm_deg=0.05)
    fast = {"phi1": "phi2", "phi2": "phi1"}[slow]
    assert figures[f"pm_{fast}_deg"] == pytest.approx(analytic(1e4, 1e4, 2.5e8)["pm_deg"], abs=0.05)
    assert figures["vocm_err_mv"] == pytest.approx(-0.2, abs=1e-6)


def test_ngspice_step_files_against_formulas(tmp_path):
    figures = bench.run("ota_step_model", real_env(tmp_path), CASES)
    print(f"ngspice step: {figures}")
    assert figures["overshoot_pct"] == pytest.approx(of.overshoot_from_damping(0.6), rel=2e-3)
    assert figures["pm_est_deg"] == pytest.approx(of.pm_from_damping(0.6), abs=0.1)
    # OUTN is the slower side: 100 uA into 2.3 pF against 115 uA
    assert figures["slew_v_per_us"] == pytest.approx(slewing_10_90(0.5, 100e-6 / 2.3e-12,
                                                                   2.3e-12 / 2e-3), rel=2e-3)


def test_ngspice_swing_file_against_formula(tmp_path):
    figures = bench.run("ota_swing_tanh", real_env(tmp_path), CASES)
    print(f"ngspice swing: {figures}")
    header = (tmp_path / "run" / "swing.txt").read_text().splitlines()[0].split()
    assert header == ["v-sweep", "vin", "vdiff"]
    assert figures["vdiff_pp_v"] == pytest.approx(tanh_swing(1e4, 1.2), rel=2e-3)


def test_ngspice_cmloop_bench_on_a_behavioural_ota(tmp_path):
    env = corner_env(tmp_path, header=".param vdd=3.3\n",
                     netlist=(CASES / "ota_cm_model.spice").read_text())
    figures = bench.run("ota_cmloop_model", env, CASES)
    print(f"ngspice cmloop: {figures}")
    for state in ("phi1", "phi2"):
        crossover, margin = exact_crossover(
            lambda f: of.return_ratio(*cm_model_two_port(np.atleast_1d(f), state))[0])
        print(f"  {state}: {crossover / 1e6:.3f} MHz, {margin:.3f} deg by the formula")
        assert figures[f"cm_ugf_{state}_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
        assert figures[f"cm_pm_{state}_deg"] == pytest.approx(margin, abs=0.05)
    # Cs in phi2 adds feedback and a pole through its switch, so phi2 is the worse state
    assert figures["cm_pm_deg"] == figures["cm_pm_phi2_deg"] < figures["cm_pm_phi1_deg"]


@pytest.mark.parametrize("ripple, over", [(9.9e-3, False), (10.1e-3, True)])
def test_ngspice_cmfb_ripple_of_a_square_common_mode(tmp_path, ripple, over):
    # The common mode steps with PHI1, which is high for 47.6 ns of the period and 0.2 ns each edge
    env = corner_env(tmp_path, header=f".param vdd=3.3\n.param ripple={ripple}\n",
                     netlist=(CASES / "ota_cm_square.spice").read_text())
    figures = bench.run("ota_cmfb_square", env, CASES)
    print(f"ngspice cmfb, {ripple * 1e3:g} mV steps: {figures}")
    assert figures["cm_pp_mv"] == pytest.approx(ripple * 1e3, rel=1e-4)
    assert figures["cm_err_mv"] == pytest.approx(ripple * 1e3 * 47.8 / 100, rel=1e-3)
    assert (figures["cm_pp_mv"] > 10) == over


# Settling time

def settling_record(tau: float, start: float = 10e-9, size: float = 0.02, points: int = 20001):
    time = np.linspace(0, 200e-9, points)
    value = np.where(time < start, 0.0, size * (1 - np.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("tolerance", [1e-2, 1e-3])
def test_settling_of_one_pole(tolerance):
    time, value = settling_record(2e-9)
    expected = 2.0 * math.log(1 / tolerance)
    assert of.settling_ns(time, value, 10e-9, 0.02, tolerance) == pytest.approx(expected, abs=0.05)


def test_settling_reads_the_slower_of_two_records_on_the_right_side():
    fast, slow = settling_record(1e-9), settling_record(3e-9)
    one = of.settling_ns(*fast, 10e-9, 0.02, 1e-3)
    two = of.settling_ns(*slow, 10e-9, 0.02, 1e-3)
    assert one < 7.0 < two


def test_settling_that_never_ends_fails():
    time, value = settling_record(2e-9)
    value = value + 1e-4 * np.sin(2 * math.pi * 1e8 * time)
    with pytest.raises(of.FigureError):
        of.settling_ns(time, value, 10e-9, 0.02, 1e-4)


# Supply drop

def write_supply(folder: Path, lines: list[str]) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "supply.txt").write_text("".join(line + "\n" for line in lines))
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_supply_takes_the_worst_piece_in_either_order(tmp_path, order):
    vdd = ["piece VDD VDD__a = 3.2990", "piece VDD VDD__b = 3.2950"][::order]
    vss = ["piece VSS VSS__a = 0.0020", "piece VSS VSS__b = 0.0005"][::order]
    figures = of.supply_figures(write_supply(tmp_path, ["port VDD = 3.3", "port VSS = 0", *vdd, *vss]))
    print(figures)
    assert figures["vdd_drop_mv"] == pytest.approx(5.0)
    assert figures["vss_rise_mv"] == pytest.approx(2.0)


def test_supply_reads_a_piece_over_its_port_as_no_drop(tmp_path):
    figures = of.supply_figures(write_supply(tmp_path, ["port VDD = 3.3", "port VSS = 0", "piece VDD VDD__a = 3.301",
                                                        "piece VDD VDD__b = 3.3", "piece VSS VSS__a = -0.001"]))
    assert figures["vdd_drop_mv"] == pytest.approx(0.0)
    assert figures["vss_rise_mv"] == pytest.approx(-1.0)


@pytest.mark.parametrize("lines, says", [
    ([], "no port VDD"),
    (["port VDD = 3.3", "port VSS = 0", "piece VSS VSS__a = 0"], "no piece of VDD"),
    (["port VDD = 3.3", "port VSS = 0", "piece VDD VDD__a = 3.2"], "no piece of VSS"),
    (["port VDD = 3.3", "port VDD = 3.3"], "port VDD given twice"),
    (["port VDD = 3.3", "port VSS = 0", "piece VDD VDD__a = 3.2", "piece VDD VDD__a = 3.2"], "given twice"),
    (["port VDD = 3.3", "port VSS = 0", "piece VDD VDD__a = nan"], "is not 'port NET = V'"),
    (["port VDD = 3.3", "port VSS = 0", "piece VDD VDD__a ="], "is not 'port NET = V'"),
    (["port VDD = 3.3", "port VSS = 0", "piece VCC VCC__a = 3.2"], "is not 'port NET = V'"),
    (["port VDD = 3.3", "garbled"], "is not 'port NET = V'"),
])
def test_supply_refuses_a_missing_or_garbled_file(tmp_path, lines, says):
    with pytest.raises(FigureError, match=says):
        of.supply_figures(write_supply(tmp_path, lines))


def test_supply_without_a_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no file"):
        of.supply_figures(tmp_path)


# The supply bench on a chain of known resistors: 0.25 mA through 20 Ohm and back through 8 Ohm
# is 5 mV and 2 mV by hand, and the well tied through 1 MOhm carries no current
def test_ngspice_supply_bench_on_a_chain_of_known_resistors(tmp_path):
    env = corner_env(tmp_path, header=".param vdd=3.3\n",
                     netlist=(BENCH_CASES / "ota_supply_chain.spice").read_text())
    figures = bench.run("supply", env)
    print(f"ngspice supply: {figures}")
    assert figures["vdd_drop_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vss_rise_mv"] == pytest.approx(2.0, rel=1e-3)


# Datasheet pictures from the ac bench's files

def write_ac_run(folder: Path, margins: dict[str, float], gds: Path | None = None) -> Path:
    """A run whose ac files at each corner give these phase margins in phi1, and phi2 4 deg more."""
    found = {}
    for corner, pm in margins.items():
        corner_folder = folder / "spec" / "ac" / corner
        corner_folder.mkdir(parents=True)
        shapes = {"phi1": design(80, 130e6, pm), "phi2": design(80, 125e6, pm + 4)}
        write_ac(corner_folder, **{state: two_pole(SWEEP, *shape) for state, shape in shapes.items()},
                 dc={state: shape[0] for state, shape in shapes.items()})
        found[corner] = of.ac_figures(corner_folder)["pm_deg"]
    return write_ota_run(folder, values={**OTA_VALUES, "phase_margin": found}, gds=gds)


@pytest.mark.parametrize("order", [1, -1])
def test_plot_takes_the_corner_of_least_margin(order):
    values = [{"row": "phase_margin", "where": corner, "value": str(pm), "unit": "deg", "netlist": "layout"}
              for corner, pm in [("tt", 80.0), ("ss_hot", 79.4), ("ff_cold", 79.5)]]
    values.append({"row": "phase_margin", "where": "sf", "value": "70", "unit": "deg", "netlist": "schematic"})
    print(f"ota_plots: least margin in order {order}")
    assert ota_plots.worst_margin_corner(values[::order]) == "ss_hot"


def test_plot_without_a_margin_fails():
    with pytest.raises(ota_plots.PlotError, match="no phase_margin value on the layout"):
        ota_plots.worst_margin_corner([{"row": "phase_margin", "where": "tt", "value": "80", "unit": "deg",
                                        "netlist": "schematic"}])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bode_reads_as_the_ac_bench(tmp_path, sign):
    shape = design(80, 130e6, 62)
    write_ac(tmp_path, phi1=two_pole(SWEEP, *shape, sign=sign), phi2=two_pole(SWEEP, *design(80, 120e6, 66), sign=sign),
             dc={"phi1": sign * shape[0], "phi2": sign * design(80, 120e6, 66)[0]})
    states = ota_plots.bode(tmp_path)
    figures = of.ac_figures(tmp_path)
    print(f"ota_plots: output sign {sign:+.0f}, margins {states['phi1']['pm_deg']:.2f} and {states['phi2']['pm_deg']:.2f} deg")
    for state in of.STATES:
        assert states[state]["pm_deg"] == figures[f"pm_{state}_deg"]
        assert states[state]["phase_deg"][0] == pytest.approx(0, abs=0.01)
        ugf = np.interp(math.log10(states[state]["ugf_mhz"] * 1e6), np.log10(SWEEP), states[state]["phase_deg"])
        assert 180 + ugf == pytest.approx(states[state]["pm_deg"], abs=0.05)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_bode_of_a_bad_file_fails(tmp_path, case):
    write_ac(tmp_path)
    if case == "missing":
        (tmp_path / "ac.txt").unlink()
    else:
        (tmp_path / "ac.txt").write_text(" frequency hre_phi1\n1 2\n")
    with pytest.raises(ota_plots.PlotError):
        ota_plots.bode(tmp_path)


@pytest.mark.parametrize("margins", [{"tt": 62.0, "ss_hot": 58.0}, {"tt": 58.0, "ss_hot": 62.0}])
def test_bode_plot_is_the_same_from_the_same_run(tmp_path, margins):
    run = write_ac_run(tmp_path / "run", margins)
    print(f"ota_plots: Bode plot of margins {margins}")
    first = ota_plots.write_bode(tmp_path / "first", run, "commit 0123456789ab").read_bytes()
    second = ota_plots.write_bode(tmp_path / "second", run, "commit 0123456789ab").read_bytes()
    assert first.startswith(b"\x89PNG") and first == second


@pytest.mark.parametrize("shift, ok", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_bode_plot_refuses_files_of_another_run(tmp_path, shift, ok):
    run = write_ac_run(tmp_path / "run", {"tt": 62.0, "ss_hot": 58.0})
    table = run / "spec" / "values.csv"
    line = next(line for line in table.read_text().splitlines() if line.startswith("phase_margin,ss_hot,"))
    pm = float(line.split(",")[2])
    table.write_text(table.read_text().replace(line, line.replace(repr(pm), repr(pm + shift))))
    print(f"ota_plots: the run's margin {shift:+.3f} deg off its files")
    if ok:
        assert ota_plots.write_bode(tmp_path / "img", run).is_file()
        return
    with pytest.raises(ota_plots.PlotError, match="not this run's"):
        ota_plots.write_bode(tmp_path / "img", run)


def test_bode_plot_refuses_a_failed_run(tmp_path):
    run = write_ac_run(tmp_path / "run", {"tt": 62.0})
    report = (run / "report.json").read_text().replace('"verdict": "OPEN"', '"verdict": "FAIL"')
    (run / "report.json").write_text(report)
    with pytest.raises(DatasheetError, match="verdict FAIL"):
        ota_plots.write_bode(tmp_path / "img", run)


def test_layout_picture_of_the_signed_off_gds(tmp_path):
    gds = write_gds(tmp_path / "build" / "gds" / "ota.gds")
    run = write_ota_run(tmp_path / "run", gds=gds)
    print("ota_plots: layout picture of a 10 by 12 um cell")
    first = ota_plots.write_layout(tmp_path / "first", run, gds, "commit 0123456789ab").read_bytes()
    second = ota_plots.write_layout(tmp_path / "second", run, gds, "commit 0123456789ab").read_bytes()
    assert first.startswith(b"\x89PNG") and first == second

    # Refuse a layout that the run did not read
    write_gds(gds, width=11.0)
    with pytest.raises(ota_plots.PlotError, match="not the layout that the run read"):
        ota_plots.write_layout(tmp_path / "third", run, gds)
    gds.unlink()
    with pytest.raises(ota_plots.PlotError, match="can't read the layout"):
        ota_plots.write_layout(tmp_path / "third", run, gds)
