"""A-DQS model tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import vocm
from withhold import adqs
from withhold.adqs import AdqsError, Timing, compare, line_table, model, read_held, stimulus

CASES = Path(__file__).resolve().parent / "cases" / "adqs"
A = adqs.AMPLITUDE
MHZ = 1e6


def hold_db(frequency: float) -> float:
    """20 log10(sin(pi f T) / (pi f T)), the zero-order hold's attenuation."""
    x = math.pi * frequency * adqs.T
    return 20 * math.log10(abs(math.sin(x) / x))


# The architecture's table of the sampling sequence, n = 0 to 3, as (I takes, Q takes)
TABLE = {
    "forward": [("+xI", "+xQ"), ("-xQ", "+xI"), ("-xI", "-xQ"), ("+xQ", "-xI")],
    "backward": [("+xI", "+xQ"), ("+xQ", "-xI"), ("-xI", "-xQ"), ("-xQ", "+xI")],
    "baseband": [("+xI", "+xQ")] * 4,
    "reserved": [("+xI", "+xQ")] * 4,
}


@pytest.mark.parametrize("mode", sorted(TABLE))
def test_sequence_follows_the_table(mode):
    assert adqs.sequence_table(mode) == TABLE[mode]


def test_mode_words():
    assert adqs.MODES == {"baseband": (0, 0), "forward": (0, 1), "backward": (1, 0), "reserved": (1, 1)}


def test_sequence_repeats_every_frame():
    for mode in ("forward", "backward"):
        assert [adqs.selector(mode, n) for n in range(4, 8)] == [adqs.selector(mode, n) for n in range(4)]


# Line tables against eq. 7 by hand. With x = xI + j xQ, eq. 7 reads y(n) = x(n) exp(+-j n pi/2),
# so the record is x shifted by +fs/4 (forward) or -fs/4 (backward). The real tone gives
# x = (1 + j) A cos(w0 t), a line of magnitude A/sqrt(2) at each of +-1 MHz; the quadrature tone
# gives x = A exp(j w0 t), one line of magnitude A at +1 MHz. Sampling at 10 MHz repeats each line
# every 10 MHz, and the hold weighs the line at f by sinc(f T).
HAND = {
    ("forward", "real"): ({1.5, 3.5, -6.5, -8.5}, A / math.sqrt(2)),
    ("backward", "real"): ({-1.5, -3.5, 6.5, 8.5}, A / math.sqrt(2)),
    ("forward", "quadrature"): ({3.5, -6.5}, A),
    ("backward", "quadrature"): ({-1.5, 8.5}, A),
    ("baseband", "real"): ({1.0, -1.0, 9.0, -9.0}, A / math.sqrt(2)),
    ("baseband", "quadrature"): ({1.0, -9.0}, A),
}


@pytest.mark.parametrize("mode, kind", sorted(HAND))
def test_line_table_against_hand(mode, kind):
    kept, magnitude = HAND[(mode, kind)]
    table = line_table(mode, kind)
    print(adqs.format_table(table))
    assert {place / MHZ for place in table.kept} == kept
    shifted = mode != "baseband"
    assert {place / MHZ for place in table.levels} == ({1.5, 3.5, 6.5, 8.5, -1.5, -3.5, -6.5, -8.5} if shifted
                                                        else {1.0, 9.0, -1.0, -9.0})
    for place in table.kept:
        assert table.levels[place] == pytest.approx(20 * math.log10(magnitude) + hold_db(place), abs=0.01)
    for place in table.cancelled:
        assert table.levels[place] < max(table.levels.values()) - 200


def test_one_line_against_the_hold_attenuation():
    """The -8.5 MHz line of the real tone, forward, sits sinc(0.85) under the unheld line."""
    table = line_table("forward", "real")
    by_hand = 20 * math.log10(math.sin(math.pi * 0.85) / (math.pi * 0.85))
    assert by_hand == pytest.approx(-15.39, abs=0.01)
    assert table.levels[-8.5 * MHZ] - 20 * math.log10(A / math.sqrt(2)) == pytest.approx(by_hand, abs=0.01)


def test_forward_and_backward_cancel_opposite_sides():
    forward, backward = line_table("forward", "real"), line_table("backward", "real")
    assert sorted(forward.cancelled) == sorted(-place for place in backward.cancelled)
    assert all(place in forward.kept for place in (-6.5 * MHZ, -8.5 * MHZ))
    assert all(place in backward.kept for place in (6.5 * MHZ, 8.5 * MHZ))


# Wrong selector tables that the comparison must fail

def run_table(selector, kind, samples=adqs.SAMPLES):
    x_i, x_q = stimulus(kind, samples)
    y_i, y_q = np.empty(samples), np.empty(samples)
    for n in range(samples):
        (a_i, b_i), (a_q, b_q) = selector(n)
        y_i[n] = a_i * x_i[n] + b_i * x_q[n]
        y_q[n] = a_q * x_i[n] + b_q * x_q[n]
    return y_i, y_q


def swapped(mode):
    return lambda n: adqs.selector(mode, n)[::-1]


def own_input_only(mode):
    def selector(n):
        (a_i, b_i), (a_q, b_q) = adqs.selector(mode, n)
        return (a_i + b_i, 0), (0, a_q + b_q)
    return selector


def sign_flipped_at_1(mode):
    def selector(n):
        (a_i, b_i), q = adqs.selector(mode, n)
        return ((-a_i, -b_i), q) if n % 4 == 1 else ((a_i, b_i), q)
    return selector


@pytest.mark.parametrize("mode", ["forward", "backward"])
@pytest.mark.parametrize("wrong, kinds", [(swapped, ("real", "quadrature")),
                                          (own_input_only, ("quadrature",)),
                                          (sign_flipped_at_1, ("real", "quadrature"))])
def test_wrong_tables_fail(mode, wrong, kinds):
    for kind in kinds:
        result = compare(*run_table(wrong(mode), kind), mode, kind)
        print(f"{wrong.__name__} {mode} {kind}: {result.max_dev_db:.2f} dB, {result.image_dbc:.1f} dBc")
        assert result.misses(), f"{wrong.__name__} passed the {kind} tone in {mode}"


@pytest.mark.parametrize("mode", ["forward", "backward"])
def test_real_tone_alone_cannot_tell_own_input_only(mode):
    """Why the quadrature tone is needed: with xI = xQ this wrong decoder looks right."""
    result = compare(*run_table(own_input_only(mode), "real"), mode, "real")
    assert not result.misses()


@pytest.mark.parametrize("mode, kind", sorted(HAND))
def test_model_passes_itself(mode, kind):
    result = compare(*model(*stimulus(kind), mode), mode, kind)
    assert result.max_dev_db < 1e-9
    if (mode, kind) == ("baseband", "real"):
        assert result.image_dbc is None and not result.images
    else:
        assert result.image_dbc < -200


@pytest.mark.parametrize("mode, y_i, y_q", [
    ("forward", [0.5, 0.5, -0.5, -0.5], [-0.5, 0.5, 0.5, -0.5]),
    ("backward", [0.5, -0.5, -0.5, 0.5], [-0.5, -0.5, 0.5, 0.5]),
    ("baseband", [0.5] * 4, [-0.5] * 4),
])
def test_model_sample_by_sample(mode, y_i, y_q):
    """+500 mV on I and -500 mV on Q, as the held bench drives them."""
    found = model([0.5] * 4, [-0.5] * 4, mode)
    assert list(found[0]) == y_i and list(found[1]) == y_q


@pytest.mark.parametrize("kind", adqs.STIMULI)
def test_comparison_cannot_see_a_rotation(kind):
    """Line magnitudes only: these wiring and framing errors are the held bench's sign_errors and
    frame_slip rows to catch, never the spectrum comparison's."""
    y_i, y_q = model(*stimulus(kind), "forward")
    x_i, x_q = stimulus(kind, adqs.SAMPLES + 1)
    late = model(x_i, x_q, "forward")
    for wrong in ((-y_i, -y_q), (-y_q, y_i), (late[0][1:], late[1][1:])):
        assert not compare(*wrong, "forward", kind).misses()


# Limits: a case just past each one, and one just inside

def test_max_dev_just_past_and_inside_the_limit():
    y_i, y_q = model(*stimulus("real"), "forward")
    for gain_db, fails in ((1.01, True), (0.99, False), (-1.01, True), (-0.99, False)):
        scale = 10 ** (gain_db / 20)
        result = compare(y_i * scale, y_q * scale, "forward", "real")
        assert result.max_dev_db == pytest.approx(abs(gain_db), abs=1e-6)
        assert bool(result.misses()) is fails, f"{gain_db} dB"


def add_line(y_i, y_q, frequency, amplitude, phase=0.0):
    """Add a discrete line exp(j 2 pi f n T) of the given complex amplitude before the hold."""
    n = np.arange(len(y_i))
    line = amplitude * np.exp(1j * (2 * math.pi * frequency * adqs.T * n + phase))
    return y_i + line.real, y_q + line.imag


def image_of(dbc, y_i, y_q, at):
    """Held amplitude that puts the line at `at` dbc under the strongest kept line."""
    strongest = max(adqs.line_levels(y_i, y_q, adqs.lines("forward")).values())
    return 10 ** ((strongest + dbc) / 20) / 10 ** (hold_db(at) / 20)


def test_image_just_past_and_inside_the_limit():
    y_i, y_q = model(*stimulus("real"), "forward")
    for dbc, fails in ((-39.9, True), (-40.1, False)):
        result = compare(*add_line(y_i, y_q, -1.5 * MHZ, image_of(dbc, y_i, y_q, -1.5 * MHZ)), "forward", "real")
        assert result.image_dbc == pytest.approx(dbc, abs=0.01)
        assert bool(result.misses()) is fails, f"{dbc} dBc"


def test_ideal_limits_just_past_and_inside():
    y_i, y_q = model(*stimulus("real"), "forward")
    for gain_db, fails in ((0.101, True), (0.099, False)):
        scale = 10 ** (gain_db / 20)
        result = compare(y_i * scale, y_q * scale, "forward", "real")
        assert bool(result.misses(adqs.IDEAL_MAX_DEV_DB, adqs.IDEAL_IMAGE_DBC)) is fails, f"{gain_db} dB"
    for dbc, fails in ((-79.9, True), (-80.1, False)):
        result = compare(*add_line(y_i, y_q, -1.5 * MHZ, image_of(dbc, y_i, y_q, -1.5 * MHZ)), "forward", "real")
        assert result.image_dbc == pytest.approx(dbc, abs=0.01)
        assert bool(result.misses(adqs.IDEAL_MAX_DEV_DB, adqs.IDEAL_IMAGE_DBC)) is fails, f"{dbc} dBc"


@pytest.mark.parametrize("first, second", [(-50.0, -45.0), (-45.0, -50.0)])
def test_strongest_image_is_taken_in_either_order(first, second):
    y_i, y_q = model(*stimulus("real"), "forward")
    y_i, y_q = add_line(y_i, y_q, -1.5 * MHZ, image_of(first, y_i, y_q, -1.5 * MHZ))
    y_i, y_q = add_line(y_i, y_q, -3.5 * MHZ, image_of(second, y_i, y_q, -3.5 * MHZ))
    assert compare(y_i, y_q, "forward", "real").image_dbc == pytest.approx(-45.0, abs=0.05)


def scale_component(y_i, y_q, frequency, gain_db):
    """Scale the discrete component at `frequency` (and so every line it makes) by gain_db."""
    n = np.arange(len(y_i))
    y = y_i + 1j * y_q
    basis = np.exp(2j * math.pi * frequency * adqs.T * n)
    component = np.vdot(basis, y) / len(y)
    y = y + (10 ** (gain_db / 20) - 1) * component * basis
    return y.real, y.imag


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_deviation_is_taken_in_either_order(first, second):
    y_i, y_q = model(*stimulus("real"), "forward")
    y_i, y_q = scale_component(y_i, y_q, 1.5 * MHZ, first)
    y_i, y_q = scale_component(y_i, y_q, 3.5 * MHZ, -second)
    result = compare(y_i, y_q, "forward", "real")
    assert result.max_dev_db == pytest.approx(0.8, abs=1e-6)
    assert result.deviations[1.5 * MHZ] == pytest.approx(first, abs=1e-6)
    assert result.deviations[-6.5 * MHZ] == pytest.approx(-second, abs=1e-6)


# Bad input

def test_bad_mode_stimulus_and_record_fail():
    with pytest.raises(AdqsError, match="mode: 'nokit'"):
        line_table("nokit", "real")
    with pytest.raises(AdqsError, match="stimulus: 'square'"):
        stimulus("square")
    with pytest.raises(AdqsError, match="one length"):
        compare(np.zeros(20), np.zeros(19), "forward", "real")
    with pytest.raises(AdqsError, match="finite"):
        compare(np.full(20, np.nan), np.zeros(20), "forward", "real")
    with pytest.raises(AdqsError, match="falls on no bin"):
        compare(*model(*stimulus("real", 19), "forward"), "forward", "real")


# Held-value reader

def staircase(path: Path, timing: Timing, periods: int, end: float | None = None, raw: bool = False):
    """Outputs whose value names the phase: y_I = n + 0.2 in phi2 of period n, y_Q = -(n + 0.1)
    in phi1 of period n, and other values elsewhere, so a read at a wrong edge shows."""
    time = np.arange(0.0, end if end is not None else timing.start + periods * timing.period, 0.5e-9)
    offset = (time - timing.start) % timing.period
    index = np.floor((time - timing.start) / timing.period)
    in_phi1 = offset < timing.phi1_end
    in_phi2 = (offset >= timing.period / 2) & (offset < timing.phi2_end)
    y_i = np.where(in_phi2, index + 0.2, 99.0)
    y_q = np.where(in_phi1, -(index + 0.1), -99.0)
    common = vocm()
    columns = [time, common + y_i / 2, common - y_i / 2, common + y_q / 2, common - y_q / 2]
    names = ["time", "v(outip)", "v(outin)", "v(outqp)", "v(outqn)"]
    if raw:
        lines = ["Title: staircase", "Plotname: Transient Analysis", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
        lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
        lines.append("Values:")
        for point in range(len(time)):
            lines.append(f" {point}\t{columns[0][point]:.9e}")
            lines += [f"\t{column[point]:.9e}" for column in columns[1:]]
        path.write_text("\n".join(lines) + "\n")
    else:
        rows = [" ".join(names)] + [" ".join(f"{column[k]:.9e}" for column in columns) for k in range(len(time))]
        path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("raw", [False, True])
def test_reader_takes_the_end_of_phi2_for_i_and_of_the_next_phi1_for_q(tmp_path, raw):
    timing = Timing(start=20e-9)
    path = tmp_path / ("stairs.raw" if raw else "stairs.txt")
    staircase(path, timing, 8, raw=raw)
    y_i, y_q = read_held(path, timing, 6)
    assert list(np.round(y_i, 6)) == [n + 0.2 for n in range(6)]
    assert list(np.round(y_q, 6)) == [-(n + 1 + 0.1) for n in range(6)]


def test_record_starting_late_fails(tmp_path):
    timing = Timing(start=-100e-9)
    path = tmp_path / "late.txt"
    staircase(path, Timing(), 8)
    with pytest.raises(AdqsError, match="must cover"):
        read_held(path, timing, 4)


def test_coarse_record_fails(tmp_path):
    """Points 12 ns apart would blend values across phase edges."""
    timing = Timing()
    fine = tmp_path / "fine.txt"
    staircase(fine, timing, 8)
    rows = fine.read_text().splitlines()
    coarse = tmp_path / "coarse.txt"
    coarse.write_text("\n".join([rows[0]] + rows[1::24]) + "\n")
    with pytest.raises(AdqsError, match="blend across a phase edge"):
        read_held(coarse, timing, 4)


def test_cut_last_line_fails(tmp_path):
    path = tmp_path / "cut.txt"
    staircase(path, Timing(), 8)
    path.write_text(path.read_text()[:-5])
    with pytest.raises(AdqsError, match="ends inside a line"):
        read_held(path, Timing(), 4)


def test_truncated_record_fails(tmp_path):
    timing = Timing()
    path = tmp_path / "short.txt"
    staircase(path, timing, 8, end=timing.read_q(5) - 1e-9)
    with pytest.raises(AdqsError, match="must cover"):
        read_held(path, timing, 6)
    assert len(read_held(path, timing, 5)[0]) == 5


@pytest.mark.parametrize("case, says", [
    ("missing.txt", "no file"),
    ("empty.txt", "is empty"),
    ("no_header.txt", "wr_vecnames"),
    ("two_scales.txt", "wr_singlescale"),
    ("garbled.txt", "not a row of numbers"),
    ("short_row.txt", "values for 5 columns"),
    ("header_only.txt", "holds 0 rows"),
    ("nan.txt", "not finite"),
    ("time_back.txt", "does not rise"),
    ("no_q.txt", r"no vector v\(outqp\)"),
    ("binary.raw", "binary raw"),
    ("cut.raw", "values for"),
    ("no_values.raw", "no Variables and Values"),
    ("skipped_point.raw", "point 1 is numbered '2'"),
    ("empty.raw", "empty file"),
    ("no_points.raw", r"no points \(No\. Points: 0\)"),
    ("one_word_variable.raw", r"Variables line 'v\(outin\)' needs index, name and type"),
])
def test_bad_transient_fails(case, says):
    with pytest.raises(AdqsError, match=says):
        read_held(CASES / case, Timing(), 2)


# Ideal S/H pair in ngspice against the model

@pytest.mark.parametrize("mode", ["forward", "backward", "baseband"])
@pytest.mark.parametrize("kind", adqs.STIMULI)
def test_ideal_sh_matches_the_model(tmp_path, mode, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the ideal S/H cross-check needs it")
    result = compare(*adqs.simulate_ideal(mode, kind, tmp_path), mode, kind)
    print(f"ideal {mode} {kind}: max_dev_db {result.max_dev_db:.2e}, image_dbc {result.image_dbc}")
    assert not result.misses(adqs.IDEAL_MAX_DEV_DB, adqs.IDEAL_IMAGE_DBC)
    assert (result.image_dbc is None) == ((mode, kind) == ("baseband", "real"))


@pytest.mark.parametrize("kind", adqs.STIMULI)
def test_ideal_sh_read_at_the_wrong_phase_fails(tmp_path, kind):
    """Q read at the end of phi2 of period n, or I at the end of phi1, must miss the model,
    because the deck's outputs change with the phase as the stages' do."""
    timing = Timing()
    adqs.simulate_ideal("forward", kind, tmp_path)
    vectors = adqs.read_transient(tmp_path / f"held_forward_{kind}.txt")
    time = vectors["time"]

    def read(positive, negative, instants):
        return np.interp(instants, time, vectors[positive]) - np.interp(instants, time, vectors[negative])

    n = np.arange(adqs.SAMPLES)
    right_i = read("v(outip)", "v(outin)", [timing.read_i(k) for k in n])
    right_q = read("v(outqp)", "v(outqn)", [timing.read_q(k) for k in n])
    q_in_phi2 = read("v(outqp)", "v(outqn)", [timing.read_i(k) for k in n])
    i_in_phi1 = read("v(outip)", "v(outin)", [timing.read_q(k) - timing.period for k in n])
    assert compare(right_i, q_in_phi2, "forward", kind).misses()
    assert compare(i_in_phi1, right_q, "forward", kind).misses()


def test_ideal_sh_through_a_raw_file(tmp_path):
    result = compare(*adqs.simulate_ideal("backward", "quadrature", tmp_path, raw=True), "backward", "quadrature")
    assert not result.misses(adqs.IDEAL_MAX_DEV_DB, adqs.IDEAL_IMAGE_DBC)
    assert result.image_dbc is not None


def test_ideal_sh_with_a_wrong_sign_is_caught(tmp_path):
    """The cross-check can fail: the ideal bench with I's sign turned round at n = 1 and 3."""
    text = adqs.render_ideal("forward", "real")
    assert "BSELI seli 0 V = v(xi)*v(cosn) - sign*v(xq)*v(sinn)" in text
    deck = tmp_path / "wrong.sp"
    deck.write_text(text.replace("BSELI seli 0 V = v(xi)*v(cosn) - sign*v(xq)*v(sinn)",
                                 "BSELI seli 0 V = v(xi)*v(cosn) + sign*v(xq)*v(sinn)"))
    import subprocess
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True, timeout=600)
    result = compare(*read_held(tmp_path / "held.txt", Timing(), adqs.SAMPLES), "forward", "real")
    assert result.misses()


def test_plots_are_written(tmp_path, capsys):
    from withhold import adqs_plots

    assert adqs_plots.main([str(tmp_path)]) == 0
    names = [f"adqs_{mode}_{kind}.png" for mode in ("forward", "backward", "baseband") for kind in adqs.STIMULI]
    assert capsys.readouterr().out.split() == [str(tmp_path / name) for name in names]
    assert all((tmp_path / name).read_bytes().startswith(b"\x89PNG") for name in names)


def test_the_model_imports_no_plots():
    """withhold.adqs_plots imports withhold.adqs, never the reverse."""
    assert "adqs_plots" not in Path(adqs.__file__).read_text()
    with pytest.raises(SystemExit):
        adqs.main(["plots", "docs/img"])


def skewed(kind, mode, gain_q=1.0, delay_q=0.0):
    """The model fed with x_Q through a path of another gain or sampled later than x_I."""
    n = np.arange(adqs.SAMPLES)
    phase = 2 * math.pi * adqs.F0 * (n * adqs.T + delay_q)
    x_i = stimulus(kind)[0]
    x_q = gain_q * A * (np.cos(phase) if kind == "real" else np.sin(phase))
    return model(x_i, x_q, mode)


@pytest.mark.parametrize("mode", ["forward", "backward"])
def test_input_side_iq_errors_need_the_quadrature_tone(mode):
    """A 5 % gain error or a sampling skew on the Q input moves only the common level of the
    real tone, never its cancelled lines; the quadrature tone shows both as images."""
    for gain, delay in ((1.05, 0.0), (1.0, 30e-9)):
        real = compare(*skewed("real", mode, gain, delay), mode, "real")
        quadrature = compare(*skewed("quadrature", mode, gain, delay), mode, "quadrature")
        print(f"{mode}, Q gain {gain}, Q delay {delay * 1e9:g} ns: real {real.max_dev_db:.2f} dB "
              f"{real.image_dbc:.0f} dBc, quadrature {quadrature.max_dev_db:.2f} dB {quadrature.image_dbc:.1f} dBc")
        assert not real.misses()
        assert quadrature.misses()


@pytest.mark.parametrize("mode, delay, image", [("forward", 3e-9, -39.0), ("backward", 3e-9, -42.0),
                                                ("backward", 10e-9, -31.6)])
def test_smallest_skew_the_quadrature_tone_sees(mode, delay, image):
    """Where the -40 dBc limit falls for a skew between the I and Q sampling edges."""
    result = compare(*skewed("quadrature", mode, 1.0, delay), mode, "quadrature")
    print(f"{mode}, Q {delay * 1e9:g} ns late: {result.image_dbc:.1f} dBc")
    assert result.image_dbc == pytest.approx(image, abs=0.1)
