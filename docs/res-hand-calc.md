# res_bias: bias_ws's resistors and their hand calculation

res_bias holds the two rppd resistors of `bias_ws`: XRX, which lifts VXREF 0.3 V over the
replica source RT at 5 uA, and XRY, which sets VYREF below VDD at 10 uA. Each is
0.5 um wide and folded into 8 segments with 7 bends, and both sit in one p+ ring on VSS, which
is their body tie. `rppd_resistors()` in `withhold/primitives/resistor.py` draws them, the cell
is `res_bias` in `withhold/layout.py`, its schematic is `schematics/res_bias.spice` and its
bench is `benches/res.sp.j2`. The rows r_x and r_y in `signoff/primitives.toml` are the
project's own. The cell is 17.84 um by 17.60 um.

| port | layer | connects |
|---|---|---|
| XA, XB | Metal2 | XRX's ends: VXREF and RT in bias_ws |
| YA, YB | Metal2 | XRY's ends: VDD and VYREF in bias_ws |
| VSS | Metal1 | the p+ ring, the resistors' body |

The four buses run below the resistors across the whole cell, so a block can reach each one
from either side. Each end segment's contact drops on Metal1 to its own bus.

## Folds

The kit's model and PCell describe a folded rppd by the length l of one straight segment, the
number of bends b and the poly space ps between segments. Each bend counts as two corner
squares of 1/kappa = 0.54 of a square each, plus the ps between the segments, so the model's
length is

leff = (b + 1) l + b (2 weff / kappa + ps), with weff = w + 0.006 um and kappa = 1.85.

Magic's generator (`sg13g2::rppd` with `snake 1`) draws segments 0.48 um apart (ps), with the
bend squares inside each segment's length, and carries the body 0.2 um past each end segment
under its contact head. For b + 1 segments of drawn length l_d the straight parts add up to
(b + 1) l_d + 0.4 - 2 w b, so the generator takes the model's l and draws

l_d = l + (2 w b - 0.4 um) / (b + 1).

l_d must land on the 10 nm grid, because the generator centres the fold on its origin, and
`rppd_resistors()` refuses any other l with the two nearest that can be drawn. The lengths
that each tool gives for the same fold then differ:

| | XRX | XRY |
|---|---|---|
| schematic (model) l, b, ps | 10.095 um, 7, 0.48 um | 10.725 um, 7, 0.48 um |
| drawn segment l_d | 10.92 um | 11.55 um |
| Magic's extraction: body area over w | 91.12 um | 96.16 um |
| KLayout deck: an end segment's inner edge plus w | 11.12 um | 11.75 um |
| model's leff | 87.949 um | 92.989 um |
| bias_ws's straight resistor | 88 um | 93 um |

Magic counts every bend square as a whole square, so its 91.12 um, simulated as a straight
resistor, reads 3.6 % high. signoff's lvs sets it against (b + 1) l + b (ps + 2 w) of the
schematic, which is 91.12 um as well, and its extracted netlist carries the schematic's l, b
and ps, so the rows are simulated with the kit's model of a bent resistor. Note that this lvs
accepts a bent resistor's layout up to 2 w per bend longer than the schematic, which passes a
schematic l from 9.7 to 10.2 um against XRX as drawn (run C). The rows, not lvs, hold l
tighter.
The KLayout deck compares l, b and ps exactly, and `python3 -m withhold.lvs_klayout` writes
its l (11.12 um) from the schematic's for `make lvs-klayout`.

## Kit generator

The kit's snake drawing (`sg13g2::res_snake_device` in `ihp-sg13g2-res.tcl`) pops two boxes
more than it pushes. The first extra pop makes the box that it is called with the origin of
the drawing inside the generated cell, and the second stops it on "Empty stack", which the
layout runner takes as an error. The same slip leaves out the poly between the last segment's
body and its contact head, so the resistor is open: Magic extracts it with one end on both
terminals, l = 0.18 mm and w = -1.22 um (run D). `rppd_resistors()` therefore

- calls the generator at the origin, after two `pushbox`, and moves the cell into place,
- paints the missing 0.5 um by 0.28 um of poly into the generated cell and saves that cell
  into `build/mag`, where a block that places res_bias finds it,
- gives `bar 0` (CntB.h1), `guard 0` (the cell's own ring replaces it) and `vias 0` (the
  generator's via1 pads fail M2.d, and the Metal1 straps replace them),
- draws a repeated resistor once and places the same cell again.

Magic writes no EXTBlock (111/0), without which the kit's decks see no resistor.
`withhold/gds_post.py` adds it to every structure of a GDS that holds an rppd (PolyRes under
pSD and SalBlock): GatPoly and PolyRes grown by 0.18 um (Rppd.d), with gaps under the 0.31 um
of EXTB.b closed. The layout runner calls it for every cell that it draws, so a block that
places res_bias gets EXTBlock in res_bias's structures too. The new boundaries go in before
each structure's end, so every byte that Magic wrote stays and two builds give the same bytes.

## Hand calculation

The kit's model card (`resistors_mod.lib`, with `cornerRES.lib` at res_typ) gives:

| quantity | value |
|---|---|
| sheet resistance rsh_rppd | 260 Ohm per square |
| width of the body in r3_cmc | weff + xw = w + 0.012 um = 0.512 um |
| each end, rzspec / w | 35 Ohm um / 0.5 um = 70 Ohm |
| temperature terms, body | tc1 = 170 ppm/K, tc2 = 0.4 ppm/K2 |
| temperature term, ends | tc1rc = -950 ppm/K |
| nominal temperature | 27 C |

R = rsh x leff / 0.512 um x (1 + tc1 dT + tc2 dT^2) + 2 x 70 Ohm x (1 + tc1rc dT)

At 27 C XRX is 260 x 87.949 / 0.512 + 140 = 44 802 Ohm, and XRY is
260 x 92.989 / 0.512 + 140 = 47 361 Ohm. bias_ws's straight 88 um and 93 um give 44 828 Ohm and
47 367 Ohm, so the folds are 0.06 % and 0.01 % under the resistors that the OTA was designed
with.

| corner | temp (C) | r_x by hand (kOhm) | r_x extracted (kOhm) | r_y by hand (kOhm) | r_y extracted (kOhm) |
|---|---|---|---|---|---|
| tt, sf, fs | 27 | 44.802 | 44.802 | 47.361 | 47.362 |
| ss_hot | 85 | 45.294 | 45.295 | 47.883 | 47.883 |
| ss_cold, ff_cold | -40 | 44.382 | 44.382 | 46.917 | 46.917 |

The extracted values are run A. `tests/test_res_bench.py` holds the bench on the schematic to
the hand values within 0.1 % at 27, 85 and -40 C (run B). The wiring adds 29 fF and no
resistance, and the model's voltage terms move the value by under 10 ppm between 0 and 2.5 V
on RT and between 1 and 20 uA (run E).

- A: `make layout && signoff run -v signoff/primitives.toml`
- B: `python3 -m pytest -q tests/test_res_bench.py`
- C: `signoff extract signoff/primitives.toml res_bias` on copies of the schematic with XRX's l
  at 9.7, 10.0 and 10.2 um (pass) and with b = 6 or a straight l = 88 um (fail), not kept
- D: the generator alone, `magic::gencell sg13g2::rppd` with `w 0.5 l 11 nx 8 snake 1`,
  flattened and extracted by Magic, not kept
- E: the schematic in ngspice at tt with RT at 0, 0.8 and 2.5 V and XRX at 1, 5 and 20 uA, not
  kept

## Bench and rows

The bench holds XB at 0.8 V, near RT, and feeds 5 uA into XA. It holds YA at VDD and draws
10 uA out of YB. The body is at 0 V. r_x and r_y are the voltage across each resistor over its
current.

The locked corner table sets no resistor corner, so signoff runs rppd at res_typ everywhere,
and the rows see the temperature alone: -0.94 % at -40 C and +1.10 % at 85 C. Each row allows
2.5 % either side of its 27 C value: r_x from 43.7 to 45.9 kOhm and r_y from 46.2 to 48.5 kOhm.
The stand-ins of `tests/test_res_bench.py` read, at tt:

| stand-in (`tests/cases/bench/res_*.spice`) | r_x (kOhm) | r_y (kOhm) | caught by |
|---|---|---|---|
| XRX with the deck's l, 11.12 um | 48.97 | 47.36 | r_x at every corner |
| both straight at Magic's l, 91.12 and 96.16 um | 46.41 | 48.97 | both rows at every corner (r_x by 0.2 % at -40 C) |
| XRX a segment short (b = 6) | 39.15 | 47.36 | r_x |
| XB and YA exchanged | 544.8 | 297.4 | both rows |
| bias_ws's straight 88 um and 93 um | 44.83 | 47.37 | signoff's lvs (91.12 um drawn against 88 um), not the rows |

The rows do not see the resistors' spread over process, because no corner sets it. bias_ws
was designed so that only VXREF's 0.3 V step depends on the resistor (`docs/ota-design.md`).

## Ring fault

signoff's lvs compares no resistor body. With the ring left out it extracts both bodies on an
untied substrate and still passes, and the rows read the same. The kit's KLayout deck joins
an rppd's body to the substrate, so there it lands on a net without the VSS pin. The fault
`res_bias_no_ptap_ring` (`tests/faults/res_bias_no_ptap_ring.patch`) is therefore caught by
`make lvs-klayout CELLS=res_bias`, which prints `res_bias: mismatch` with "Port mismatch '$1'
vs. 'VSS'" (run A, check faults).
