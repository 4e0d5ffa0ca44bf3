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
| VOCM | output common mode, 1.65 V |
| PHI1, PHI1B, PHI2, PHI2B | CMFB phases and their complements |
| IREF | bias current in, 20 uA |
| VDD, VSS | 3.0 to 3.6 V |

## Circuit

The input pair (the sizes of dp_n) drives NMOS cascodes into PMOS cascodes and PMOS loads, with
one NMOS tail whose gate is the CMFB node. Each cascode has its own single-ended booster, a
folded cascode that holds the cascode's source at a reference: `booster_n` has a PMOS input
pair, because the NMOS cascode's source sits near 1.0 V, and `booster_p` has an NMOS input pair,
because the PMOS cascode's source sits about 0.66 V under VDD. The folded branch lets each booster's
output reach the cascode gate it drives (about 2.0 V and 1.3 to 2.0 V), which a plain
five-transistor amplifier could not.

The CMFB holds a capacitor Cc from each output to CMFB_TP. In phi1 a second capacitor Cs on each
side is charged between VOCM and VBN, the tail's reference from `bias_ws`, and in phi2 it is
placed between its output and CMFB_TP. The CMFB's switches are transmission gates a third the
size of the sampling switch tg, because their charge lands on CMFB_TP and moves the output
common mode by about that charge over 2 Cc.

`bias_ws` mirrors IREF into VBP and VBN at 10 uA per 5 um by 1 um finger, makes the boosters'
cascode gates from diodes of a quarter of that W/L, and makes the two cascode-source
references from about 10 uA through rppd resistors: VXREF is VOCM less about 0.65 V and VYREF
is VDD less about 0.66 V at tt. rppd was chosen over rhigh because its value moves 1.7 % from
-40 to 85 C against 29 % for rhigh, and an rhigh VXREF took the input pair to 5 mV of VDS over VDSAT at ff_cold.

| device | role | W / L (um) | fingers | current at tt |
|---|---|---|---|---|
| XM1, XM2 | input pair (dp_n) | 5 / 0.5 | 8 each | 178 uA each |
| XMT | tail | 5 / 1 | 32 | 356 uA |
| XM3, XM4 | NMOS cascodes | 5 / 0.5 | 16 each | 178 uA each |
| XM5, XM6 | PMOS cascodes | 5 / 0.5 | 16 each | 178 uA each |
| XM7, XM8 | PMOS loads | 5 / 1 | 16 each | 178 uA each |
| booster_n, booster_p | four boosters | 10 / 0.5 input pair, 5 / 1 sources | 1 | 20 uA each |
| XCCP, XCCN | Cc | cap_cmim 11.5 x 11.5 | 1 each | 0.200 pF |
| XCSP, XCSN | Cs | cap_cmim 8.1 x 8.1 | 1 each | 0.100 pF |
| tg_cmfb | CMFB switches | NMOS 0.5 / 0.45, PMOS 1.3 / 0.4 | 8 | |

The input pair carries 178 uA a side, which gives a gm of 1.44 mS at ss_hot and a unity-gain
frequency of 155 MHz into 1 pF and the CMFB's 0.3 pF. The tail of 0.356 mA slews each output at
I_tail / (2 C), about 57 V/us into 2.3 pF and the CMFB at ss_hot. By their bias currents the
boosters take 80 uA of the 0.44 mA of `ota_core`, 18 %.

## VOCM

The inputs sit at VOCM and the outputs swing VOCM +- 0.37 V, so five devices must stay
saturated in a stack that a 3.0 V supply leaves little room for. The input pair needs its drain
(the booster-held node X) above the tail node by VDSAT, and the NMOS cascode needs the lowest
output above X by its own VDSAT. The tail node follows VOCM down by the pair's VGS, so X has a
window that moves with VOCM: at ss_hot it runs from about 0.86 to 1.10 V for VOCM = 1.65 V.
The PMOS side has more room, because its booster holds the loads at about 0.66 V of VSD.
VOCM = 1.65 V puts X, held at VOCM less about 0.65 V, inside the window at every corner and crossing, with
at least 0.09 V of VDS over VDSAT on every device at the operating point (run D):

| corner | gm1 (mS) | tail (uA) | tail node (V) | X (V) | Y (V) | CMFB_TP (V) | margin of XM1, XMT, XM3, XM5, XM7 (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.694 | 356 | 0.686 | 0.998 | 2.642 | 0.820 | 0.120, 0.486, 0.493, 0.770, 0.387 |
| ss_hot | 1.435 | 344 | 0.642 | 0.993 | 2.359 | 0.838 | 0.133, 0.418, 0.475, 0.465, 0.339 |
| ss_cold | 1.907 | 347 | 0.624 | 1.007 | 2.359 | 0.896 | 0.217, 0.447, 0.508, 0.511, 0.403 |
| ff_cold | 2.047 | 373 | 0.732 | 1.001 | 2.916 | 0.799 | 0.102, 0.556, 0.514, 1.067, 0.446 |
| sf | 1.684 | 356 | 0.658 | 1.000 | 2.644 | 0.845 | 0.148, 0.457, 0.490, 0.774, 0.387 |
| fs | 1.700 | 357 | 0.714 | 0.996 | 2.639 | 0.794 | 0.090, 0.515, 0.495, 0.767, 0.388 |

At the lowest output, VOCM - 0.37 V, XM3 keeps its margin less 0.37 V, which is at least 0.10 V.

## Figures

Every row of `signoff/ota.toml` is met on the schematic at all six corners (runs A, B and C).
The worst corner is named:

| row | limit | target of the design | worst of six corners | tt |
|---|---|---|---|---|
| dc_gain | >= 70 dB | >= 80 dB | 111.1 dB (ss_hot) | 112.5 dB |
| ugf | >= 100 MHz | >= 130 MHz | 155.0 MHz (ss_hot) | 182.9 MHz |
| phase_margin | >= 55 deg | >= 62 deg | 85.3 deg (ff_cold) | 86.0 deg |
| slew (own) | >= 50 V/us | >= 50 V/us at ss_hot | 57.0 V/us (ss_hot) | 61.4 V/us |
| swing (stretch) | >= 1.46 V | >= 1.46 V | 2.479 V (ss_cold) | 2.492 V |
| vocm_err (own) | +-5 mV | | -0.106 mV (fs) | -0.080 mV |
| gain_cm_offset (own) | >= 70 dB | | 105.0 dB (fs, VOCM + 0.1 V) | |
| cmfb_cm (own) | +-5 mV | | 2.60 mV (ff_cold) | 1.61 mV |
| cmfb_tp (own) | +-5 mV | | -0.027 mV (ss_cold) | -0.016 mV |
| offset (stretch, sigma of 30) | <= 3.0 mV | | 3.28 mV, missed | |

The ac bench reads the phase at 10 Hz and at the one 0 dB crossing, so the margin is
180 deg plus the unwrapped phase at the UGF less the phase at 10 Hz. The step bench's small step
overshoots by 0.00 to 0.30 % (runs B), which a two-pole loop would read as 72.9 to 76.0 deg of
margin. The `cmfb` transient holds CMFB_TP 100 mV under its point for 20 ns and then lets the SC
CMFB alone settle the common mode over 60 periods; the figures are the means over the last
period. In phi2 the output common mode settles within a fraction of a millivolt of VOCM. In
phi1 it rests a few millivolts higher, because the charge of the CMFB switches that open at the
end of phi2 stays on CMFB_TP until the next phi2, so the mean is 1.2 to 2.6 mV.

The input-referred offset has a sigma of 3.28 mV over 30 samples at tt (run B), over the
3.0 mV that the input pair alone is allowed (dp_n's offset_n row). The loads and cascodes add to
the pair's own 2.25 mV (run D of `docs/dp-hand-calc.md`). Both S/Hs cancel the offset to first order (design review, case 1), so the
row is recorded as a stretch and listed in `signoff/pending`.

Supply current at tt is 0.442 mA for `ota_core` and 0.087 mA for `bias_ws` with IREF counted
(run D), within the 0.45 and 0.1 mA of the plan.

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
| Unity gain frequency | 207MHz | 155.0 MHz |
| Phase margin | 63.4° | 85.3 deg |
| Slew rate | 113V/ μs | 57.0 V/us into 2.3 pF |
| Settling time | 16.19ns | not measured |
| Sample/load capacitances | 1pF | 1 pF |
| Differential output swing | 1.46V | 2.479 V |
| Supply voltage | 2.5V | 3.0 to 3.6 V |

The UGF is lower than the reference's, and the phase margin higher: the 3.3 V devices are
slower, and the design keeps a margin at ss_hot instead of at a typical corner.

## Crossings

The corner table leaves out four crossings, which `signoff/ota_crossings.toml` adds. The ac
bench was run once at each, outside CI (run E). Every row holds, and the lowest UGF, 147 MHz, is
at ff_hot_low, the hot crossing at the low supply.

| crossing | gain (dB) | UGF (MHz) | PM (deg) | gain at VOCM + 0.1 V (dB) |
|---|---|---|---|---|
| ss_cold_high (ss, -40 C, 3.6 V, wcs) | 114.5 | 212.2 | 86.2 | 112.4 |
| ff_hot_low (ff, 85 C, 3.0 V, bcs) | 105.9 | 147.0 | 84.5 | 97.3 |
| ss_bcs (ss, 85 C, 3.0 V, bcs) | 111.1 | 159.3 | 85.7 | 106.9 |
| ff_wcs (ff, -40 C, 3.6 V, wcs) | 112.6 | 213.7 | 85.8 | 106.3 |

## Cross-checks

`tests/test_ota.py` compares three figures at tt with a hand calculation (run D):

| figure | bench | by hand | difference |
|---|---|---|---|
| UGF | 182.8 MHz | gm1 / (2 pi (1 pF + Cc + Cs)) = 207.4 MHz | 12 % |
| phase margin | 86.0 deg | 74.1 deg from the small step's 0.064 % overshoot | 14 % |
| slew rate | 61.4 V/us | I_tail / (2 (2.3 pF + Cc + Cs)) = 68.5 V/us | 10 % |

Each test fails past 20 %. The UGF by hand leaves out the cascodes' drain and the boosters'
capacitance on the outputs, and the overshoot reads low because the loop has more than two poles.

## Boosters and settling

The plan asks each booster's unity-gain frequency to sit above the main UGF and below its second
pole, so that the pole-zero doublet a booster makes does not leave a slow settling tail. The
boosters here are slower than that (run D, case `ota_booster`, each booster open-loop with its
cascode's gate as the load):

| corner | booster_n gain (dB) | booster_n UGF (MHz) | booster_p gain (dB) | booster_p UGF (MHz) | main UGF (MHz) |
|---|---|---|---|---|---|
| tt | 53.5 | 55.1 | 45.1 | 121.5 | 182.9 |
| ss_hot | 53.2 | 54.6 | 44.7 | 102.0 | 155.0 |
| ss_cold | 53.0 | 71.0 | 45.1 | 143.8 | 209.2 |
| ff_cold | 52.7 | 59.0 | 45.4 | 151.4 | 220.4 |
| sf | 53.3 | 56.4 | 45.1 | 117.3 | 183.8 |
| fs | 53.7 | 53.8 | 45.0 | 125.7 | 180.7 |

booster_n drives the gates of 16 fingers of 5 um by 0.5 um from a 5 uA input pair, and its
unity-gain frequency is about a third of the main one. Its doublet still lies near 55 MHz, a
time constant of about 3 ns. The 20 mV step of the unity-gain buffer settles to 0.01 % within
10.8 ns at tt, 13.3 ns at ss_hot and 9.2 ns at ff_cold (run B's records; the tt figure is also
checked by `test_small_step_settles_fast` in run D, which fails past 20 ns), so the doublets
leave no tail that a 45 ns half period would see. The plan's rule itself is not met, and the
item stays open in `signoff/pending` as plan/ota:booster_ugf. Meeting it would take about three
times booster_n's current, over the 0.45 mA of `ota_core`, or smaller NMOS cascodes, which
would take headroom from the output swing.

## Runs

From the project's root:

- A: `signoff sim signoff/ota.toml ac --schematic` (six corners, the gain at VOCM +- 0.1 V)
- B: `signoff sim signoff/ota.toml step --schematic` (six corners, 30 samples at tt)
- C: `signoff sim signoff/ota.toml swing --schematic` and `signoff sim signoff/ota.toml cmfb --schematic`
- D: `python3 -m pytest -q -s tests/test_ota.py` (operating points at each corner, currents,
  cross-checks; cases `ota_acop`, `ota_stepop` and `ota_current` in tests/cases/bench/)
- E: `signoff sim signoff/ota_crossings.toml ac --schematic --corner NAME --samples 0`, for each
  crossing

## Device curves

The OTA is sized by gm/Id from curves of the kit's own sg13_hv devices. The bench
`benches/gmid.sp.j2` holds single devices of W = 10 um and ng = 1 at |VDS| = 1.0 V, with source and
body at their rail, and sweeps VGS from 0 to 2.0 V in 5 mV steps. It reads id, gm, gds, the gate
capacitance and vth from each device's operating point and writes one curve file per device. The
gate capacitance Cgg is the PSP model's intrinsic cgg plus the overlaps cgsol and cgdol, and
fT = gm / (2 pi Cgg). You can read Id/W, gm/gds and fT for a chosen gm/Id from the plots or
from the table below, and scale W from Id/W.

| run | command, from the project's root |
|---|---|
| A | `python3 -m withhold.gmid docs/img` (tt, ss_hot and ff_cold from `signoff/corners.toml`, run folders in build/gmid/, writes the plots and prints both tables) |
| B | `python3 -m pytest -q tests/test_gmid.py` (the curve reader, and the NMOS L = 0.5 um curve against a second op-point run at VGS = 0.8 V) |

Read-off values at tt, from run A:

| device | L (um) | gm/Id (1/V) | Id/W (uA/um) | gm/gds | fT (GHz) | VGS (V) |
|---|---|---|---|---|---|---|
| NMOS | 0.5 | 8 | 6.87 | 48 | 4.31 | 0.863 |
| NMOS | 0.5 | 12 | 2.40 | 51 | 2.41 | 0.755 |
| NMOS | 0.5 | 16 | 1.01 | 53 | 1.46 | 0.693 |
| NMOS | 1 | 8 | 2.73 | 101 | 1.00 | 0.844 |
| NMOS | 1 | 12 | 0.93 | 113 | 0.55 | 0.734 |
| NMOS | 1 | 16 | 0.39 | 124 | 0.34 | 0.672 |
| PMOS | 0.5 | 8 | 1.61 | 203 | 1.16 | 0.826 |
| PMOS | 0.5 | 12 | 0.55 | 238 | 0.64 | 0.716 |
| PMOS | 0.5 | 16 | 0.22 | 255 | 0.37 | 0.650 |
| PMOS | 1 | 8 | 0.77 | 678 | 0.29 | 0.853 |
| PMOS | 1 | 12 | 0.27 | 875 | 0.17 | 0.746 |
| PMOS | 1 | 16 | 0.11 | 1006 | 0.10 | 0.680 |

The values are read on the strong-inversion side of each curve, above the peak of gm/Id, and
VGS is the magnitude. In run B the curve's gm/Id at VGS = 0.8 V (10.00 /V) matches the second
op-point run within 0.2 %, and its fT (3.17 GHz) matches the model's own fug within 0.2 %.

The bench also prints gm/Id at Id/W = 1 and 10 uA/um for both devices at L = 0.5 um, and the
threshold shift of the body-effect device, at each corner of run A:

| corner | NMOS, 1 uA/um (1/V) | NMOS, 10 uA/um (1/V) | PMOS, 1 uA/um (1/V) | PMOS, 10 uA/um (1/V) | dVth at VSB = 0.5 V (mV) |
|---|---|---|---|---|---|
| tt | 16.1 | 6.82 | 9.66 | 3.46 | 102 |
| ss_hot | 13.9 | 5.89 | 8.55 | 3.04 | 108 |
| ff_cold | 18.9 | 8.00 | 11.1 | 3.99 | 96.9 |

These are the figures gmid_n050_j1, gmid_n050_j10, gmid_p050_j1, gmid_p050_j10 and
dvth_nb050_mv. Of these three corners, ss_hot gives the lowest gm/Id at a given Id/W, so you
should size for gm at ss_hot.

### Body effect

In the OTA the input pair's source sits about 0.5 V above VSS. The bench therefore adds one NMOS
of L = 0.5 um with VSB = 0.5 V (dashed in the NMOS plots). Its threshold is 102 mV higher at tt
(run A), so you need about 0.11 V more VGS for the same gm/Id. Its gm/Id against Id/W stays
close to the VSB = 0 curve. At gm/Id = 12 /V it carries 2.49 uA/um instead of 2.40 uA/um, with
gm/gds of 46 instead of 51 (run A, build/gmid/tt/gmid_nb050.txt).

### Plots

![gm/Id against Id/W, NMOS](img/gmid_nmos_gmid.png)

![gm/Id against Id/W, PMOS](img/gmid_pmos_gmid.png)

![gm/gds against gm/Id, NMOS](img/gmid_nmos_gain.png)

![gm/gds against gm/Id, PMOS](img/gmid_pmos_gain.png)

![fT against gm/Id, NMOS](img/gmid_nmos_ft.png)

![fT against gm/Id, PMOS](img/gmid_pmos_ft.png)

Every plot is made by run A and names it in its footer. The curves are at tt, one per L, with
L = 0.5 um also drawn dotted at ss_hot and ff_cold.

### Model behaviour to keep in mind

- gm/Id peaks near VGS = 0.45 V (28.6 /V for the NMOS and 25.6 /V for the PMOS at L = 0.5 um,
  tt) and falls again below it. This happens below 0.005 uA/um, far under any bias of the OTA.
- The PMOS gives 4 to 8 times the gm/gds of an NMOS of the same L at |VDS| = 1.0 V (238
  against 51 at L = 0.5 um and gm/Id = 12 /V). Check the PMOS loads at their real VDS before
  you count on this.
- L = 0.45 um gives the NMOS less gm/gds than L = 0.5 um (44 against 51 at 12 /V), and
  L = 0.40 um does the same for the PMOS (144 against 238).
- gds stays positive over every sweep at all three corners. fT keeps rising up to VGS of 1.6 V
  or more, where gm/Id is below 1.5 /V, so it has no peak inside the plotted range.
