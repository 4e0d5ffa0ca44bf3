# A-DQS study: the eq. 7 model and its line tables

The S/H pair samples the complex IF signal x = x_I + j x_Q at fs = 10 MHz (T = 100 ns). In
forward and backward mode each S/H takes, at sample n, either input, straight or crossed, so
that the pair's output y = y_I + j y_Q follows eq. 7 of "A Low-IF/Zero-IF Reconfigurable
Receiver with Two-Step Channel Selection Technique" (section 2.1). Written with complex
numbers, eq. 7 is y(n) = x(n) exp(+-j n pi/2), upper sign forward and lower sign backward: the
complex spectrum moves by +fs/4 or -fs/4 (2.5 MHz). Baseband mode samples each input plainly.

`withhold/adqs.py` holds the model. It samples x_I and x_Q at nT, applies eq. 7, holds y_I(n)
and y_Q(n) for T each on a common time base, and takes the spectrum of the held y_I + j y_Q over
the record. A record is 20 samples, the joint period of a 1 MHz tone and the 4-sample sequence,
so every line falls on a bin (0.5 MHz apart). The same code will compare the circuit's held
values with the model once the `spectrum` bench of `sh_pair` exists.

## Sampling sequence

`adqs.selector(mode, n)` derives the coefficients of x_I and x_Q from eq. 7. The test
`test_sequence_follows_the_table` holds them to the architecture's table:

| mode | MODE1 MODE0 | n = 0 (I, Q) | n = 1 | n = 2 | n = 3 |
|---|---|---|---|---|---|
| forward | 0 1 | +xI, +xQ | -xQ, +xI | -xI, -xQ | +xQ, -xI |
| backward | 1 0 | +xI, +xQ | +xQ, -xI | -xI, -xQ | -xQ, +xI |
| baseband | 0 0 | +xI, +xQ | +xI, +xQ | +xI, +xQ | +xI, +xQ |
| reserved | 1 1 | as baseband | | | |

## Line tables

Two stimuli are used, each 400 mV differential peak at 1 MHz:

- (a) the real tone on both inputs, x = (1 + j) A cos(w0 t), which has a line of A/sqrt(2) at
  each of +1 and -1 MHz;
- (b) the quadrature tone, cos on I and sin on Q, x = A exp(j w0 t), one line of A at +1 MHz.

The shift moves each line by 2.5 MHz, sampling repeats it every 10 MHz, and the hold weighs
the line at f by sinc(f T). A line is kept when the model puts it within 100 dB of the
strongest line, and cancelled otherwise. The model's cancelled lines lie under -300 dBV, at the
floor of double precision. Levels are in dBV, from `python3 -m withhold.adqs tables`:

| line (MHz) | forward (a) | backward (a) | forward (b) | backward (b) |
|---|---|---|---|---|
| -8.5 | -26.359 | cancelled | cancelled | cancelled |
| -6.5 | -18.173 | cancelled | -15.162 | cancelled |
| -3.5 | cancelled | -12.796 | cancelled | cancelled |
| -1.5 | cancelled | -11.293 | cancelled | -8.283 |
| +1.5 | -11.293 | cancelled | cancelled | cancelled |
| +3.5 | -12.796 | cancelled | -9.786 | cancelled |
| +6.5 | cancelled | -18.173 | cancelled | cancelled |
| +8.5 | cancelled | -26.359 | cancelled | -23.349 |

In baseband the real tone keeps +-1 MHz at -11.112 dBV and +-9 MHz at -30.197 dBV, and the
quadrature tone keeps +1 MHz (-8.102 dBV) and -9 MHz (-27.187 dBV).

The test `test_line_table_against_hand` checks every kept level against
20 log10(magnitude) + 20 log10(sin(pi f T)/(pi f T)) within 0.01 dB, and every cancelled line at
least 200 dB under the strongest. The -8.5 MHz line of (a), forward, sits 15.39 dB under the
unheld line, which is the hold attenuation of sinc(0.85).

![forward, real tone](img/adqs_forward_real.png)
![backward, real tone](img/adqs_backward_real.png)
![forward, quadrature tone](img/adqs_forward_quadrature.png)
![backward, quadrature tone](img/adqs_backward_quadrature.png)
![baseband, real tone](img/adqs_baseband_real.png)
![baseband, quadrature tone](img/adqs_baseband_quadrature.png)

Each plot is made by `python3 -m withhold.adqs_plots docs/img` (withhold/adqs_plots.py), which
draws the model's lines, the sinc envelope of the hold and every line of the ideal S/H pair
below, clipped at -120 dBV. The command stops with an error if the ideal pair misses the model.

## What the papers say, and how the model reads it

"A Low-IF/Zero-IF Reconfigurable Receiver with Two-Step Channel Selection Technique",
section 2.1, gives the sampling functions (eq. 4), their Fourier coefficients (eq. 5 and 6) and
the sampled output (eq. 7), with the upper sign for forward and the lower sign for backward
shifting. Its section 4 shows one A-DQS simulation with a 1 MHz tone at fs = 10 MHz and places
the two shifted tones at 1 + 2.5 MHz and -1 + 2.5 MHz, repeated every multiple of fs and
weighed by the S/H's sinc. The model's forward table (a) holds exactly these lines: +3.5 and
+1.5 MHz, and -6.5 and -8.5 MHz, which are the same two tones one fs lower.

"A Programmable Switched-Capacitor A-DQS Frequency Downconverter for Two-Step Channel
Selection Wireless Receiver", section 4, shows the forward shift. In the spectrum of each
channel alone it finds replicas at multiples of 1.5, 3.5, 6.5 and 8.5 MHz, and in the complex
spectrum it reports the replicas near 6.5 and 8.5 MHz cancelled by the quadrature between I and
Q.

The two statements agree only if "plus and minus 6.5 and 8.5 MHz" is read one side at a time.
Each channel alone is real, so its spectrum is symmetric and holds all eight lines. In the
complex spectrum, forward mode cancels +6.5 and +8.5 MHz (with -1.5 and -3.5 MHz) and keeps
-6.5 and -8.5 MHz, which are the aliases of the kept +3.5 and +1.5 MHz lines and so cannot
vanish. Backward mode cancels -6.5 and -8.5 MHz and keeps +6.5 and +8.5 MHz. The specification
rows spectrum_match and image_cancel therefore follow the model's tables above: every kept line
within 1 dB of the model, and the strongest cancelled line at least 40 dB under the strongest
kept line.

## Comparison

`adqs.compare(y_i, y_q, mode, stimulus)` takes a measured pair of held sequences and gives:

| figure | meaning |
|---|---|
| max_dev_db | the worst deviation, in dB, of a kept line from the model |
| image_dbc | the strongest cancelled line against the strongest kept line, in dBc (none in baseband with the real tone, which cancels nothing) |

Both figures compare line magnitudes, as the rows define them. A constant rotation of
y_I + j y_Q moves no magnitude, so both outputs inverted, I and Q wired as -y_Q and +y_I, or a
record that starts at another n mod 4 pass the comparison
(`test_comparison_cannot_see_a_rotation`). An offset puts no line on the table either. The
held bench's own rows sign_errors and frame_slip and the held-value rows catch those errors.

Deliberately wrong selector tables must fail it, at the limits of the rows (run B):

| wrong table | stimulus | max_dev_db | image_dbc |
|---|---|---|---|
| I and Q swapped, forward | (a) | 336 | +336 |
| I and Q swapped, forward | (b) | 331 | +331 |
| each S/H samples only its own input, forward | (b) | 6.02 | +1.5 |
| each S/H samples only its own input, backward | (b) | 6.02 | 0.0 |
| I's sign flipped at n = 1 and 5, 9, ..., forward | (a) | 2.04 | -7.0 |
| the same, backward | (b) | 2.50 | -9.5 |

The wrong decoder in which each S/H samples only its own input passes with the real tone,
because x_I = x_Q hides it (design review, finding 2). This is why stimulus (b) is run, and the
test `test_real_tone_alone_cannot_tell_own_input_only` keeps the case.

The real tone is also blind to errors on the input side between I and Q, because any x_I and
x_Q made of +-1 MHz alone put nothing on the cancelled lines. Only the quadrature tone shows
them as images (run C):

| error on the Q input | mode | real tone | quadrature tone |
|---|---|---|---|
| 5 % more gain | forward | 0.22 dB, passes | -30.8 dBc, fails |
| 5 % more gain | backward | 0.22 dB, passes | -33.8 dBc, fails |
| sampled 30 ns late | forward | 0.90 dB, passes | -19.0 dBc, fails |
| sampled 3 ns late | forward | passes | -39.0 dBc, fails |
| sampled 3 ns late | backward | passes | -42.0 dBc, passes |
| sampled 10 ns late | backward | passes | -31.6 dBc, fails |

The plan runs the quadrature tone at tt only, so a skew between the I and Q sampling edges that
grows at a slow corner would not be seen. This is open in `signoff/pending` as
plan/sh_pair:iq_skew and in the design review. Further tests put a
record just past each limit (1.01 dB and -39.9 dBc fail, 0.99 dB and -40.1 dBc pass) and
unequal deviations and images in both orders.

## Held-value reader

`adqs.read_held(path, timing, samples)` reads an ngspice transient, either a `wrdata` file
written with `wr_vecnames` and `wr_singlescale` or an ASCII raw file, and returns
y_I(n) = V(OUTIP) - V(OUTIN) at the end of phi2 of period n and y_Q(n) = V(OUTQP) - V(OUTQN) at
the end of phi1 of period n + 1, each read 1 ns before the phase ends. The default timing has
phi1 in the first half of each period and phi2 in the second, each ending 1 ns before its
half. A missing, empty, truncated or garbled transient, a last line cut short, a vector that is
missing or not finite, time that does not rise and a binary raw file each stop the reader with
an error. So does a record without a point within 1 ns of each read instant, because the value
would then be interpolated across a phase edge.

## Ideal S/H pair

`benches/adqs_ideal.sp.j2` is a second implementation in ngspice: behavioural sources compute
eq. 7 from the period count and ideal switches sample onto 1 pF in phi1. The outputs change with
the phase as the stages' outputs do. I shows its sample in phi2 and rests at zero in phi1. Q
takes the opposite polarity, shows the flipped sample -y_Q(n) in phi2 and holds +y_Q(n) through
the next phi1, as the full-delay stage does. A read at the wrong phase therefore misses the
model (`test_ideal_sh_read_at_the_wrong_phase_fails`). The held values go through the reader
above and the comparison (run A):

| mode | stimulus | max_dev_db | image_dbc |
|---|---|---|---|
| forward | (a) | 1.7e-6 | -388.7 |
| forward | (b) | 1.7e-6 | -163.3 |
| backward | (a) | 1.7e-6 | -388.7 |
| backward | (b) | 1.7e-6 | -166.3 |
| baseband | (a) | 1.7e-6 | none (nothing cancelled) |
| baseband | (b) | 1.7e-6 | -164.8 |

The test `test_ideal_sh_matches_the_model` requires at most 0.1 dB and at most -80 dBc for each
of these in `make test`. The bench samples 49 ns after nT, which moves only the phase of the
lines, so their levels are compared directly. A copy of the bench with I's sign turned round
must fail the comparison, and does (`test_ideal_sh_with_a_wrong_sign_is_caught`).

Runs, from the project's root:

- A: `python3 -m withhold.adqs ideal` (the six cases, run folders in build/adqs)
- B: `python3 -m pytest -q -s tests/test_adqs.py -k "wrong_tables or cannot_tell"`
- C: `python3 -m pytest -q -s tests/test_adqs.py -k "input_side or smallest_skew"`
