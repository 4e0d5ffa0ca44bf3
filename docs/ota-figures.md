# OTA bench figures

The OTA's `ac`, `step` and `swing` benches leave their waveforms in the run's folder, and
`withhold/ota_figures.py` turns them into figures. A bench template asks for this with one
line beside its figures line:

```
* figures: gain_db ugf_mhz pm_deg vocm_err_mv
* post: ac
```

After ngspice has run without an error, `withhold.bench` calls the post function named there
on the run's folder and merges its figures with those that ngspice printed. Every declared
figure must come from exactly one of the two, so the template must declare every figure of
its post function and must not print any of them. A post function raises an error on any
problem, and the run then fails with nothing on stdout. The runner deletes the post
function's files before ngspice starts, so that a file from an earlier run is never read.

| post | reads | gives |
|---|---|---|
| `ac` | `ac.txt` | `gain_db`, `ugf_mhz`, `pm_deg` |
| `step` | `step.txt`, `step_small.txt`, `step_large.txt` | `overshoot_pct`, `pm_est_deg`, `slew_v_per_us` |
| `swing` | `swing.txt` | `vdiff_pp_v` |

## Files

You write every waveform with `wrdata` under `set wr_vecnames` and `set wr_singlescale`. Each
file then has a header line of names, the analysis scale first (`frequency`, `time`, or
`v-sweep` for a DC sweep), and one row of numbers per point. A real vector takes one column.
A complex vector takes two columns under the same name, and the reader refuses a repeated
name, so write the real and imaginary parts as real vectors. ngspice 45 writes 10 digits under
the runner's `numdgt=10`.

| file | columns after the scale | content |
|---|---|---|
| `ac.txt` | `hre`, `him` | real and imaginary part of H = (V(OUTP) - V(OUTN)) / (V(INP) - V(INN)), log sweep from 10 Hz |
| `step_small.txt` | `vdiff` | V(OUTP) - V(OUTN) of the unity-gain buffer, small differential step |
| `step_large.txt` | `voutp`, `voutn` | both outputs, 1 V differential step into 2.3 pF a side |
| `swing.txt` | `vin`, `vdiff` | differential input and output of the DC sweep, common-mode loop closed |
| `step.txt` | none | the step constants, one `KEY = VALUE` line each |

`step.txt` holds exactly these six lines, in any order. Times and sizes are plain numbers (no
SPICE suffix such as `10n`), and an edge is `rise` or `fall`. A rising edge takes the
differential output up, which is OUTP up and OUTN down in the large step.

| key | meaning |
|---|---|
| `small_time_s`, `large_time_s` | time of the step's edge, s |
| `small_size_v`, `large_size_v` | differential step, V, above zero |
| `small_edge`, `large_edge` | `rise` or `fall` |

The control lines of each bench are these (the step times and sizes are examples):

```
* ac
ac dec 20 10 10g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hre = real(h)
let him = imag(h)
set wr_vecnames
set wr_singlescale
wrdata ac.txt hre him

* step, small step at 10 ns and large step at 10 ns of a second run
let vdiff = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata step_small.txt vdiff
let voutp = v(outp)
let voutn = v(outn)
wrdata step_large.txt voutp voutn
echo "small_time_s = 10e-9" > step.txt
echo "small_size_v = 0.02" >> step.txt
echo "small_edge = rise" >> step.txt
echo "large_time_s = 10e-9" >> step.txt
echo "large_size_v = 1" >> step.txt
echo "large_edge = rise" >> step.txt

* swing
let vin = v(inp) - v(inn)
let vdiff = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata swing.txt vin vdiff
```

## Open-loop gain (`ac`)

The first point must be 10 Hz within 1 %, and `gain_db` is |H| there. `ugf_mhz` is the one
frequency where |H| falls through 0 dB, interpolated linearly in dB against log f. A gain
under 0 dB at 10 Hz, a gain that never crosses, and a second crossing anywhere in the sweep
all fail.

The phase is unwrapped point to point from 10 Hz (numpy's `unwrap`) up to the crossing, and

  pm_deg = 180 + (phase at the UGF - phase at 10 Hz),

with the phase at the UGF interpolated like the frequency. An inverted output, whose phase
starts near +-180 deg, therefore reads the same margin, and a phase of -190 deg at the UGF
reads a margin of -10 deg rather than 350. Unwrapping assumes that the phase moves less than
90 deg between neighbouring points, and a larger step fails. One pole moves the phase at most
about 3.3 deg between points at 20 points a decade. Note that the margin reads high by the
phase lag at 10 Hz, about 0.04 deg for a dominant pole at 13 kHz.

## Step response (`step`)

Each record must start before its step, and over the last fifth of the record after the step
the output must stay within 1 % of the step. The level before the step is the output at the
step time, and the level after is the record's last value. The differential output must move
by the step's size within 10 %, in the direction of the edge.

The small step gives the overshoot OS, the furthest excursion past the final level over the
output step. The damping and the phase margin then follow from a second-order closed loop,
which is a unity-feedback loop L(s) = wn^2 / (s (s + 2 zeta wn)) with two poles:

  zeta = -ln(OS) / sqrt(pi^2 + ln^2(OS))

  PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

| zeta | OS | PM |
|---|---|---|
| 0.5 | 16.3 % | 51.8 deg |
| 0.6 | 9.5 % | 59.2 deg |
| 0.7 | 4.6 % | 65.2 deg |

A step with no overshoot above the record's residual motion fails, because the margin is then
over 76.3 deg (zeta >= 1) and the overshoot cannot tell how far.

The large step gives `slew_v_per_us`. Each output's slope is taken from 10 % to 90 % of its
own swing, 0.8 |swing| / (t90 - t10), and the figure is the slower of the two outputs. This
measure is not disturbed by the input edge's feedthrough or by the time step, unlike a
maximum slope, and it reads at or a little under the true slew rate, because the last part of
its window can already be linear settling. For 50 V/us with a closed-loop time constant of
1.2 ns it reads 0.2 % low. Each output must move its own way by at least a quarter of the step.

## Output swing (`swing`)

The incremental gain of each sweep step is |d vdiff / d vin| at the step's middle. The range
is the one run of steps with a gain of at least 70 dB (3162 V/V) that holds the balance
point, where vdiff crosses zero, and its ends are interpolated linearly in gain. `vdiff_pp_v`
is the difference of vdiff between the two ends. The sweep fails when vdiff crosses zero other
than once, when the gain at balance is under 70 dB, when the run reaches an end of the sweep,
when the gain reaches 70 dB again outside the run, or when the run holds fewer than 10 steps.
Sweep vin upward.

## Cross-checks at tt

`ota_figures` gives three hand values, each compared within 20 % by the OTA's tests.

| function | formula | compared with |
|---|---|---|
| `ugf_from_gm_mhz(gm1, C)` | gm1 / (2 pi C), C the load of one output | `ac.ugf_mhz` |
| `pm_from_overshoot(OS)` | the two formulas above | `ac.pm_deg` |
| `slew_from_tail_v_per_us(I_tail, C)` | I_tail / (2 C), C the load of one output | `step.slew_v_per_us` |

In a slewing telescopic OTA the whole tail current flows in one input device while its PMOS
load still sources I_tail / 2, so that output falls at I_tail / (2 C). The other input device
is off, and its output rises on its load's I_tail / 2 at the same rate. The differential
output slews at I_tail / C and the common mode stays where it was. A tail of 0.23 mA thus
gives 50 V/us a side into 2.3 pF.

## Tests

`tests/test_ota_figures.py` checks every figure against the formulas on synthetic responses
and records, and every failure named above. It also runs three behavioural decks in ngspice
through `withhold.bench`, with the control lines given here, from
`tests/cases/bench/ota_*.sp.j2`. The figures below are from the run
`python3 -m pytest -q -s tests/test_ota_figures.py -k ngspice` with ngspice 45 on this
machine.

| deck | figures | formula |
|---|---|---|
| `ota_ac_twopole`, 80 dB, poles at 10 kHz and 250 MHz, either output sign | gain_db 80.00, ugf_mhz 93.62, pm_deg 69.51 | 80.00 dB, 93.65 MHz, 69.53 deg |
| `ota_step_model`, zeta 0.6 at 100 MHz, outputs limited to 115 and 100 uA into 2.3 pF | overshoot_pct 9.479, pm_est_deg 59.19, slew_v_per_us 43.48 | 9.478 %, 59.19 deg, 43.48 V/us |
| `ota_swing_tanh`, 1.2 tanh(10^4 vin / 1.2) | vdiff_pp_v 1.9846 | 1.9846 V |
