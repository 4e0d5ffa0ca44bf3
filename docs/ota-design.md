# OTA design

The OTA is a telescopic fully differential amplifier with gain-boosted cascodes on both sides,
a switched-capacitor CMFB and a wide-swing bias, all on sg13_hv devices at 3.3 V. `ota_core`
holds the amplifier, its four boosters and its CMFB. `bias_ws` makes every bias voltage from one
20 uA reference current. `ota` is the two together, with the CMFB node brought out as CMFB_TP for
the benches. The schematics are `schematics/ota_core.spice`, `schematics/bias_ws.spice` and
`schematics/ota.spice`, and this page gives their figures at the schematic level. The layout
comes at step 5 of the plan, so every row of `signoff/ota.toml` is still open on the layout.

| port | ota |
|---|---|
| INP, INN | inputs, at VOCM in every phase; a rise on INP raises OUTP |
| OUTP, OUTN | outputs, VOCM +- 0.37 V in the S/H |
| CMFB_TP | the CMFB node, which drives the tail |
| VOCM | output common mode, 1.65 V; it drives one gate in `bias_ws` and draws no current |
| PHI1, PHI1B, PHI2, PHI2B | CMFB phases and their complements |
| IREF | bias current in, 20 uA |
| VDD, VSS | 3.0 to 3.6 V |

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

The input pair's gm of 1.35 mS at ss_hot gives a unity-gain frequency of 141 MHz into 1 pF and
the CMFB's 0.3 pF. The tail of 0.32 mA there slews each output at I_tail / (2 C), about 54 V/us
into 2.3 pF and the CMFB. By their bias currents the boosters take 80 uA of the 0.42 mA of
`ota_core` at tt, 19 %.

## VOCM

The inputs sit at VOCM and the outputs swing VOCM +- 0.37 V, so five devices must stay
saturated in a stack that a 3.0 V supply leaves little room for. The input pair needs its drain
(the booster-held node X) above the tail node by VDSAT, and the NMOS cascode needs the lowest
output above X by its own VDSAT. The tail node follows VOCM down by the pair's VGS, and X
follows the tail node at 0.3 V, so the pair's margin hardly moves. What moves is the NMOS
cascode's margin at the lowest output, which shrinks where the pair's VGS is smallest (ff, cold
or at the fast resistor corner). The PMOS side has more room, because its booster holds the
loads at about 0.55 V of VSD. VOCM = 1.65 V keeps every device at least 0.065 V over VDSAT at
the six corners with the outputs at VOCM +- 0.37 V, and at least 0.038 V over the eight
crossings of `signoff/ota_crossings.toml`, which include both resistor corners (run D).

Operating point with the outputs at VOCM (run D):

| corner | gm1 (mS) | tail (uA) | tail node (V) | X (V) | Y (V) | CMFB_TP (V) |
|---|---|---|---|---|---|---|
| tt | 1.624 | 333 | 0.691 | 0.988 | 2.747 | 0.812 |
| ss_hot | 1.348 | 321 | 0.645 | 0.926 | 2.463 | 0.830 |
| ss_cold | 1.810 | 325 | 0.627 | 0.921 | 2.463 | 0.889 |
| ff_cold | 1.995 | 349 | 0.739 | 1.061 | 3.024 | 0.792 |
| sf | 1.602 | 333 | 0.662 | 0.958 | 2.749 | 0.838 |
| fs | 1.646 | 333 | 0.720 | 1.019 | 2.745 | 0.786 |

Least VDS over VDSAT of any device of `ota_core`, boosters included, with the outputs at
VOCM +- 0.37 V (run D):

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

Every row of `signoff/ota.toml` is met on the schematic at all six corners (runs A, B and C),
except the stretch row offset. The worst corner is named:

| row | limit | target of the design | worst of six corners | tt |
|---|---|---|---|---|
| dc_gain | >= 70 dB | >= 80 dB | 111.1 dB (ss_hot) | 115.0 dB |
| ugf | >= 100 MHz | >= 130 MHz | 141.5 MHz (ss_hot) | 174.9 MHz |
| phase_margin | >= 55 deg | >= 62 deg | 85.7 deg (ss_hot) | 86.3 deg |
| slew (own) | >= 50 V/us | >= 50 V/us at ss_hot | 54.3 V/us (ss_hot) | 57.8 V/us |
| swing (stretch) | >= 1.46 V | >= 1.46 V | 2.285 V (ff_cold) | 2.549 V |
| vocm_err (own) | +-5 mV | | -0.114 mV (fs) | -0.088 mV |
| gain_cm_offset (own) | >= 70 dB | | 104.6 dB (ss_hot, VOCM + 0.1 V) | 109.6 dB |
| cmfb_cm (own) | +-5 mV | | 1.07 mV (ff_cold) | 0.11 mV |
| cmfb_tp (own) | +-5 mV | | -0.011 mV (ff_cold) | -0.001 mV |
| offset (stretch, sigma of 30) | <= 3.0 mV | | 3.25 mV, missed | |

The ac bench reads the phase at 10 Hz and at the one 0 dB crossing, so the margin is 180 deg
plus the unwrapped phase at the UGF less the phase at 10 Hz. The step bench's small step
overshoots by 0.001 to 0.17 % (run B), which a two-pole loop would read as 73.4 to 75.4 deg of
margin. The `cmfb` transient starts from the ac bench's operating point, holds CMFB_TP at
0.72 V from 1 to 20 ns and then lets the SC CMFB alone settle the common mode over 60 periods;
the figures are the means over the last period. With the inputs 0.1 V above VOCM the UGF falls
to 120.8 MHz at ss_hot, because the tail node rises with the inputs while X stays; the gain
still holds 104.6 dB.

The input-referred offset has a sigma of 3.25 mV over 30 samples at tt (run B), over the
3.0 mV that the input pair alone is allowed (dp_n's offset_n row). The loads and cascodes add to
the pair's own 2.25 mV (run D of `docs/dp-hand-calc.md`). Both S/Hs cancel the offset to first
order (design review, case 1), so the row is recorded as a stretch and listed in
`signoff/pending`.

Supply current, with IREF counted in `bias_ws` (run D):

| corner | ota_core (mA) | bias_ws (mA) |
|---|---|---|
| tt | 0.418 | 0.087 |
| ss_hot | 0.403 | 0.085 |
| ss_cold | 0.406 | 0.086 |
| ff_cold | 0.437 | 0.090 |
| sf | 0.417 | 0.087 |
| fs | 0.418 | 0.087 |

## Against the reference

The reference's OTA is a gain-boosted telescopic amplifier in 0.35 um CMOS at 2.5 V ("A
Programmable Switched-Capacitor A-DQS Frequency Downconverter for Two-Step Channel Selection
Wireless Receiver", Table 1). Its column below was copied from the reference text by
`sed -n 40,50p programmable-sc-adqs-downconverter.txt` in the references folder and a short
script that turns its tab-separated lines into rows. This OTA's column is the worst of the six
corners at 3.0 to 3.6 V.

| figure | reference, Table 1 | this OTA, worst corner |
|---|---|---|
| Open loop DC gain | 88.6dB | 111.1 dB |
| Unity gain frequency | 207MHz | 141.5 MHz |
| Phase margin | 63.4° | 85.7 deg |
| Slew rate | 113V/ μs | 54.3 V/us into 2.3 pF |
| Settling time | 16.19ns | 13.6 ns to 0.01 % of a 20 mV step, unity gain |
| Sample/load capacitances | 1pF | 1 pF |
| Differential output swing | 1.46V | 2.285 V |
| Supply voltage | 2.5V | 3.0 to 3.6 V |

The UGF is lower than the reference's, and the phase margin higher: the 3.3 V devices are
slower, and the design keeps its margin at ss_hot instead of at a typical corner.

## Crossings

The corner table leaves out the crossings of slow and cold at the high supply, fast and hot at
the low supply, and the capacitor corners against the transistor corners. No corner of the table
moves the resistors either. `signoff/ota_crossings.toml` adds eight such corners, and the ac
bench was run once at each, outside CI (run E). Every row holds.

| crossing | gain (dB) | UGF (MHz) | PM (deg) | gain at VOCM + 0.1 V (dB) | UGF at VOCM + 0.1 V (MHz) |
|---|---|---|---|---|---|
| ss_cold_high (ss, -40 C, 3.6 V, wcs) | 117.3 | 200.7 | 86.7 | 113.7 | 189.4 |
| ff_hot_low (ff, 85 C, 3.0 V, bcs) | 111.4 | 153.0 | 85.5 | 104.8 | 130.3 |
| ss_bcs (ss, 85 C, 3.0 V, bcs) | 111.1 | 145.4 | 85.4 | 104.6 | 123.8 |
| ff_wcs (ff, -40 C, 3.6 V, wcs) | 117.5 | 212.3 | 86.6 | 113.9 | 200.5 |
| ss_hot_rbcs (ss_hot, rppd low) | 109.7 | 137.3 | 85.3 | 102.4 | 112.3 |
| ff_hot_low_rbcs (ff_hot_low, rppd low) | 110.0 | 148.6 | 85.1 | 102.6 | 121.2 |
| ff_hot_low_rwcs (ff_hot_low, rppd high) | 112.4 | 156.5 | 85.8 | 106.8 | 138.1 |
| ff_cold_rwcs (ff_cold, rppd high) | 117.9 | 220.9 | 86.2 | 115.1 | 211.5 |

## Cross-checks

`tests/test_ota.py` compares three figures at tt with a hand calculation (run D):

| figure | bench | by hand | difference |
|---|---|---|---|
| UGF | 174.8 MHz | gm1 / (2 pi (1 pF + Cc + Cs)) = 198.8 MHz | 12 % |
| phase margin | 86.3 deg | 74.2 deg from the small step's 0.061 % overshoot | 14 % |
| slew rate | 57.8 V/us | I_tail / (2 (2.3 pF + Cc + Cs)) = 64.0 V/us | 10 % |

Each test fails past 20 %. The UGF by hand leaves out the cascodes' drain and the boosters'
capacitance on the outputs, and the overshoot reads low because the loop has more than two poles.

## Boosters and settling

The plan asks each booster's unity-gain frequency to sit above the main UGF and below its second
pole, so that the pole-zero doublet a booster makes does not leave a slow settling tail. The
boosters here are slower than that (run D, case `ota_booster`, each booster open-loop with its
cascode's gate as the load):

| corner | booster_n gain (dB) | booster_n UGF (MHz) | booster_p gain (dB) | booster_p UGF (MHz) | main UGF (MHz) |
|---|---|---|---|---|---|
| tt | 56.0 | 55.8 | 44.5 | 114.4 | 174.9 |
| ss_hot | 55.9 | 54.1 | 44.1 | 95.8 | 141.5 |
| ss_cold | 56.7 | 68.5 | 44.6 | 135.6 | 195.8 |
| ff_cold | 55.1 | 59.7 | 44.9 | 143.1 | 219.1 |
| sf | 55.9 | 57.0 | 44.6 | 110.4 | 172.7 |
| fs | 56.2 | 54.7 | 44.4 | 118.6 | 177.0 |

booster_n drives the gates of 16 fingers of 5 um by 0.5 um from a 5 uA input pair, and its
unity-gain frequency is about a third of the main one. Its doublet still lies near 55 MHz, a
time constant of about 3 ns. The 20 mV step of the unity-gain buffer settles to 0.01 % within
11.0 ns at tt and 13.6 ns at ss_hot, the slowest corner (run B's records, read with
`ota_figures.settling_ns`; the tt figure is also checked by `test_small_step_settles_fast` in
run D, which fails past 20 ns), so the doublets leave no tail that a 45 ns half period would
see. The plan's rule itself is not met, and the item stays open in `signoff/pending` as
plan/ota:booster_ugf. Meeting it would take about three times booster_n's current, over the
0.45 mA of `ota_core`, or smaller NMOS cascodes, which would take headroom from the output
swing.

## Runs

From the project's root:

- A: `signoff sim signoff/ota.toml ac --schematic` (six corners, the gain at VOCM +- 0.1 V)
- B: `signoff sim signoff/ota.toml step --schematic` (six corners, 30 samples at tt)
- C: `signoff sim signoff/ota.toml swing --schematic` and `signoff sim signoff/ota.toml cmfb --schematic`
- D: `python3 -m pytest -q -s tests/test_ota.py` (operating points, saturation margins at the
  corners and crossings, currents, boosters, cross-checks; cases `ota_acop`, `ota_extreme`,
  `ota_stepop`, `ota_current` and `ota_booster` in tests/cases/bench/)
- E: `signoff sim signoff/ota_crossings.toml ac --schematic --corner NAME --samples 0`, for each
  crossing
