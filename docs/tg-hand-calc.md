# tg: the sampling switch and its hand calculation

tg is the transmission gate that the S/H pair uses as its sampling switch: one sg13_hv_nmos
finger of 1.6 um by 0.45 um and one sg13_hv_pmos finger of 4.0 um by 0.40 um in parallel,
with complementary gates. `tgate()` in `withhold/primitives/tgate.py` draws it, and the cell
is `tg` in `withhold/layout.py`, with its schematic in `schematics/tg.spice`. The bench is
`benches/tg.sp.j2`, run by `withhold/bench.py`, and the rows are in `signoff/primitives.toml`.

The NMOS sits in its own p+ ring on the left. The PMOS sits to the right in an n-well ring,
with an outer p+ ring around the well. The NMOS ring's right side is also the outer ring's
left side, so VSS is one piece of Metal1. The A and B buses run on Metal2 above both rows,
and each gate has its own Metal2 bus below its row.

| port | layer | connects |
|---|---|---|
| A, B | Metal2 | the switch terminals, interchangeable |
| CLK | Metal2 | NMOS gate, high closes the switch |
| CLKB | Metal2 | PMOS gate, the complement of CLK |
| VDD | Metal1 | n-well and its n+ ring (PMOS body) |
| VSS | Metal1 | both p+ rings (NMOS body, substrate) |

## Symmetry of A and B

The channel charge of an opening switch splits between A and B, and a switch whose two ends
differ splits it unevenly even when both ends see the same impedance. `tgate()` therefore
accepts only odd finger counts. With an odd count the source and drain strips alternate
A B ... A B, each net gets the same number of end and inner strips, and the row mirrored
about its centre is the same row with A and B exchanged. The extracted tg has 0.608 um2 of
junction on each side of the NMOS and 1.52 um2 on each side of the PMOS. Only the wiring
differs: the B strips reach past the A bus to the farther one, and the
turned-round bench reads 0.02 fC apart at every corner.

No dummy fingers are drawn. A switch has no partner device to match, so end dummies would
buy nothing. Half-size compensation dummies, clocked in antiphase, cancel only the half of
the channel charge that reaches their own side, and only while A and B see equal impedances.
In the S/H the switch that opens first has VOCM on one side and the sampling capacitor on the
other, and the complementary NMOS and PMOS charges of tg already cancel to within 0.6 fC. The
dummies would add gate capacitance to CLK and CLKB and junction capacitance to B.

## Sizes

Each S/H samples onto 1 pF in a half period of 50 ns (10 MHz), and the sample must settle
within 10 time constants at the worst corner. The on-resistance must therefore stay at or
under 5 kOhm over the whole input range. Both lengths are the kit minimum (0.45 um NMOS,
0.40 um PMOS), because a longer gate only adds channel charge for the same conductance.

The greatest on-resistance sits at 1.95 to 2.63 V, where the NMOS, with its body effect, is
nearly off. The PMOS width alone sets it. A pair of 1 um fingers reads 10.9 kOhm at ss_hot,
and the PMOS at 4.0 um brings the switch to 2.98 kOhm, 17 time constants in 50 ns and 1.7
times under the limit. A wider PMOS would add charge and capacitance onto the sampling
capacitor for settling that the S/H does not need.

The NMOS width then hardly moves the on-resistance, so it is chosen to cancel the PMOS's
charge at 1.7 V. These are one-off runs of the bench's charge circuit with bare devices
written as the extraction writes them (`pre_layout=0`, no wiring), not kept:

| w_n (um), w_p = 4.0 um | ron_max at ss_hot (kOhm) | qoff at tt (fC) | least qoff (fC) | greatest qoff (fC) |
|---|---|---|---|---|
| 2.2 | 2.914 | -0.845 | -1.724 (ff_cold) | -0.044 (ss_hot) |
| 1.8 | 2.950 | -0.349 | -1.054 (ff_cold) | 0.296 (ss_hot) |
| 1.6 | 2.976 | -0.102 | -0.718 (ff_cold) | 0.466 (ss_hot) |

At 1.6 um the spread over the corners is centred on zero, so the NMOS is drawn at 1.6 um.

## Figures

The bench sweeps the input from 0 to VDD in 10 mV steps with A and B 1 mV apart, and reads
the greatest on-resistance and the input where it occurs. For the charge, it drives A at
1.7 V, the S/H's common mode, and holds B on 1 pF. Ideal clock sources with 0.2 ns edges open
the switch at 10 ns and close it at 40 ns. The charge of an edge is the step of B across it
times 1 pF: 20 ns after the turn-off edge, and at the end of the turn-on edge. A second copy
of the switch, turned round, gives the same figures for A. The turn-off edge is the one that
sets a sampled value, and the turn-on charge is settled away while the switch is closed.

| corner | ron_max_kohm | ron_max_vin_v | qoff_b_fc | qoff_a_fc | qon_b_fc | qon_a_fc |
|---|---|---|---|---|---|---|
| tt | 1.899 | 2.29 | 0.026 | 0.004 | -0.025 | -0.003 |
| ss_hot | 2.976 | 1.95 | 0.580 | 0.561 | -0.576 | -0.557 |
| ss_cold | 2.573 | 1.96 | 0.478 | 0.458 | -0.474 | -0.454 |
| ff_cold | 1.209 | 2.63 | -0.578 | -0.602 | 0.578 | 0.602 |
| sf | 1.804 | 2.24 | 0.236 | 0.214 | -0.233 | -0.211 |
| fs | 2.005 | 2.34 | -0.182 | -0.204 | 0.183 | 0.205 |

Extracted netlist of this commit, run A. A positive charge raises the held plate.

| row | figure | limit | worst (run A) |
|---|---|---|---|
| ron_max | tg.ron_max_kohm | <= 5.0 kOhm | 2.976 kOhm at ss_hot |
| qoff_b | tg.qoff_b_fc | -1.5 to 1.5 fC | 0.580 fC at ss_hot |
| qoff_a | tg.qoff_a_fc | -1.5 to 1.5 fC | -0.602 fC at ff_cold |

The charge limit comes from the held-value budget of 3 mV. A charge q left on one 1 pF
sampling capacitor moves its held value by q / 1 pF, 1 mV for each fC. The rows allow 1.5 fC
either way, half of the budget, and leave the other half to the OTA's offset residue, its
finite gain and settling. In the differential S/H the two sides' charges are equal to first
order and cancel as common mode, but the rows do not count on that.

Note that the schematic reads about 1 fC more positive than the layout (run B: 1.032 fC at
tt, 1.508 fC at ss_hot, 0.530 fC at ff_cold). The kit's schematic devices default to
`pre_layout=1`, which lengthens the gate overlap (LOV 34.7 nm in place of 10.7 nm for the
PMOS, 63.9 nm in place of 53.9 nm for the NMOS) and adds a fringe capacitance, while the
extracted devices carry `pre_layout=0`. The rows judge the extracted netlist, and the sizes
were chosen for it. The on-resistance is the same in both.

The clock edge hardly matters. With 1 ns edges in place of 0.2 ns, the schematic's qoff_b
moved by at most 0.06 fC at tt, ss_hot and ff_cold (a one-off run, not kept).

The extracted wiring puts 1.34 fF between A and B, mostly the two buses side by side. While
the switch is open, a step at A therefore reaches a floating 1 pF at B as 1.3 mV per volt.
The S/H must count this where a held plate floats while the other end of its switch moves.

## Hand calculation

At tt and 1.7 V the op point of the schematic gives gds = 420.2 uS for the NMOS and 225.4 uS
for the PMOS (A and B 1 mV apart), so 1/(gds_n + gds_p) = 1.549 kOhm. The bench's sweep reads
1.548 kOhm at the same input. The test fails on a difference over 20 %, which catches a
factor of 2 in the figure's scale or a measurement at the wrong input. The NMOS carries two
thirds of the conductance at 1.7 V, and the PMOS takes over above about 2 V, where the
greatest value lies.

The charge measurement is checked with stand-in switches whose clocks couple a known charge:
2 fF from CLK to B and 1 fF to A must read -6.59 fC and -3.30 fC at turn-off and the same
with the opposite sign at turn-on, and coupling from CLKB must read the opposite signs. A
swapped edge, side or sense fails these cases. Stand-ins whose resistance rises and falls
with the input check that the greatest value is found at either end of the sweep.

## Faults

| fault | patch | caught by |
|---|---|---|
| tg_no_ptap_ring | `tests/faults/tg_no_ptap_ring.patch` | lvs:tg, the NMOS body on an untied substrate |
| tg_no_nwell_ring | `tests/faults/tg_no_nwell_ring.patch` | lvs:tg, the PMOS body on a floating well |
| tg_no_outer_ptap_ring | `tests/faults/tg_no_outer_ptap_ring.patch` | the ring test `test_rings_close_nest_and_share_the_vss_side`, run by signoff as the fault's command |

The outer p+ ring is not caught by lvs:tg or drc:tg. Both were tried in run A with a
`[[fault]]` entry that was added for the run and then taken out. The side that the ring
shares with the NMOS ring stays, so the substrate is still tied to VSS and the extracted
netlist does not change. Every device also stays within the latch-up distance (LU.a, LU.b)
of a tap. The ring collects carriers around the well, which neither LVS nor the deck's rules
see. Its fault entry therefore runs the unit test `test_rings_close_nest_and_share_the_vss_side`
in `tests/test_tgate.py`, which reads the rings from the drawing and fails on the patch.

## Crossings

The corner table leaves out four crossings, which `signoff/crossings.toml` adds as corners of
its own. Each was run once outside CI on the extracted tg (run D), and every row holds. The
bench's 1 pF loads are ideal, so the capacitor corner does not move tg's figures, and ss_bcs
and ff_wcs repeat ss_hot and ff_cold.

| crossing | ron_max (kOhm) | at input (V) | qoff_b (fC) | qoff_a (fC) |
|---|---|---|---|---|
| ss_cold_high (ss, -40 C, 3.6 V) | 1.918 | 2.51 | -0.706 | -0.730 |
| ff_hot_low (ff, 85 C, 3.0 V) | 1.946 | 2.05 | 0.805 | 0.785 |
| ss_bcs (ss, 85 C, 3.0 V, bcs) | 2.976 | 1.95 | 0.580 | 0.561 |
| ff_wcs (ff, -40 C, 3.6 V, wcs) | 1.209 | 2.63 | -0.578 | -0.602 |

## Runs

From the project's root:

- A: `make layout && signoff run signoff/primitives.toml` (extracted tg, every corner, and
  the faults)
- B: `signoff sim signoff/primitives.toml tg --schematic` (schematic, every corner)
- C: `python3 -m pytest -q -s tests/test_tg_bench.py` (the hand calculation at tt and the
  stand-in switches; cases in `tests/cases/bench/`)
- D: `signoff sim signoff/crossings.toml tg --corner NAME --samples 0`, for each crossing
