# dp_n and dp_p: hand calculations behind their rows

dp_n and dp_p are interdigitated input pairs of 8 fingers of 5 um by 0.5 um a side (sg13_hv,
3.3 V), NMOS and PMOS. dp_n has the size of the OTA's input pair (XM1 and XM2 of `ota_core`).
dp_p is its PMOS counterpart, which the OTA does not use today (its boosters have single 10 um
by 0.5 um input devices). Their rows are in `signoff/primitives.toml`, the cells in
`schematics/dp_n.spice` and `schematics/dp_p.spice`, and the bench is `benches/dp.sp.j2`, run by
`withhold/bench.py`. The rows are the project's own.

The bench prints two figures for each pair:

| figure | meaning |
|---|---|
| gm_n_ms, gm_p_ms | gm of one side: the slope of the drain-current difference over a DC differential step of +-2 mV about balance. With a current-source tail this difference is gm times the differential input. |
| offset_n_mv, offset_p_mv | the differential input V(INP) - V(INN) that balances the two drain currents. A higher threshold on dp_n's INP device reads positive, and a higher \|VTH\| on dp_p's INP device reads negative. |

| row | figure | limit | hand value | schematic value | run |
|---|---|---|---|---|---|
| gm_n | dp.gm_n_ms | >= 0.93 mS | 1.39 mS (EKV, tt), 1.22 x 0.85 = 1.04 mS (gm/Id, ss_hot) | 1.056 mS at ss_hot (worst of 6) | A |
| gm_p | dp.gm_p_ms | >= 0.51 mS | 0.95 mS (EKV, tt), 0.667 x 0.85 = 0.57 mS (gm/Id, ss_hot) | 0.594 mS at ss_hot (worst of 6) | A |
| offset_n | dp.offset_n_mv, sigma of 30 | <= 3.0 mV | 2.32 mV (as drawn) | extracted: 2.25 mV (300 samples) | D |
| offset_p | dp.offset_p_mv, sigma of 30 | <= 2.1 mV | 1.62 mV (as drawn) | extracted: 1.68 mV (300 samples) | D |

Runs, from the project's root:
- A: `signoff sim signoff/primitives.toml dp --schematic` (all six corners, 30 samples at tt)
- B: `signoff sim signoff/primitives.toml dp --schematic --corner tt --samples 300`
- C: `python3 -m pytest tests/test_bench.py` (op point, saturation at every corner, the
  length term; cases in tests/cases/bench/)
- D: `make layout && signoff sim signoff/primitives.toml dp --corner tt --samples 300` (the
  extracted layouts of this commit, tt, 300 fixed-seed samples)
- E: `python3 -m pytest tests/test_bench.py -k common_mode` (the case `dp_vocm`, gates at
  1.65 V and drains at 1.3 V, tt)

## Operating point

Each side carries 100 uA from an ideal 200 uA tail, which exists in the bench only. The dp_n
gates sit at 1.25 V and its drains are held at 1.0 V, so the pair keeps about 0.6 V of VDS.
dp_p is mirrored from the corner's VDD, so both pairs are measured at the same voltages from
their rails. Each side is m x W / L = 8 x 5 um / 0.5 um, so Id/W = 2.5 uA/um.

In the OTA the inputs sit at VOCM, which the OTA's design chooses in the range 1.5 to 1.9 V.
The pair's gm hardly depends on where it sits while it stays saturated. With the gates at
1.65 V and the drains at 1.3 V, dp_n's tail rises to 0.74 V and its body effect grows, yet at
tt gm_n reads 1.231 mS against 1.224 mS and gm_p 0.6645 mS against 0.6668 mS (run E, which
fails on a move over 2 %). The OTA measures its own pair in place.

| corner | gm_n (mS) | gm_p (mS) | dp_n VDS / VDSAT (V) | dp_p VDS / VDSAT (V) |
|---|---|---|---|---|
| tt | 1.224 | 0.667 | 0.60 / 0.16 | 0.75 / 0.22 |
| ss_hot | 1.056 | 0.594 | 0.63 / 0.19 | 0.77 / 0.25 |
| ss_cold | 1.386 | 0.723 | 0.67 / 0.14 | 0.82 / 0.20 |
| ff_cold | 1.445 | 0.758 | 0.56 / 0.14 | 0.72 / 0.20 |
| sf | 1.212 | 0.674 | 0.62 / 0.16 | 0.72 / 0.22 |
| fs | 1.236 | 0.659 | 0.57 / 0.16 | 0.77 / 0.23 |

gm from run A. VDS and VDSAT are from the op point of the case `dp_opgm` (run C), where the
DC-step gm and the op point's device gm agree to 0.1 % at every corner. Holding the drains
at 1.8 V in place of 1.0 V moves gm by 1.3 % (dp_n) and 0.9 % (dp_p) at tt (a one-off
run, not kept).

## gm

EKV in moderate inversion, from the kit's model cards (sg13g2_moshv_parm.lib), slope factor
n = 1.3 assumed, UT = 25.85 mV at 27 C:

| | dp_n | dp_p |
|---|---|---|
| Cox = 3.9 e0 / TOXO | 4.65 fF/um2 (7.43 nm) | 4.97 fF/um2 (6.95 nm) |
| uCox with UO | 217 uA/V2 (UO 467 cm2/Vs) | 91.6 uA/V2 (UO 184 cm2/Vs) |
| Leff = L - 2 LAP | 0.372 um | 0.431 um |
| Ispec = 2 n uCox UT^2 W/Leff | 40.5 uA | 14.8 uA |
| IC = Id / Ispec | 2.5 | 6.8 |
| gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))) | 13.8 /V | 9.5 /V |
| gm at 100 uA | 1.39 mS | 0.95 mS |
| tt schematic | 1.22 mS | 0.67 mS |

The EKV figure is an upper bound: it uses the low-field mobility, without the reduction by the
vertical field (MUE, THEMU) or series resistance; holes lose more (dp_p reads 30 % under it,
dp_n 12 %). The limits therefore start from the gm/Id that the devices show at this Id/W at
tt (12.2 /V and 6.7 /V, run C), not from the EKV value.

Corner spread, by hand, at constant current: the worst corner is ss_hot. At 85 C, UT is 19 %
higher and mobility falls to (358/300)^-1.5 = 0.77; ss has TOXO 4 % thicker. The inversion
coefficient hardly moves (Ispec x 0.77 x 0.96 x 1.42 = 1.05), so gm/Id follows 1/UT times a
small inversion term: about -15 %. The cold corners gain. Simulated: -13.7 % (dp_n) and
-10.9 % (dp_p) at ss_hot.

Limit = tt gm/Id estimate x 0.85 (corners) x 0.90 (margin for the source and wiring
resistance that extraction adds, and for the corner estimate's own error):

- gm_n >= 1.224 x 0.765 = 0.936, written 0.93 mS. ota_core needs about 0.82 mS per side
  (gm = 2 pi x 130 MHz x 1 pF, the schematic target of its UGF), so the limit also keeps the
  pair above what the OTA needs. A pair at half the current (0.78 mS at tt, 0.67 mS at
  ss_hot; a one-off run with a 100 uA tail, not kept) or a per-side/differential mix-up (a
  factor of 2) fails the row.
- gm_p >= 0.667 x 0.765 = 0.510, written 0.51 mS.

## Offset

Pelgrom with the kit's mismatch parameters (sg13g2_moshv_mismatch.lib, used through
sg13g2_moshv_mod_mismatch.lib): delvto and factuo have a sigma of X_mm / sqrt(m w l) (w, l in
um) per instance, and w and l each an absolute sigma of 3 nm per instance. A pair's offset sigma
is sqrt(2) x that of one side.

The netlist decides the length term. signoff simulates the extracted layout, which has one
instance per finger: each side averages eight draws of delvto (which gives the area law,
m w l = 8 x 5 x 0.5 = 20 um2) and eight draws of l (3/sqrt(8) = 1.06 nm a side). The schematic,
written m = 8 as signoff's LVS wants, gives the eight fingers one draw of l, so its length term
is sqrt(8) larger. The limits are set on the netlist that the row judges, the drawn one.

| term | dp_n as drawn | dp_p as drawn | dp_n, schematic (m = 8) | dp_p, schematic |
|---|---|---|---|---|
| delvto: sqrt(2) x A / sqrt(20) | A = 7 mV um: 2.21 mV | A = 4.5 mV um: 1.42 mV | 2.21 mV | 1.42 mV |
| factuo: sqrt(2) x A / sqrt(20) x Id/gm | 0.16 % x 82 mV = 0.13 mV | 0.13 % x 150 mV = 0.19 mV | 0.13 mV | 0.19 mV |
| dl: sqrt(2) x (3 nm / sqrt(fingers per draw)) x (offset per nm) | 1.5 nm x 0.464 mV/nm = 0.70 mV | 1.5 nm x 0.495 mV/nm = 0.74 mV | 4.24 nm: 1.97 mV | 4.24 nm: 2.10 mV |
| dw: the same with / 5 um x Id/gm | 0.02 mV | 0.05 mV | 0.07 mV | 0.13 mV |
| sigma, root sum of squares | 2.32 mV | 1.62 mV | 2.96 mV | 2.55 mV |
| 300 samples | 2.25 mV (run D) | 1.68 mV (run D) | 3.04 mV (run B) | 2.52 mV (run B) |

The offset per nm of length is the one figure not taken from the model cards by hand: the INP
device 3 nm longer gives 1.39 mV (dp_n) and -1.49 mV (dp_p) in the dp bench at tt (the case
`dp_dl`, run C, which checks it). It is larger than the beta term alone (Id/gm / Leff = 0.22
mV/nm for dp_n) because VTH rolls off with L at 0.5 um.

The limit covers the scatter of the statistic itself. signoff takes the standard deviation of
30 fixed-seed samples; about the true sigma it scatters as chi(29)/sqrt(29): 1st, 50th and
99th percentiles 0.70, 0.99 and 1.31. A fixed seed makes the figure repeatable, but every
change of netlist (an extraction, a renumbering) draws it again. Limit = hand sigma x 1.31,
rounded down:

- offset_n <= 2.32 x 1.31 = 3.04, written 3.0 mV. A pair with half the gate area (four fingers
  a side) would sit at 3.3 mV and fail.
- offset_p <= 1.62 x 1.31 = 2.12, written 2.1 mV.

With dp_n as the OTA's input pair, its offset is about 7 mV at 3 sigma, more than twice the
specification's 3 mV held-value rows. The S/H stages must therefore cancel it, which is case 1
of `doc/design_review.rst`.
