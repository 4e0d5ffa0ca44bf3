# cm_n and cm_p: sizes and hand calculations

cm_n and cm_p are 1:8 wide-swing cascode current mirrors drawn by `cascode_mirror`, NMOS and
PMOS. cm_n gives 340 uA from a 42.5 uA reference, the current of the OTA's tail, and cm_p gives
170 uA (half of it) from 21.25 uA. They were sized as the OTA's tail source and load stacks.
The OTA as built does not use them: its tail is a single device driven by the CMFB, and its
loads are plain PMOS current sources under gain-boosted cascodes (`docs/ota-design.md`).

Every finger is 5 um wide. The mirror devices are 1 um long, for output resistance and
matching, and the cascodes 0.5 um. The reference has 2 fingers and the output 16, so each
finger of cm_n carries 21 uA and sits about 0.29 V over threshold at tt (VGS 0.90 V, VTH
0.62 V). Each finger of cm_p carries 10.6 uA with a VSG of about 1.0 V.

## Layout

A finger is a mirror device and its cascode in series on one diffusion. Two fingers share a
drain strip, and neighbouring pairs share a source strip, so the row reads S Gm X Gc D Gc X Gm S
for each pair. The pairs are placed symmetrically (O O O O R O O O O for 2:16), so that the
reference and the output have their centroids at the middle of the row, and a dummy gate at
each end is held off on the rail. The middle nodes of each device are joined on Metal2, and a
Metal3 strap left of the row ties the reference drains (IN) to the mirror gates. The sources
drop onto the inner ring, which is VSS for cm_n and the n-well tie (VDD) for cm_p, and cm_p has
an outer p+ ring on VSS.

| port | cm_n | cm_p |
|---|---|---|
| IN | reference current in, drain of the reference cascode and mirror gates | reference current out, the same nodes |
| OUT | output current, drain of the output cascode | the same |
| CASC | cascode gates | cascode gates |
| VDD | none | sources, n-well and its n+ ring |
| VSS | sources, body and p+ ring | outer p+ ring |

## Bench

`benches/cm.sp.j2` feeds each reference from an ideal current source and holds the cascode
gates 0.4 V beyond the mirror gates with a behavioural source, which stands in for the
wide-swing bias of `bias_ws`. Each mirror device then keeps about 0.4 V of VDS against a VDSAT
of 0.22 to 0.30 V. The outputs are held 1.0 V from their rails and stepped by 50 mV to each side.

| figure | meaning |
|---|---|
| ratio_n_pct, ratio_p_pct | output current over 8 times the reference, less one, in percent. More output current reads positive for both cells. |
| rout_n_mohm, rout_p_mohm | 100 mV over the change of output current between the two steps |

## Rows

The rows are the project's own. The ratio limit of 1 % is six times below the 6 % that one
finger too many or too few would give. The sigma limit of 2 % keeps three sigma of the tail
inside 6 %, far inside the 32 % that the 0.34 mA tail can lose before it falls under the
0.23 mA of the slew rate. The
output-resistance limits sit under the worst corner by about a factor of 1.8 and 2.1, and far
above a stack whose cascode is lost, which leaves about ro of the mirror devices (15 kOhm for
cm_n and 52 kOhm for cm_p at tt).

| row | figure | limit | schematic, worst of 6 corners | run |
|---|---|---|---|---|
| ratio_n | cm.ratio_n_pct | -1 to 1 % | 0.049 % at fs | A |
| ratio_p | cm.ratio_p_pct | -1 to 1 % | -0.006 % at ss_hot | A |
| rout_n | cm.rout_n_mohm | >= 0.3 MOhm | 0.551 MOhm at ss_hot | A |
| rout_p | cm.rout_p_mohm | >= 2.0 MOhm | 4.20 MOhm at ss_hot | A |
| ratio_sigma_n | cm.ratio_n_pct, sigma of 30 | <= 2 % | 1.38 % at tt | B |
| ratio_sigma_p | cm.ratio_p_pct, sigma of 30 | <= 2 % | 1.02 % at tt | B |

The extracted figures of each sign-off run are in `docs/primitives.md`.

## Output resistance by hand

A cascode stack's output resistance is

    Rout = ro_c + ro_m + (gm_c + gmb_c) ro_c ro_m

with the cascode's body effect counted, because its source sits above the body. At tt the op
point gives (run C):

| cell | gm_c | gmb_c | 1/gds_c | 1/gds_m | hand | bench | difference |
|---|---|---|---|---|---|---|---|
| cm_n | 3.384 mS | 0.682 mS | 11.29 kOhm | 15.00 kOhm | 0.714 MOhm | 0.713 MOhm | 0.1 % |
| cm_p | 1.210 mS | 0.477 mS | 79.37 kOhm | 52.19 kOhm | 7.12 MOhm | 7.09 MOhm | 0.4 % |

The test fails on a difference over 30 %. cm_n's output resistance is low against cm_p's
because the 0.5 um sg13_hv NMOS cascode has a short ro, and its (gm_c + gmb_c) ro_c is only 46. This
is acceptable for the tail, whose output resistance sets only the common-mode gain. The OTA's
differential gain comes from its boosted cascodes.

A second test puts known loads beside each output: 1 % more current must raise the ratio
figure by 1.00 +- 0.05 points, and 1 MOhm in parallel must read as the parallel value within
2 %. This catches a swapped sense or a factor of 2 in either figure.

## Corners

| corner | ratio_n (%) | ratio_p (%) | rout_n (MOhm) | rout_p (MOhm) | cm_n mirror VDS / VDSAT (V) | cm_p mirror VDS / VDSAT (V) |
|---|---|---|---|---|---|---|
| tt | 0.038 | -0.001 | 0.713 | 7.09 | 0.41 / 0.25 | 0.39 / 0.27 |
| ss_hot | 0.029 | -0.006 | 0.551 | 4.20 | 0.40 / 0.28 | 0.39 / 0.30 |
| ss_cold | 0.008 | -0.006 | 0.770 | 9.71 | 0.40 / 0.23 | 0.37 / 0.24 |
| ff_cold | 0.047 | 0.001 | 0.840 | 12.2 | 0.43 / 0.22 | 0.39 / 0.23 |
| sf | 0.028 | 0.001 | 0.689 | 7.52 | 0.41 / 0.25 | 0.39 / 0.27 |
| fs | 0.049 | -0.004 | 0.736 | 6.67 | 0.42 / 0.25 | 0.39 / 0.27 |

The corner table leaves out two crossings, which were run once outside CI: slow and cold at
the high supply (ss_cold at 3.6 V, run D) and fast and hot at the low supply (ff_cold moved
to 85 C and 3.0 V, run E). Every row holds at both. The mirrors hold no capacitor, so the
capacitor crossings of `signoff/crossings.toml` (ss_bcs and ff_wcs) repeat ss_hot and ff_cold
exactly.

| crossing | ratio_n (%) | ratio_p (%) | rout_n (MOhm) | rout_p (MOhm) | run |
|---|---|---|---|---|---|
| ss, -40 C, 3.6 V | 0.008 | -0.006 | 0.770 | 9.71 | D |
| ff, 85 C, 3.0 V | 0.081 | 0.009 | 0.649 | 5.38 | E |

Runs, from the project's root:
- A: `signoff sim signoff/primitives.toml cm --schematic` (all six corners)
- B: `signoff sim signoff/primitives.toml cm --schematic --corner tt --samples 30`
- C: `python3 -m pytest -s tests/test_cascode_mirror.py` (op point at tt, saturation at every
  corner, the known loads; cases `cm_op` and `cm_load` in tests/cases/bench/). The VDS columns
  above come from its case `cm_op` at each corner.
- D: `signoff sim signoff/primitives.toml cm --schematic --corner ss_cold --at vdd=3.6 --samples 0`
- E: `signoff sim signoff/primitives.toml cm --schematic --corner ff_cold --at temp=85 --at vdd=3.0 --samples 0`
