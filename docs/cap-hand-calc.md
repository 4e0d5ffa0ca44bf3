# cap_array_sh: the S/H capacitors and their hand calculation

cap_array_sh holds the six 1 pF capacitors of the S/H pair: Cs+ and Cs- of the I stage, and
Cs+, Cs-, Ch+ and Ch- of the Q stage. Each is 8 cap_cmim units of 9.075 um by 9.075 um, placed
in one common-centroid array of 9 x 9 units, a 7 x 7 core inside a ring of dummies. The cell
is drawn by `cap_array()` in `withhold/primitives/cap_array.py`, its schematic is
`schematics/cap_array_sh.spice` and its bench is `benches/cap.sp.j2`, run by
`withhold/bench.py`. The rows in `signoff/primitives.toml` are the project's own.

## Ports

| port | what |
|---|---|
| CSIP_T, CSIP_B | I stage Cs+, top plate (TopMetal1) and bottom plate (Metal5) |
| CSIN_T, CSIN_B | I stage Cs- |
| CSQP_T, CSQP_B | Q stage Cs+ |
| CSQN_T, CSQN_B | Q stage Cs- |
| CHQP_T, CHQP_B | Q stage Ch+ |
| CHQN_T, CHQN_B | Q stage Ch- |
| VSS | both plates of every dummy, to ground |

The top plates are the ones to put on the OTA inputs (Ch's plate a), because the bottom plates
carry the array's Metal5 and Metal4 parasitics to the substrate. Every port is labelled on
Metal3 at the left end of its trunk, except VSS, which is labelled on the Metal5 of the
lower-left dummy.

## Array

The core is the smallest odd square that holds every unit, so that a capacitor with one unit
more can take the centre place. Places mirrored through the centre are dealt out in pairs,
innermost first, to the capacitors in turn, forwards and then backwards, so every capacitor has
inner and outer pairs. Each capacitor's centroid is therefore exactly at the centre, and the
generator checks it in whole half pitches. The centre itself is a dummy while every count is
even. The core as drawn (top row first):

```
CSIN CHQP CSQN CSIP CHQP CSQN CSIP
CHQN CSIN CHQP CHQP CSQN CSIP CSQP
CSQP CHQN CSQP CSIP CSQN CSQP CHQN
CSIN CHQN CSIN  .   CSIN CHQN CSIN
CHQN CSQP CSQN CSIP CSQP CHQN CSQP
CSQP CSIP CSQN CHQP CHQP CSIN CHQN
CSIP CSQN CHQP CSIP CSQN CHQP CSIN
```

The 33 dummies (the ring and the centre) have both plates on VSS. A floating plate would
charge up and couple noise, and with both plates tied no field stands across the dielectric.
VSS is the quiet ground that the S/H's rings already use. VOCM would also serve, but it
feeds the sampling plates, and the dummies' coupling to their neighbours would load it for
nothing. LVS drops the dummies as shorted devices.

The array has no guard ring. It holds no device in the substrate, and its lowest metal
(Metal3) is several micrometres above it. The S/H's rings guard the devices that the
decimation filter can disturb, so the array has no ring fault either.

## Routing

Every unit is drawn alike: a Metal5 bottom plate 0.6 um beyond the MIM, Vmim 0.2 um inside it
as the kit's Magic generator draws it, a TopMetal1 top plate over the Vmim and a TopMetal1 tab
of one length into the channel on its right. Each channel holds, from left to right:

1. the bottom-plate tracks, one per core row, on Metal4,
2. a VSS shield track,
3. the top-plate tracks, one per core row,
4. a second VSS shield track.

The unit in core row i takes its top plate up track i of the top group, through a TopVia1 and
a via4, to the top trunks, and its bottom plate down track i of the bottom group to the bottom
trunks. The trunks are Metal3, one per capacitor, and every one spans the whole array. Every
track runs on to the outermost trunk, so each one crosses every other capacitor's trunk. A
top-plate track has only top-plate tracks and shields beside it, and never passes a bottom
plate closer than the bottom group.

A unit in row i has a top track of i rows to the top and a bottom track of 8 - i rows to the
bottom, and its partner through the centre has the opposite. Each mirrored pair therefore has
the same track lengths as any other pair, so all six capacitors have the same length of
top-plate and of bottom-plate wiring. What still differs is which nets lie beside each track
and each plate, as the extracted couplings show:

| capacitor | own top to bottom wiring (fF) | top plate to every other net (fF) | top plate to other capacitors' bottom plates (fF) |
|---|---|---|---|
| CSIP | 6.73 | 195.7 | 2.55 |
| CSIN | 6.50 | 232.0 | 2.75 |
| CSQP | 6.52 | 232.6 | 3.04 |
| CSQN | 7.13 | 191.5 | 2.45 |
| CHQP | 6.75 | 230.5 | 2.80 |
| CHQN | 6.93 | 173.4 | 2.57 |

Most of a top plate's parasitic is to its neighbouring top tracks and to the shields. The
couplings to other capacitors' bottom plates come mostly from the top plates' fringe to the
neighbouring units' plates. They leave a differential coupling of up to 0.75 fF from one
stage's bottom-plate pair into another's top-plate pair, which is 0.75 mV held error for each
volt of differential swing on the aggressor. The sh_pair layout must be checked for it in the
extracted `held` bench.

The couplings were summed from `build/signoff/primitives/netlists/cap_array_sh.spice`, which
`signoff run signoff/primitives.toml` writes, by a one-off script that is not kept.

## Unit size

The kit's cap_cmim model (`capacitors_mod.lib`, model `cmim_core`) has an area term
CJ = cap_carea and a perimeter term CJSW = 40 aF/um. `cornerCAP.lib` sets cap_carea to
1.5 fF/um2 at cap_typ, 0.9 times that at cap_bcs and 1.1 times that at cap_wcs, and leaves the
perimeter term alone. A square unit of side a gives

C = cap_carea x a^2 + 0.04 fF/um x 4a.

1 pF in N = 8 units needs 125 fF a unit, so a = 9.0755 um, drawn 9.075 um on the 5 nm grid.
With N = 8 the array fits a 7 x 7 core with a spare centre place, and each unit stays large
enough for the kit's mismatch term to be small. The unit count is a parameter of the cell
(`SH_UNITS` in `withhold/layout.py`), and each capacitor's count is given on its own, so one
more unit on one capacitor is a one-line change that takes the centre place.

| corner | cap library | hand value (pF) | schematic (pF) | extracted, six capacitors (pF) |
|---|---|---|---|---|
| tt, sf, fs | cap_typ | 0.99988 | 0.99988 | 1.0064 to 1.0070 |
| ss_hot | cap_wcs | 1.0990 | 1.0990 | 1.1055 to 1.1061 |
| ss_cold | cap_wcs | 1.0985 | 1.0985 | 1.1050 to 1.1056 |
| ff_cold | cap_bcs | 0.90085 | 0.90085 | 0.90735 to 0.90797 |

The hand values at 85 C and -40 C include the model's TC1 of 3.6 ppm/K, which moves them by
0.02 %. The extracted values are higher by the 6.5 to 7.1 fF of wiring between each
capacitor's own plates. Runs:

- A: `make layout && signoff sim signoff/primitives.toml cap` (the extracted layout, six
  corners, 30 samples at tt)
- B: `signoff sim signoff/primitives.toml cap --schematic`
- C: `python3 -m pytest tests/test_cap_array.py` (the bench on the schematic at cap_typ,
  cap_bcs and cap_wcs, each value within 5 % of the hand value, and 30 mismatch samples)

The bench drives one capacitor's top plate in each of six copies of the array with 1 V AC at
1 MHz and holds every other port at 0 V. The AC current into the bottom plate's source is then
j w C, the capacitance between the two plates alone. The model's 55 mOhm series resistance
changes it by less than 1 ppm.

The corner table pairs the slow transistors with wcs capacitors and the fast ones with bcs.
`signoff/crossings.toml` adds the crossings. The array holds no transistor, so its values
follow only the capacitor library and, through TC1, the temperature (run D). ss_bcs (ss, 85 C, 3.0 V) and ff_hot_low (ff, 85 C, 3.0 V) read 0.9078 to 0.9084 pF,
and ff_wcs (ff, -40 C, 3.6 V) and ss_cold_high (ss, -40 C, 3.6 V) read 1.1050 to 1.1056 pF,
every one inside its row.

- D: `signoff sim signoff/crossings.toml cap --corner NAME --samples 0`, for each crossing

## Mismatch

The kit's cap_cmim does have mismatch. `cap_typ_mismatch` reads `capacitors_mod_mismatch.lib`,
which draws a factor agauss(1, 0.01, 1) for each instance and scales it by
1 / sqrt(area in um2). One unit of 82.36 um2 therefore has a sigma of 1 % / 9.075 = 0.110 %.

| netlist | capacitor sigma | Cs/Ch sigma, hand | Cs+/Ch+ and Cs-/Ch- sigma, 30 samples | run |
|---|---|---|---|---|
| extracted, one instance per unit | 0.110 % / sqrt(8) = 0.039 % | sqrt(2) x 0.039 % = 0.055 % | 0.053 % and 0.057 % | A |
| schematic, m = 8 (one draw for all eight units) | 0.110 % | 0.156 % | 0.129 % and 0.152 % | B, C |

## Rows

The S/H's budgets are set for 1 pF: kT/C noise of 64 uV, and the 2.3 pF load of the Q OTA in
phi2 that sets its slew rate. The kit's corners move the area term by 10 %, so the rows
c_csip to c_chqn hold every capacitor within 0.88 to 1.12 pF, the corner band and 2 % for
wiring, at every corner. One unit more or less (12.5 %) falls outside them at tt.

Both stages are ratio-free, so Cs/Ch enters the held value only through the Q stage's offset
term, Vos x Cin x (1/Ch - 1/Cs), which for a ratio error d is Vos x (Cin/Cs) x d. With the
OTA's offset at 3 sigma (7 mV, from dp_n's 2.32 mV in `docs/dp-hand-calc.md`), Cin about 0.1 pF
(the input pair's gates and wiring) and a tenth of the 3 mV held_error_q row for this term,
d may be 0.3 mV / (7 mV x 0.1) = 43 % at 3 sigma. The rows ratio_qp and ratio_qn therefore
allow a sigma of 0.14 over 30 samples. The limit is loose because the stages need no ratio,
and the array meets it 250 times over.

## Extra unit

The plan's extra_cap_unit fault puts one more unit on I's Cs+, Q's Cs+ or Q's Ch+ in layout and
schematic alike. In `withhold/layout.py` it is the change of that capacitor's count from
`SH_UNITS` to `SH_UNITS + 1`, with `m=9` on its schematic line. The ninth unit takes the centre
place, so the centroid stays exact. By hand the capacitor is then 9 x 124.985 fF = 1.125 pF
and its wiring at tt, which fails its row here. The fault `cap_array_sh_extra_unit` of
`signoff/primitives.toml` plants the ninth unit on Q's Cs+ (`tests/faults/cap_array_sh_extra_unit.patch`),
and `spec:c_csqp` catches it at five of the six corners, with 1.244 pF at ss_hot
(`signoff run -v signoff/primitives.toml --only faults`). At ff_cold it reads 1.021 pF, inside
the row, because bcs takes 10 % off. This catch is the array's own: in sh_pair the
ratio-free stages hardly move with one more unit.

# cap_cmfb: the OTA's CMFB capacitors

cap_cmfb holds the four capacitors of the switched-capacitor CMFB in `ota_core`: Cc+ and Cc-
(200 fF each, from OUTP and OUTN to CMFB_TP) and Cs+ and Cs- (100 fF each, SPA to SPB and SNA
to SNB). The cell is drawn by `withhold/blocks/cap_cmfb.py` from two `cap_row()` rows, its
schematic is `schematics/cap_cmfb.spice` and its bench is `benches/capcmfb.sp.j2`. The rows
c_ccp, c_ccn, c_csp and c_csn in `signoff/primitives.toml` are the project's own.

## Rows and floorplan

Each capacitor is two units, so every unit of a pair sits in an A B B A row with a dummy at
each end. Cc takes units of 8.11 um, and its row is 57.06 um long. Cs takes units of 5.72 um
with two dummies at each end, which brings its row to 57.04 um. The Cs row is placed upside
down under the Cc row, centred, so that the two rows' VSS buses lie on one another and the
cell is one rectangle of 57.06 um by 25.51 um (1455.6 um2, signoff's area figure).

One row of 5.72 um units for both pairs, with four units for each Cc, gives about the same
area (100.0 um by 14.6 um). The two rows were chosen because the cell sits on the OTA's
vertical axis between the two halves' CMFB switches, where width is scarcer than height.

Cc+ and Cc- share their bottom bus, CC_B, because both bottom plates are CMFB_TP. The top
plates stay on the outputs, as in `ota_core` today. CMFB_TP is a common-mode node that
drives the tail gate, so the bottom plates' few femtofarads to the substrate add to its
capacitance and couple only common-mode noise.

## Buses

Every bus is Metal3, 0.5 um wide, and runs the full width of its row. The cell uses no Metal1
or Metal2, so you can also pass under it on those layers. Coordinates are in the cell's own
frame, whose origin is the lower-left corner of the Cc row's plates.

| port | y (um) | x (um) | net in ota_core |
|---|---|---|---|
| CCN_T | 11.50 to 12.00 | 0 to 57.06 | OUTN |
| CCP_T | 10.70 to 11.20 | 0 to 57.06 | OUTP |
| Cc row plates | 0 to 9.31 | 0 to 57.06 | |
| CC_B | -1.00 to -0.50 | 0 to 57.06 | CMFB_TP |
| VSS | -1.80 to -1.30 | 0 to 57.06 | VSS |
| CSN_B | -2.60 to -2.10 | 0.01 to 57.05 | SNB |
| CSP_B | -3.40 to -2.90 | 0.01 to 57.05 | SPB |
| Cs row plates | -10.82 to -3.90 | 0.01 to 57.05 | |
| CSP_T | -12.71 to -12.21 | 0.01 to 57.05 | SPA |
| CSN_T | -13.51 to -13.01 | 0.01 to 57.05 | SNA |

Metal4 tracks 0.3 um wide cross the buses at the centres of the units: x = 4.655 + 9.55 k
(k = 0 to 5) over the Cc row's buses and x = 3.47 + 7.16 k (k = 0 to 7) over the Cs row's. A
via3 onto a bus must stay clear of them, and a via2 from below can go anywhere.

## Unit size

The unit side comes from `unit_for()` with the model given for cap_array_sh above,
C = cap_carea x a^2 + 0.04 fF/um x 4a. Cc needs 100 fF a unit, so a = 8.1118 um, drawn
8.11 um, and Cs needs 50 fF a unit, so a = 5.7204 um, drawn 5.72 um.

| corner | cap library | Cc hand (fF) | Cc schematic (fF) | Cc+, Cc- extracted (fF) | Cs hand (fF) | Cs schematic (fF) | Cs+, Cs- extracted (fF) |
|---|---|---|---|---|---|---|---|
| tt, sf, fs | cap_typ | 199.91 | 199.91 | 202.17, 201.86 | 99.99 | 99.99 | 101.38, 101.31 |
| ss_hot | cap_wcs | 219.69 | 219.69 | 221.95, 221.64 | 109.82 | 109.83 | 111.22, 111.15 |
| ss_cold | cap_wcs | 219.59 | 219.59 | 221.85, 221.54 | 109.78 | 109.78 | 111.17, 111.10 |
| ff_cold | cap_bcs | 180.14 | 180.14 | 182.40, 182.08 | 90.15 | 90.15 | 91.54, 91.47 |

Each drawn value is within 0.05 % of 200 fF or 100 fF at cap_typ. The hand values at 85 C and
-40 C include TC1 (3.6 ppm/K). The extracted values are higher by the wiring between each
capacitor's own plates: 2.26 and 1.95 fF for Cc+ and Cc- and 1.39 and 1.33 fF for Cs+ and
Cs-, so the two sides of Cc differ by 0.31 fF (0.16 %). Runs:

- E: `signoff run -v signoff/primitives.toml` at commit c2482f8c57a4 (SIGNOFF PASS, the
  extracted layout at every corner, also in `docs/primitives.md`)
- F: `signoff sim signoff/primitives.toml capcmfb --schematic`
- G: `python3 -m pytest tests/test_cap_row.py` (the bench on the schematic at cap_typ, cap_bcs
  and cap_wcs, each value within 0.2 % of the hand value)

## Parasitics

The larger couplings of the extracted cell (run E, `build/signoff/primitives/netlists/cap_cmfb.spice`):

| between | fF | effect |
|---|---|---|
| CCP_T and CCN_T | 9.84 | always across OUTP and OUTN |
| CSP_T and CSN_T | 9.54 | across OUTP and OUTN in phi2, both on VOCM in phi1 |
| CSP_B and CSN_B | 11.72 | none, both plates sit on one node in each phase (VBN, then CMFB_TP) |
| CC_B and VSS | 13.41 | adds to CMFB_TP's load, beside 400 fF of Cc and the tail gate |
| CC_B and substrate | 6.18 | the same |
| each top plate and substrate | 2.9 to 3.4 | |

In phi2 up to 19.4 fF lie between the outputs, which loads each output with about 39 fF for a
differential signal, 3.9 % of the 1 pF load. The OTA must be run with the extracted cell to
see it in its UGF and phase margin.

## Rows

The rows hold each capacitor within 13 % of its value at every corner: the corner band of
10 % and 3 % for wiring. One unit fewer on a side halves the capacitor and one more makes it
1.5 times as large, so either falls outside its row at every corner. The fault
`cap_cmfb_missing_unit` of `signoff/primitives.toml` removes one unit of Cc+ in layout and
schematic alike (`tests/faults/cap_cmfb_missing_unit.patch`), and `spec:c_ccp` catches it at
all six corners, with 91.41 fF at ff_cold (run E).
