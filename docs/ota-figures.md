# OTA bench figures

The OTA's `ac`, `step`, `swing` and `cmloop` benches leave their waveforms in the run's folder, and
`withhold/ota_figures.py` turns them into figures. A bench template asks for this with one
line beside its figures line:

```
* figures: gain_db ugf_mhz pm_deg vocm_err_mv ugf_phi1_mhz ugf_phi2_mhz pm_phi1_deg pm_phi2_deg
* post: withhold.ota_figures.ac_figures
```

After ngspice has run without an error, `withhold.bench` imports the post function named there,
calls it on the run's folder and merges its figures with those that ngspice printed. Every declared
figure must come from exactly one of the two, so the template must declare every figure of
its post function and must not print any of them. A post function raises an error on any
problem, and the run then fails with nothing on stdout. Each post function names the files it
reads (`withhold.post.post_function`), and the runner deletes them before ngspice starts, so
that a file from an earlier run is never read.

| post | reads | gives |
|---|---|---|
| `ac_figures` | `ac.txt`, `ac_dc.txt` | `gain_db`, `ugf_mhz`, `pm_deg`, `vocm_err_mv`, `ugf_phi1_mhz`, `ugf_phi2_mhz`, `pm_phi1_deg`, `pm_phi2_deg` |
| `step_figures` | `step.txt`, `step_small.txt`, `step_large.txt` | `overshoot_pct`, `pm_est_deg`, `slew_v_per_us` |
| `swing_figures` | `swing.txt` | `vdiff_pp_v` |
| `cm_loop_figures` | `cmloop.txt`, `cmloop_op.txt` | `cm_pm_deg`, `cm_ugf_mhz`, `cm_gain_db`, `cm_pm_phi1_deg`, `cm_pm_phi2_deg`, `cm_ugf_phi1_mhz`, `cm_ugf_phi2_mhz` |

## Files

You write every waveform with `wrdata` under `set wr_vecnames` and `set wr_singlescale`. Each
file then has a header line of names, the analysis scale first (`frequency`, `time`, or
`v-sweep` for a DC sweep), and one row of numbers per point. A real vector takes one column.
A complex vector takes two columns under the same name, and the reader refuses a repeated
name, so write the real and imaginary parts as real vectors. ngspice 45 writes 10 digits under
the runner's `numdgt=10`.

| file | columns after the scale | content |
|---|---|---|
| `ac.txt` | `hre_phi1`, `him_phi1`, `hre_phi2`, `him_phi2` | real and imaginary part of H = (V(OUTP) - V(OUTN)) / (V(INP) - V(INN)) with the CMFB's switches held in phi1 and in phi2, log sweep from 0.01 Hz |
| `ac_dc.txt` | `vdiff_phi1`, `vcm_phi1`, `vdiff_phi2`, `vcm_phi2` | V(OUTP) - V(OUTN) and (V(OUTP) + V(OUTN)) / 2 - V(VOCM) of each state over a DC sweep of the differential input, at least two points, one of them at zero |
| `step_small.txt` | `vdiff` | V(OUTP) - V(OUTN) of the unity-gain buffer, small differential step |
| `step_large.txt` | `voutp`, `voutn` | both outputs, 1 V differential step into 2.3 pF a side |
| `swing.txt` | `vin`, `vdiff` | differential input and output of the DC sweep, common-mode loop closed |
| `step.txt` | none | the step constants, one `KEY = VALUE` line each |
| `cmloop.txt` | `y11re_STATE`, `y11im_STATE`, `y12re_STATE`, ... `y22im_STATE`, for phi1 then phi2 | real and imaginary parts of the common-mode two-port's admittances in each switch state, log sweep from 0.01 Hz |
| `cmloop_op.txt` | none | the DC current into each driven port of the cmloop bench, one `KEY = VALUE` line each |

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
* ac, an OTA in each switch state with outputs outp1, outn1 and outp2, outn2
set wr_vecnames
set wr_singlescale
dc vid -1e-7 1e-7 1e-7
let vdiff_phi1 = v(outp1) - v(outn1)
let vcm_phi1 = (v(outp1) + v(outn1))/2 - v(vocm)
let vdiff_phi2 = v(outp2) - v(outn2)
let vcm_phi2 = (v(outp2) + v(outn2))/2 - v(vocm)
wrdata ac_dc.txt vdiff_phi1 vcm_phi1 vdiff_phi2 vcm_phi2
ac dec 20 0.01 10g
let hre_phi1 = real(v(outp1) - v(outn1))
let him_phi1 = imag(v(outp1) - v(outn1))
let hre_phi2 = real(v(outp2) - v(outn2))
let him_phi2 = imag(v(outp2) - v(outn2))
wrdata ac.txt hre_phi1 him_phi1 hre_phi2 him_phi2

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

Each switch state is read on its own, and `gain_db`, `ugf_mhz` and `pm_deg` are the worse of
the two. `vocm_err_mv` is the output common mode against VOCM at the DC sweep's zero input, in
the state where it lies further from zero. `ugf_phi1_mhz`, `ugf_phi2_mhz`, `pm_phi1_deg` and `pm_phi2_deg` give each state's own.

The sweep must hold 10 Hz, and `gain_db` is |H| there, interpolated in dB against log f.
`ugf_mhz` is the one frequency where |H| falls through 0 dB, interpolated the same way. A gain
under 0 dB at the first point, a gain that never crosses, and a second crossing anywhere in the
sweep all fail.

The gain at DC is the slope of the DC sweep from its first to its last point. Its sign gives
the phase at DC, 0 deg, or 180 deg for an inverted output. The first ac point must lie within
0.1 deg of that phase and within 1 dB of the DC gain, or the run fails, because the sweep then
starts too close to the dominant pole. A pole at 400 Hz lags by 0.0014 deg at 0.01 Hz and by
1.4 deg at 10 Hz. The phase is unwrapped point to point from the first point (numpy's
`unwrap`) up to the crossing, and

  pm_deg = 180 + (phase at the UGF, against the phase at DC),

with the phase at the UGF interpolated like the frequency. An inverted output therefore reads
the same margin, and a phase of -190 deg at the UGF reads a margin of -10 deg rather than 350.
Unwrapping assumes that the phase moves less than 90 deg between neighbouring points, and a
larger step fails. One pole moves the phase at most about 3.3 deg between points at 20 points
a decade.

## Common-mode loop (`cmloop`)

Port 1 is CMFB_TP and port 2 the two outputs driven together, and each port's current is the
current into the OTA and its 1 pF loads. With port 1 driven and port 2 held, Y11 and Y21 are
the currents into port 1 and port 2; with port 2 driven and port 1 held, Y12 and Y22. The return
ratio of the loop, broken at the tail's gate, is

  T = (Y21 - Y12) (-Y12) / (Y11 Y22 - Y12^2),

which takes -Y12 as the feedback network (Cc, and Cs through its switches) and the rest as a
unilateral amplifier of transadmittance Y21 - Y12. 1 + T = det(Y) / (Y11 Y22 - Y12^2) for any
two-port, so that T and the closed loop share their poles.

The capacitors give the loop no DC path, so |T| falls towards DC, and the phase cannot be taken
against DC as in the ac bench. It is taken at the point where |T| is largest instead. There the
phase must lie within 90 deg of 0, which is negative feedback, or the run fails. The phase is
unwrapped from that point up to the one 0 dB crossing, as in the ac bench, and

  cm_pm_deg = 180 + (phase of T where |T| falls through 0 dB).

No crossing, a second crossing anywhere in the sweep, a largest |T| at or under 0 dB, or a step
of more than 90 deg between neighbouring points fails. `cm_pm_deg` is the worse state's margin
and `cm_ugf_mhz` the crossover of that same state, and `cm_gain_db` is the lower of the two
states' largest |T| in dB.

Each copy in the bench takes its operating point from a reference OTA through its sources, which
carry no current only while the copy sits where the reference does. `cmloop_op.txt` holds these
twelve currents, `tp_t_STATE`, `tp_p_STATE` and `tp_n_STATE` of the copy with CMFB_TP driven
and `out_t_STATE`, `out_p_STATE` and `out_n_STATE` of the copy with the outputs driven (t is
CMFB_TP, p and n the outputs). A current beyond 1 nA fails the run, as does a missing, repeated
or unknown key. `tp_t_STATE` is the leakage that CMFB_TP draws, about a picoampere at ss_hot.
With mismatch the copies differ from the reference, so the bench runs at the corners only.

```
* cmloop, after op: one line for each of the twelve sources
let i_tpt_phi1 = -i(vtpt1)
echo "tp_t_phi1 = $&i_tpt_phi1" > cmloop_op.txt
let i_tpp_phi1 = -i(vtpp1)
echo "tp_p_phi1 = $&i_tpp_phi1" >> cmloop_op.txt

* cmloop, after ac: each state's four admittances as real vectors
let y11_phi1 = -i(vtpt1)
let y21_phi1 = -(i(vtpp1) + i(vtpn1))
let y12_phi1 = -i(voutt1)
let y22_phi1 = -(i(voutp1) + i(voutn1))
let y11re_phi1 = real(y11_phi1)
let y11im_phi1 = imag(y11_phi1)
wrdata cmloop.txt y11re_phi1 y11im_phi1 y12re_phi1 y12im_phi1 ... y22im_phi2
```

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

`ota_figures` gives four hand values, each compared within 20 % by the OTA's tests.

| function | formula | compared with |
|---|---|---|
| `ugf_from_gm_mhz(gm1, C)` | gm1 / (2 pi C), C the load of one output | `ac.ugf_phi2_mhz` |
| `pm_from_overshoot(OS)` | the two formulas above | `ac.pm_phi2_deg`, the state that the step bench holds |
| `slew_from_tail_v_per_us(I_tail, C)` | I_tail / (2 C), C the load of one output | `step.slew_v_per_us` |
| `loop_decay_ns(f_c, PM)` | the slower closed-loop pole of the two-pole loop with this crossover and margin, below | the decay of a common-mode kick, `decay_ns` |

Each PMOS load keeps its half of the tail current while the input pair is fully steered, so a
tail of 0.23 mA gives 50 V/us a side into 2.3 pF.

The two-pole loop T(s) = K / (s (1 + s / p2)) that crosses 0 dB at w_c with margin PM has
p2 = w_c tan(PM) and K = w_c sqrt(1 + (w_c / p2)^2). Its closed loop s^2 + p2 s + K p2 = 0
decays at (p2 - sqrt(p2^2 - 4 K p2)) / 2 while both poles are real, and at p2 / 2 once it
rings. `decay_ns` takes a kick's time constant from the least-squares slope of the log of its
deviation while it falls from a half to a twentieth of its peak.

## Tests

`tests/test_ota_figures.py` checks every figure against the formulas on synthetic responses
and records, and every failure named above. It also runs five behavioural decks in ngspice
through `withhold.bench`, with the control lines given here, from
`tests/cases/bench/ota_*.sp.j2`. The figures below are from the run
`python3 -m pytest -q -s tests/test_ota_figures.py -k ngspice` with ngspice 45 on this
machine.

| deck | figures | formula |
|---|---|---|
| `ota_ac_twopole`, 80 dB, poles at 10 kHz and 250 MHz in one state and 200 MHz in the other, either state slower, either output sign | gain_db 80.00, ugf_mhz 91.00, pm_deg 65.53; the faster state 93.62 MHz, 69.45 deg | 80.00 dB, 91.02 MHz, 65.54 deg; 93.65 MHz, 69.47 deg |
| `ota_step_model`, zeta 0.6 at 100 MHz, outputs limited to 115 and 100 uA into 2.3 pF | overshoot_pct 9.479, pm_est_deg 59.19, slew_v_per_us 43.48 | 9.478 %, 59.19 deg, 43.48 V/us |
| `ota_swing_tanh`, 1.2 tanh(10^4 vin / 1.2) | vdiff_pp_v 1.9846 | 1.9846 V |
| `ota_cmloop_model`, the cmloop bench on `ota_cm_model.spice` (tail of 2.5 mS with a pole at 300 MHz, Cc, Cs behind a 2 kOhm switch in phi2) | cm_pm_phi1_deg 77.988, cm_ugf_phi1_mhz 63.798; cm_pm_phi2_deg 74.781, cm_ugf_phi2_mhz 76.990 | 77.994 deg, 63.801 MHz; 74.796 deg, 77.001 MHz |
| `ota_cmfb_square`, the cmfb bench on `ota_cm_square.spice`, the common mode stepping up by 9.9 and 10.1 mV in phi1 | cm_pp_mv 9.9 and 10.1, cm_err_mv 4.734 and 4.830 | 9.9 and 10.1 mV, 47.8 % of each |
