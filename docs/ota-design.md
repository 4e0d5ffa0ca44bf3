# OTA design

The OTA is a telescopic fully differential amplifier with gain-boosted cascodes on both sides,
a switched-capacitor CMFB and a wide-swing bias, all on sg13_hv devices at 3.3 V. `ota_core`
holds the amplifier, its four boosters and its CMFB. `bias_ws` makes every bias voltage from one
20 uA reference current. `ota` is the two together, with the CMFB node brought out as CMFB_TP for
the benches. The schematics are `schematics/ota_core.spice`, `schematics/bias_ws.spice` and
`schematics/ota.spice`. This page records how the schematic was sized and what it gave, on the
commits that its runs name, before the layout. The layout then changed some devices, which
`docs/ota-layout.md` lists under "Device groups", and the datasheet, `docs/ota.md`, gives the
ports and the figures of the design as it is now, on its schematic and its extracted layout.

## Circuit

The input pair (the sizes of dp_n) drives NMOS cascodes into PMOS cascodes and PMOS loads, with
one NMOS tail whose gate is the CMFB node. Each cascode has its own single-ended booster, a
folded cascode that holds the cascode's source at a reference: `booster_n` has a PMOS input
pair, because the NMOS cascode's source sits near 1.0 V, and `booster_p` has an NMOS input pair,
because the PMOS cascode's source sits about 0.55 V under VDD. The folded branch lets each
booster's output reach the cascode gate it drives, about 2.0 V and 1.3 to 2.0 V, which a plain
five-transistor amplifier could not.

The CMFB holds a capacitor Cc from each output to CMFB_TP. In phi1 a second capacitor Cs on each
side is charged between VOCM and VBN, the tail's reference, and in phi2 it is placed between its
output and CMFB_TP. At rest the output common mode therefore sits off VOCM by CMFB_TP less VBN.
The CMFB's switches are transmission gates a third the size of the sampling switch tg, because
their charge lands on CMFB_TP and moves the output common mode by about that charge over 2 Cc.

`bias_ws` mirrors IREF into VBP at 10 uA per 5 um by 1 um finger, and back into VBN through a
PMOS at the loads' current density. The VBN diode is 5.3 um wide, so that VBN equals the tail's
gate when the tail carries both loads' current. The boosters' cascode gates come from diodes of
a sixth and a quarter of the unit W/L at half the unit current. VXREF, the NMOS cascode source,
sits 0.3 V over a replica of the input pair's source: a 1.2 um by 0.5 um NMOS at the pair's
current density with its gate at VOCM, and 5 uA through rppd above it. The pair's VDS thus
follows its own VGS at every corner, and only the 0.3 V step depends on the resistor. VYREF is
VDD less 10 uA through rppd, about 0.55 V. rppd moves 1.7 % from -40 to 85 C against 29 % for
rhigh.

The devices as first sized:

| device | role | W / L (um) | fingers | current at tt |
|---|---|---|---|---|
| XM1, XM2 | input pair (dp_n) | 5 / 0.5 | 8 each | 167 uA each |
| XMT | tail | 5 / 1 | 32 | 333 uA |
| XM3, XM4 | NMOS cascodes | 5 / 0.5 | 16 each | 167 uA each |
| XM5, XM6 | PMOS cascodes | 5 / 0.5 | 16 each | 167 uA each |
| XM7, XM8 | PMOS loads | 5 / 1 | 15 each | 167 uA each |
| booster_n, booster_p | four boosters | 10 / 0.5 input pair, 5 / 1 sources | 1 | 20 uA each |
| XCCP, XCCN | Cc | cap_cmim 11.5 x 11.5 | 1 each | 0.200 pF |
| XCSP, XCSN | Cs | cap_cmim 8.1 x 8.1 | 1 each | 0.100 pF |
| tg_cmfb | CMFB switches | NMOS 0.5 / 0.45, PMOS 1.3 / 0.4 | 8 | |

The input pair's gm at ss_hot (operating point table below) sets the unity-gain frequency into
1 pF and the CMFB's 0.3 pF, and the tail there slews each output at I_tail / (2 C) into 2.3 pF
and the CMFB. By their bias currents the boosters take 80 uA, 19 % of the current of
`ota_core` at tt (supply current table below).

## VOCM

The inputs sit at VOCM and the outputs swing VOCM +- 0.37 V, so five devices must stay
saturated in a stack that a 3.0 V supply leaves little room for. The input pair needs its drain
(the booster-held node X) above the tail node by VDSAT, and the NMOS cascode needs the lowest
output above X by its own VDSAT. The tail node follows VOCM down by the pair's VGS, and X
follows the tail node at 0.3 V, so the pair's margin hardly moves. What moves is the NMOS
cascode's margin at the lowest output, which shrinks where the pair's VGS is smallest (ff, cold
or at the fast resistor corner). The PMOS side has more room, because its booster holds the
loads at about 0.55 V of VSD. VOCM = 1.65 V (set in `benches/ota.j2`) keeps every device over
VDSAT at the six corners and the eight crossings of `signoff/ota_crossings.toml`, which include
both resistor corners, with the outputs at VOCM +- 0.37 V (run tests, table below).

Operating point with the outputs at VOCM (run tests):

| corner | gm1 (mS) | tail (uA) | tail node (V) | X (V) | Y (V) | CMFB_TP (V) |
|---|---|---|---|---|---|---|
| tt | 1.624 | 333 | 0.691 | 0.988 | 2.747 | 0.812 |
| ss_hot | 1.348 | 321 | 0.645 | 0.926 | 2.463 | 0.830 |
| ss_cold | 1.810 | 325 | 0.627 | 0.921 | 2.463 | 0.889 |
| ff_cold | 1.995 | 349 | 0.739 | 1.061 | 3.024 | 0.792 |
| sf | 1.602 | 333 | 0.662 | 0.958 | 2.749 | 0.838 |
| fs | 1.646 | 333 | 0.720 | 1.019 | 2.745 | 0.786 |

Least VDS over VDSAT of any device of `ota_core`, boosters included, with the outputs at
VOCM +- 0.37 V (run tests):

| corner or crossing | device | margin (V) |
|---|---|---|
| tt | input pair | 0.108 |
| ss_hot | input pair | 0.065 |
| ss_cold | booster_n's sinks | 0.109 |
| ff_cold | NMOS cascode, low output | 0.084 |
| sf | input pair | 0.106 |
| fs | NMOS cascode, low output | 0.103 |
| ss_hot_rbcs (ss, 85 C, 3.0 V, rppd low) | input pair | 0.044 |
| ff_hot_low_rbcs (ff, 85 C, 3.0 V, rppd low) | input pair | 0.046 |
| ff_hot_low_rwcs (ff, 85 C, 3.0 V, rppd high) | NMOS cascode, low output | 0.038 |
| ff_cold_rwcs (ff, -40 C, 3.6 V, rppd high) | NMOS cascode, low output | 0.060 |

## Figures

Every row of `signoff/ota.toml` is met on the schematic at all six corners, except the stretch
row offset. The ac bench holds the CMFB's switches in phi1 and in phi2, two OTAs in one deck,
and reports the worse state for each row. phi2, with Cs on the outputs, gives the lower UGF, and
phi1 gives the lower phase margin at every corner (run ac):

| corner | gain (dB) | UGF phi1 (MHz) | UGF phi2 (MHz) | PM phi1 (deg) | PM phi2 (deg) | vocm_err (mV) | gain at VOCM + 0.1 V (dB) |
|---|---|---|---|---|---|---|---|
| tt | 114.97 | 181.96 | 174.85 | 82.30 | 84.50 | -0.088 | 109.62 |
| ss_hot | **111.13** | 145.49 | **141.48** | **82.11** | 84.28 | -0.070 | **104.61** |
| ss_cold | 115.85 | 201.76 | 195.80 | 82.25 | 84.54 | -0.011 | 111.27 |
| ff_cold | 117.45 | 230.03 | 219.07 | 82.25 | 84.20 | -0.108 | 113.92 |
| sf | 114.95 | 179.63 | 172.73 | 82.17 | 84.36 | -0.062 | 109.49 |
| fs | 114.96 | 184.32 | 176.97 | 82.43 | 84.64 | **-0.114** | 109.71 |

The worst value of each row is in bold. With the inputs 0.1 V above VOCM the UGF falls to
120.75 MHz at ss_hot, because the tail node rises with the inputs while X stays. With them
0.1 V below, every figure is higher.

The phase margin is 180 deg plus the phase at the UGF, taken against the phase at DC. The
dominant pole sits at a few hundred hertz (about 400 Hz at ss_hot), so the phase at 10 Hz is
already 1.4 deg behind DC, and the sweep starts at 0.01 Hz instead. The bench fails when its
first point lies more than 0.1 deg from the DC phase.

The other rows, at the worst corner and at tt (runs step, swing and cmfb):

| row | limit | target of the design | worst of six corners | tt |
|---|---|---|---|---|
| slew (own) | >= 50 V/us | >= 50 V/us at ss_hot | 54.34 V/us (ss_hot) | 57.80 V/us |
| swing (stretch) | >= 1.46 V | >= 1.46 V | 2.285 V (ff_cold) | 2.549 V |
| cmfb_cm (own) | +-5 mV | | 1.075 mV (ff_cold) | 0.108 mV |
| cmfb_tp (own) | +-5 mV | | -0.011 mV (ff_cold) | -0.001 mV |
| cm_ripple (own) | <= 10 mV | | 6.61 mV (ff_cold) | 3.39 mV |
| cm_loop_pm (own) | >= 45 deg | | 77.80 deg (ss_hot, CMFB in phi2) | 78.93 deg |
| offset (stretch, sigma of 30) | <= 3.0 mV | | 3.25 mV, missed | |

The design aimed at 80 dB of gain, 130 MHz and 62 deg, against the limits of 70 dB, 100 MHz and
55 deg.

The step bench's small step overshoots by 0.001 to 0.17 % (run step), which a two-pole loop
would read as 73.4 to 75.4 deg of margin. The `cmfb` transient, clocked by ideal phase
sources (0.2 ns edges, complements without skew), starts from the ac bench's operating point,
holds CMFB_TP at 0.72 V from 1 to 20 ns and then lets the SC CMFB alone settle the common mode
over 60 periods. cmfb_cm and cmfb_tp are means over the last period, and cm_ripple is the
peak-to-peak output common mode over the same period. The common-mode loop has its own section
below.

The step bench's slew rate does not depend on the simulator's tolerances. At ss_hot it reads
54.336 to 54.338 V/us from reltol 1e-3 to 1e-5 (vntol and abstol scaled with it), at time steps
of 20 ps and 5 ps (run tolerance). The bench therefore keeps reltol at 1e-3 and a 20 ps step.

The input-referred offset has a sigma of 3.25 mV over 30 samples at tt (run step), over the
3.0 mV that the input pair alone is allowed (dp_n's offset_n row). The loads and cascodes add to
the pair's own 2.25 mV (run D of `docs/dp-hand-calc.md`). Both S/Hs cancel the offset to first
order (design review, case 1), so the row is recorded as a stretch and listed in
`signoff/pending`.

Supply current, with IREF counted in `bias_ws` (run tests):

| corner | ota_core (mA) | bias_ws (mA) |
|---|---|---|
| tt | 0.418 | 0.087 |
| ss_hot | 0.403 | 0.085 |
| ss_cold | 0.406 | 0.086 |
| ff_cold | 0.437 | 0.090 |
| sf | 0.417 | 0.087 |
| fs | 0.418 | 0.087 |

`tests/test_ota.py` holds ota_core under 0.45 mA and bias_ws under 0.10 mA at every corner.

## Against the reference

The reference's OTA is a gain-boosted telescopic amplifier in 0.35 um CMOS at 2.5 V ("A
Programmable Switched-Capacitor A-DQS Frequency Downconverter for Two-Step Channel Selection
Wireless Receiver", Table 1). The datasheet, `docs/ota.md`, sets Table 1 beside every row at
each corner, on the extracted layout and on the schematic. It reads the table from
`docs/data/ota_table1.tsv`, which `sed -n 43,50p programmable-sc-adqs-downconverter.txt` in
the references folder wrote. Table 1 also gives a settling time, which has no row here. The
20 mV step of the unity-gain buffer settles to 0.01 % within 13.6 ns at ss_hot (run step's
records, read with `ota_figures.settling_ns`).

The UGF is lower than the reference's, and the phase margin higher: the 3.3 V devices are
slower, and the design keeps its margin at ss_hot instead of at a typical corner.

## Crossings

The corner table leaves out the crossings of slow and cold at the high supply, fast and hot at
the low supply, and the capacitor corners against the transistor corners. No corner of the table
moves the resistors either. `signoff/ota_crossings.toml` adds eight such corners, and the ac
bench was run once at each, outside CI (run crossings). Every row holds. The UGF is the phi2
state's and the phase margin the phi1 state's, the worse of each at every crossing.

| crossing | gain (dB) | UGF (MHz) | PM (deg) | gain at VOCM + 0.1 V (dB) | UGF at VOCM + 0.1 V (MHz) |
|---|---|---|---|---|---|
| ss_cold_high (ss, -40 C, 3.6 V, wcs) | 117.33 | 200.69 | 82.21 | 113.70 | 189.44 |
| ff_hot_low (ff, 85 C, 3.0 V, bcs) | 111.38 | 153.04 | 82.27 | 104.81 | 130.34 |
| ss_bcs (ss, 85 C, 3.0 V, bcs) | 111.13 | 145.35 | 82.10 | 104.61 | 123.78 |
| ff_wcs (ff, -40 C, 3.6 V, wcs) | 117.45 | 212.31 | 82.34 | 113.92 | 200.46 |
| ss_hot_rbcs (ss_hot, rppd low) | 109.71 | 137.27 | 81.90 | 102.36 | 112.33 |
| ff_hot_low_rbcs (ff_hot_low, rppd low) | 110.04 | 148.57 | 82.10 | 102.59 | 121.16 |
| ff_hot_low_rwcs (ff_hot_low, rppd high) | 112.44 | 156.54 | 82.38 | 106.75 | 138.13 |
| ff_cold_rwcs (ff_cold, rppd high) | 117.91 | 220.87 | 82.27 | 115.06 | 211.52 |

With the inputs 0.1 V above VOCM the margin falls by up to 2.5 deg, to 79.43 deg at
ss_hot_rbcs.

## Cross-checks

`tests/test_ota.py` compares three figures at tt with a hand calculation (run tests), each
against the tt figure of the tables above:

| figure | by hand | difference |
|---|---|---|
| UGF, CMFB in phi2 | gm1 / (2 pi (1 pF + Cc + Cs)) = 198.8 MHz | 12 % |
| phase margin, CMFB in phi2 | 74.2 deg from the small step's 0.061 % overshoot | 12 % |
| slew rate | I_tail / (2 (2.3 pF + Cc + Cs)) = 64.0 V/us | 10 % |

Each test fails past 20 %. The UGF by hand leaves out the cascodes' drain and the boosters'
capacitance on the outputs, and the overshoot reads low because the loop has more than two poles.
The step bench holds the CMFB's switches in phi2, so the margin is compared with that state's.
A fourth test checks the sense of the two states: in phi1 Cs leaves the outputs, so the UGF must
rise, by less than the ratio of the two loads (1.083). It rises by 4.1 % at tt, less than Cs
alone would give, because Cs reaches the output through the on-resistance of its switch.

The overshoot estimate itself is checked against a second-order step of damping 0.5, which by
hand overshoots 16.30 % and has 51.83 deg of margin.

`test_supply_current_by_hand` compares the offset bench's idd at tt with the mirror ratios of
`bias_ws` and the loads, each mirror taken at the current density of its diode. By hand the
loads take 300.2 uA, the boosters 78.5 uA and `bias_ws` 80.0 uA with IREF, 0.459 mA in all,
against 0.502 mA from the bench, 9 % more (`python3 -m pytest -q -s tests/test_ota.py -k
supply_current_by_hand` on commit e388c75). The test fails past 20 %, so a factor of 2 in either
the bench or the hand value fails it.

## Boosters and settling

The plan asks each booster's unity-gain frequency to sit above the main UGF and below its second
pole, so that the pole-zero doublet a booster makes does not leave a slow settling tail. The
boosters here are slower than that at every corner (run tests, case `ota_booster`, each booster
open-loop with its cascode's gate as the load):

| corner | booster_n gain (dB) | booster_n UGF (MHz) | booster_p gain (dB) | booster_p UGF (MHz) |
|---|---|---|---|---|
| tt | 56.0 | 55.8 | 44.5 | 114.4 |
| ss_hot | 55.9 | 54.1 | 44.1 | 95.8 |
| ss_cold | 56.7 | 68.5 | 44.6 | 135.6 |
| ff_cold | 55.1 | 59.7 | 44.9 | 143.1 |
| sf | 55.9 | 57.0 | 44.6 | 110.4 |
| fs | 56.2 | 54.7 | 44.4 | 118.6 |

booster_n drives the gates of 16 fingers of 5 um by 0.5 um from a 5 uA input pair, and its
unity-gain frequency is about a third of the main one. Its doublet still lies near 55 MHz, a
time constant of about 3 ns. The 20 mV step of the unity-gain buffer settles to 0.01 % within
11.0 ns at tt, and ss_hot is the slowest corner (run step's records, read with
`ota_figures.settling_ns`). `test_small_step_settles_fast` in run tests fails past 20 ns at tt.
The doublets therefore leave no tail that a 45 ns half period would see. The plan's rule itself
is not met, and the item stays open in `signoff/pending` as plan/ota:booster_ugf. Meeting it
would take about three times booster_n's current, over the current budget of `ota_core`, or
smaller NMOS cascodes, which would take headroom from the output swing.

## Common-mode loop

The common mode is held by a loop inside `ota_core`. CMFB_TP drives the tail, the tail current
sets the output common mode, and the output common mode returns to CMFB_TP through Cc (and in
phi2 also through Cs and its two switches). While the switches stand still, nothing else holds
CMFB_TP, so in the ac, step and swing benches only the ideal replica's 1 GH inductor sets its DC
value, and at every frequency of interest the loop runs on the capacitors alone. The clocked SC
CMFB only moves charge onto CMFB_TP once a period.

The `cmloop` bench measures this loop with the CMFB's switches held in phi1 and in phi2, inputs
at VOCM and 1 pF a side. It can't cut the loop, because every element of it is inside the OTA and
an extracted netlist renames them. It therefore uses only the ports that the loop crosses:
CMFB_TP and the two outputs, taken together as one common-mode port. Two copies of `ota` in each
state sit at the operating point of a third, which the ac bench's replica holds. In one copy an
ac source drives CMFB_TP, in the other it drives both outputs, and the sources' currents give
the two-port's admittances Y11, Y12, Y21 and Y22. The capacitors between the ports are the
reverse transadmittance -Y12, and the rest is taken as an amplifier of transadmittance
Y21 - Y12, the tail. Breaking the loop at that amplifier's input, the tail's gate, gives the
return ratio

  T = (Y21 - Y12) (-Y12) / (Y11 Y22 - Y12^2),

for which 1 + T = det(Y) / (Y11 Y22 - Y12^2), so that the zeros of 1 + T are the closed loop's
poles. `docs/ota-figures.md` gives the files and the formulas. Because the capacitors give the
loop no DC path, |T| falls towards DC (at ss_hot below about 1 Hz, where the leakage at
CMFB_TP takes over from the capacitors), so the phase is taken where |T| is largest. There it
lies within 0.3 deg of 0 at every corner. The margin is 180 deg plus the phase of T where |T|
falls through 0 dB.

Both rows are met at every corner (runs cmloop and cmfb). Phi2 gives the lower margin and the
higher crossover at every corner, because Cs adds to the feedback and its switches add a pole:

| corner | margin phi1 (deg) | margin phi2 (deg) | crossover phi1 (MHz) | crossover phi2 (MHz) | largest loop gain (dB) | ripple (mV) |
|---|---|---|---|---|---|---|
| tt | 83.96 | 78.93 | 76.80 | 90.37 | 129.25 | 3.391 |
| ss_hot | 83.59 | **77.80** | 70.09 | 79.43 | 123.41 | 1.382 |
| ss_cold | 83.58 | 78.00 | 87.98 | 100.83 | 130.07 | 1.413 |
| ff_cold | 84.35 | 80.28 | 83.84 | 101.45 | 133.05 | **6.609** |
| sf | 83.94 | 78.88 | 76.49 | 89.87 | 129.25 | 2.597 |
| fs | 83.98 | 79.00 | 77.11 | 90.88 | 129.21 | 4.230 |

The ripple is a step between the two phases, not noise or ringing. When phi2 opens, the charge
of the switches on the CMFB_TP side lands on CMFB_TP, which falls by about 2.6 mV at ff_cold,
and the loop moves the output common mode until the tail current is back. During phi1 the common
mode sits about 6 mV above its phi2 level, and it returns within about 5 ns of phi2's start.
With reltol 1e-5 and a 50 ps step the ripple at ff_cold reads 6.20 mV against 6.61 mV at the
bench's own tolerances, and cmfb_cm 0.74 mV against 1.07 mV (run cmfb tolerance), so the bench's
figures lie on the safe side.

The margin was cross-checked against a transient at tt (run tests,
`test_cm_loop_margin_against_a_kick`). With the inputs at VOCM, the switches in phi2 and
CMFB_TP on its capacitors, 10 fC into each output decays with a time constant of 1.288 ns. A
two-pole loop with the bench's 90.37 MHz and 78.93 deg has its slower closed-loop pole at
1.253 ns, 2.7 % away. A single pole at the crossover would give 1.761 ns, and a margin of half
as much (39 deg) would ring with an envelope of 4.278 ns. The test fails past 20 %.

The bench was also run on a behavioural OTA whose two-port is known in closed form
(`tests/cases/bench/ota_cm_model.spice`). There it reads the margins and crossovers of both
states within 0.02 deg and 0.02 % of the formula.

### The wander of the plan's review

The plan's review (finding 14) saw the output common mode wander by up to 61 mV in 150 ns at
ss_hot with CMFB_TP resting on its capacitors and no stimulus, and swing by +-40 mV after a
10 fC kick. That deck was not kept. The project's own deck (`ota_cm_kick` of
`tests/cases/bench/`) rebuilds the setting of the step bench: a unity-gain buffer, the switches
in phi2, and CMFB_TP on the replica's 1 GH, whose current moves by under 1e-15 A over the
record. It is quiet for 150 ns and then kicks each output with 10 fC in 1 ns (run tests,
`test_common_mode_rests_on_its_capacitors`):

| corner | tolerances | common mode p-p, 150 ns quiet (nV) | kick peak (mV) | decay (ns) | left 20 ns after the kick (uV) |
|---|---|---|---|---|---|
| tt | reltol 1e-3, 20 ps step | 0.01 | 6.259 | 1.277 | 0.17 |
| ss_hot | reltol 1e-3, 20 ps step | 14.1 | 6.457 | 1.379 | 0.35 |
| ss_hot | reltol 1e-6, 5 ps step | 0 | 6.461 | 1.379 | 0.26 |

Neither the wander nor the swing appears, at either corner or tolerance. The loop itself is
not weak: its margin is at least 77.8 deg and its gain at least 123 dB. Leakage does not move
it either. The DC current into CMFB_TP at ss_hot is -0.49 pA in phi1 and -1.46 pA in phi2,
which moves the common mode by 0.18 and 0.36 uV in 150 ns (run tests,
`test_cmfb_tp_leakage_at_85c`). The review's numbers therefore do not come from this circuit,
which was not changed. The two own rows stay, so that a weak loop or a wander on the extracted
netlist would fail them.

## Offset outlier

A second draw of the step bench (run outlier, seed 60413) gives an offset sigma of 3.01 mV over
30 samples at tt. Its sample 7 reads 10.96 mV, while the other 29 stay within +-4.8 mV and have
a sigma of 2.32 mV alone. The figure is a real offset of a linear buffer. The small-step record
sits at -10.96 mV before the step and settles 20.00 mV higher after it, and each node below lies
within 11 mV of its typical value:

| figure | typical devices | sample 7 |
|---|---|---|
| offset (mV) | 0.00 | 10.96 |
| CMFB_TP (V) | 0.812 | 0.814 |
| tail node (V) | 0.691 | 0.692 |
| X, XN and XP (V) | 0.988, 0.988 | 0.995, 0.997 |
| Y, YN and YP (V) | 2.747, 2.747 | 2.754, 2.749 |
| booster_n outputs, GCN and GCP (V) | 1.928, 1.928 | 1.938, 1.936 |
| booster_p outputs, GPN and GPP (V) | 1.664, 1.664 | 1.670, 1.665 |
| least VDS over VDSAT, main devices (V) | 0.108 (XM1) | 0.113 (XM1) |
| least VDS over VDSAT, boosters (V) | 0.153 (booster_n sink) | 0.151 (booster_p sink) |
| least VDS over VDSAT, bias_ws (V) | 0.569 (XMRS) | 0.590 (XMRS) |

The column of sample 7 replays its MOS draw (delvto, factuo, w and l of each device, read from
run outlier's folder) on the typical devices, which gives the same offset within 0.01 mV (run
outlier-tests). Its resistors and capacitors stay typical.

The offset comes from the input pair. XM1's threshold is 2.32 mV high and XM2's 4.09 mV low, a
difference of 2.9 sigma, and XM2's gate is 5.9 nm short, 2.0 sigma of the kit's 3 nm. Both raise
XM2's current. The pair's draw alone gives 10.25 mV, of which 6.45 mV come from the thresholds
and 3.81 mV from the lengths (0.59 mV per nm), and the rest of the draw adds 0.71 mV. The length
term is this large because the schematic writes each side as m = 8, which gives its eight
fingers one draw of l (`docs/dp-hand-calc.md`, Offset). The pair then has a sigma of about
3.3 mV in this OTA (2.21 mV from the thresholds and 0.59 mV per nm times 4.24 nm from the
lengths), so sample 7 lies at 3.3 sigma, and a draw of 30 holds such a sample with a
chance of about 3 %. The drawn layout has one draw of l per finger, which makes the length term
sqrt(8) smaller.

No device leaves saturation, so the circuit is unchanged. With the same draw and the outputs at
VOCM and at VOCM +- 0.37 V, every device of `ota_core` and `bias_ws` keeps at least 0.113 V over
VDSAT at tt, 0.070 V at ss_hot and 0.069 V at ff_cold (the NMOS cascode at the low output, against
0.084 V for the typical devices). The offset there is 10.25 mV and 11.66 mV. The tests of run
outlier-tests check this, and `tests/cases/bench/generate_ota_sample.py` rewrites the draw from a
new run of the sample if you change the circuit.

## Runs

Each run was made from the project's root on commit 0e0aac9, except the runs that name a later
commit. The schematics were unchanged from 0e0aac9 until the layout. By 2bc9c30 the cmfb bench had gained
cm_pp_mv and the reltol and step_ps parameters, and its other figures read the same there. The
runs tolerance and cmfb tolerance are kept for you to repeat the studies.

| run | command |
|---|---|
| ac | `signoff sim signoff/ota.toml ac --schematic` (six corners, and the input common mode at VOCM +- 0.1 V) |
| step | `signoff sim signoff/ota.toml step --schematic` (six corners, 30 samples at tt) |
| swing | `signoff sim signoff/ota.toml swing --schematic` |
| cmfb | `signoff sim signoff/ota.toml cmfb --schematic` (cm_ripple on commit 2bc9c30) |
| cmfb tolerance | `signoff sim signoff/ota.toml cmfb --schematic --corner ff_cold --samples 0 --at reltol=1e-3,1e-5 --at step_ps=200,50` (on commit 2bc9c30) |
| cmloop | `signoff sim signoff/ota.toml cmloop --schematic` (on commit f4d702e) |
| tolerance | `signoff sim signoff/ota.toml step --schematic --corner ss_hot --samples 0 --at reltol=1e-3,1e-4,1e-5 --at step_ps=20,5` |
| crossings | `signoff sim signoff/ota_crossings.toml ac --schematic --corner NAME --samples 0`, for each crossing |
| tests | `python3 -m pytest -q -s tests/test_ota.py` (the common-mode cases on commit 1360fbd; operating points, saturation margins at the corners and crossings, currents, boosters, cross-checks, the common-mode loop, with the cases `ota_acop`, `ota_extreme`, `ota_stepop`, `ota_current`, `ota_booster`, `ota_cm_kick` and `ota_cm_leak` of tests/cases/bench/) |
| outlier | `signoff sim signoff/ota.toml step --schematic --samples 30 --seed 60413` on commit 49468f3 (six corners, and 30 samples at tt from seed 60413) |
| outlier-tests | `python3 -m pytest -q -s tests/test_ota.py -k outlier` (sample 7 of run outlier, replayed from `tests/cases/bench/ota_sample_60413_7.j2`, which `python3 tests/cases/bench/generate_ota_sample.py` writes from that run's folder) |
