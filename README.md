# withhold-primitives

An I/Q switched-capacitor sample-and-hold pair (`sh_pair`) for the back-end of a low-IF
receiver, on IHP SG13G2 with sg13_hv devices at 3.3 V and cap_cmim capacitors, and the Python
layout primitives it is drawn from. The pair samples the complex IF signal at 10 MHz and,
under a 2-bit mode word, shifts it by fs/4 forward or backward (analog double-quadrature
sampling) or samples it plainly (baseband). It is a half-delay (I) and a full-delay (Q) S/H,
both ratio-free flip-around stages, each around a gain-boosted telescopic OTA (`ota_core`)
with switched-capacitor CMFB. A shared wide-swing bias (`bias_ws`), a 3.3 V controller and
one common-centroid capacitor array complete it, guarded by rings from the decimation filter
beside it.

Today the interdigitated differential pairs `dp_n` and `dp_p`, the cascode mirrors `cm_n` and
`cm_p`, the S/H capacitor array `cap_array_sh`, the OTA's CMFB capacitors `cap_cmfb`, the
sampling switch `tg` and bias_ws's resistors `res_bias` are drawn and signed off. The OTA
(`ota`, made of `ota_core` and `bias_ws`) is laid out from them and meets every one of its rows
at every corner on its extracted netlist. The 3.3 V logic cells are drawn and signed off, and
the controller built from them meets its rows on its schematic at every corner. Every other
cell, row and fault of the specification is open in `signoff/pending`.

The specification is locked. `signoff/corners.toml`, `signoff/ota.limits.toml` and
`signoff/sh_pair.limits.toml` are unchanged copies that the project's configurations include.

## Running it

| command | what it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, draws the layouts, runs `signoff` on every configuration and writes `docs/primitives.md`, `docs/logic.md`, `docs/ota.md` and `docs/controller.md` |
| `make test` | installs the same packages, runs pytest, draws the layouts, runs `signoff` on every configuration and then `make lvs-klayout` |
| `make signoff` | draws the layouts and runs `signoff run -v signoff/NAME.toml` for each configuration |
| `make lvs-klayout` | draws the layouts and runs the kit's KLayout LVS deck on every cell against its schematic |

`make signoff` runs every configuration even after one has failed and keeps each log in
`build/logs/signoff-NAME.log`. It prints each run's last line and then `signoff/pending`, and
fails when any run exited non-zero. signoff exits 0 on SIGNOFF PASS, and on SIGNOFF OPEN only
while every failing item is listed in `signoff/pending`, the one list of what is not met or
not built yet. **Only a last line `SIGNOFF PASS` is signed off.**

`.ci/run` is what CI runs. It installs what it can, checks for the tools below and runs
`make test` with an empty HOME. On two cores it takes about 18 minutes today, step by step in
`docs/budget.md`.

You need these on the machine, outside this repository: `signoff` (the sign-off tool, which
runs the KLayout DRC deck, Magic and netgen LVS, extraction and the benches), Magic, ngspice,
KLayout, netgen, GNU make, patch, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and Python
3.11 or later with the klayout module (the machine's `$PYTHON_EXE` has it). `make setup`
installs jinja2, numpy, matplotlib and pytest with `python3 -m pip install -r requirements.txt`.

## Layout primitives

`python3 -m withhold.layout CELL ...` writes `build/tcl/CELL.tcl`, runs Magic on it with the
kit's start-up file and leaves `build/mag/CELL.mag` and `build/gds/CELL.gds`. Two builds of a
cell give the same bytes in all three. The Magic DRC count it prints is for information, since
KLayout's deck in signoff judges.

Magic reports a misspelled layer, command or coordinate in its log, draws the rest and exits 0.
So that you never get such a cell, the build fails on every line that Magic prints on its error
stream, except its notice that the cell is new, and on the count of shapes that its GDS writer
could not write ("1 problems occurred"). It also fails when Magic runs past its time-out of 10
minutes. The error names the cell and quotes the first error line. The log stays in
`build/tcl/CELL.magic.log` for you to read, and no `.mag` or `.gds` of the cell is left.

Magic writes rppd resistors without EXTBlock (111/0), and without it the kit's decks see no
resistor. After each build the runner adds EXTBlock, 0.18 um around the resistor's poly, to
every structure of the GDS that holds an rppd, so a block that places res_bias gets it too
(`withhold/gds_post.py`, also `python3 -m withhold.gds_post FILE.gds`). A GDS without rppd is
left as Magic wrote it.

Every generator checks its parameters before it draws anything. Besides the kit's least sizes
and each generator's own rules below, you can't ask for more than these bounds, kept in
`withhold/primitives/common.py`. A guard ring also refuses a box to surround whose edges are
not finite:

| constant | bound | reason |
|---|---|---|
| `W_MAX` | finger width, 20 um | half a finger and the buses below it stay well inside LU.a and LU.b (20 um) of the ring |
| `L_MAX` | gate length, 20 um | a practical limit, the same as the widest finger |
| `RING_WIDTH_MAX` | guard ring width, 2 um | the tap holds one column of contacts, so more width adds no contact |
| `FINGERS_MAX` | 128 fingers of one device, or of one side of a pair | a practical limit, far above the cells' 16, that refuses a slip such as `fingers=10**6` |
| `CAP_UNITS_MAX` | 64 units of one capacitor | a practical limit, eight times `cap_array_sh`'s |
| `CAP_PLACES_MAX` | 169 units in all, or places of a given pattern (a 13 x 13 core, or a row of 169 with its dummies) | a practical limit, against the 7 x 7 core of `cap_array_sh` |
| `RES_LENGTH_MAX` | one segment of a folded resistor, 30 um | a practical limit, three times res_bias's |
| `RES_SEGMENTS_MAX` | 32 segments of one resistor | a practical limit, four times res_bias's 8 |

`diff_pair(device, w, l, fingers)` draws two matched sg13_hv devices on one Activ row,
interdigitated A B B A about a common centroid, with a dummy finger at each end. `fingers` is
counted per side and must be a multiple of 4. Sources, the outer strips and the dummies are on
TAIL, and the dummy gates are tied to the inner ring, which holds them off. The DP, TAIL and
DN buses run on Metal2 above the row, and INP and INN below it. A bad parameter raises an
error that names it, and nothing is written.

| port | dp_n (NMOS) | dp_p (PMOS) |
|---|---|---|
| INP, INN | gates, Metal2 | gates, Metal2 |
| DP, DN | drains of the INP and the INN device, Metal2 | same |
| TAIL | common source, Metal2 | same |
| VDD | none | n-well and its n+ ring, Metal1 |
| VSS | p+ ring (body), Metal1 | outer p+ ring, Metal1 |

`cascode_mirror(device, w, l_mirror, l_cascode, ref_fingers, out_fingers)` draws a
wide-swing cascode mirror on one Activ row. Each finger is a mirror device and its cascode in
series, two fingers share a drain, and the reference and output pairs are placed
symmetrically about the middle of the row, with a dummy gate at each end held off on the rail.
Finger counts must be even, and at least one of the two devices must have an even number of
pairs, so that both centroids can sit at the middle. The reference drains are strapped to the
mirror gates on Metal3, and the sources drop onto the inner ring. `docs/cm-hand-calc.md`
gives the sizes of `cm_n` and `cm_p` and their hand calculations.

| port | cm_n (NMOS, 1:8) | cm_p (PMOS, 1:8) |
|---|---|---|
| IN | reference current, mirror gates, Metal2 | same |
| OUT | output current, Metal2 | same |
| CASC | cascode gates, Metal2 | same |
| VDD | none | sources, n-well and its n+ ring, Metal1 |
| VSS | sources, p+ ring (body), Metal1 | outer p+ ring, Metal1 |

`cap_array(capacitors, unit, pattern=None)` draws named capacitors of cap_cmim units of one
size in a common-centroid core, inside a ring of dummies whose plates are tied to VSS. Without
a pattern, the core is the smallest odd square that holds every unit, filled with pairs of
places mirrored through its centre, so every centroid is exactly at the centre. At most one
capacitor may have an odd count, and it takes the centre place. A given pattern (rows of names,
`.` for a dummy) is refused unless every centroid is at the centre. Top plates are routed up
and bottom plates down their own Metal4 tracks, between VSS shield tracks, to one Metal3 trunk
per plate. `cap_array_sh` holds the S/H pair's six 1 pF capacitors, and
`docs/cap-hand-calc.md` describes it.

| port | cap_array_sh |
|---|---|
| NAME_T, NAME_B | top plate (TopMetal1 side) and bottom plate (Metal5) of CSIP, CSIN, CSQP, CSQN, CHQP and CHQN, Metal3 |
| VSS | dummies, Metal5 |

`cap_row(capacitors, unit, pattern=None, dummies=1, dummy_net="VSS", top=None, bottom=None)`
draws a few small matched capacitors of cap_cmim units of one size in a single row, where the
dummy ring of `cap_array` would cost more area than the capacitors themselves. Without a
pattern, places mirrored about the middle of the row are dealt out in pairs from the ends
inwards, so two capacitors of two units read A B B A and two of four read A B B A A B B A.
Every centroid is then exactly at the middle. At most one capacitor may have an odd count, and
it takes the middle place. A given pattern (names separated by spaces, or a list, `.` for a
dummy) is refused unless every centroid is at the middle. `dummies` units at each end (0 for
none) have both plates on `dummy_net`.

Each top plate is taken up through a TopMetal1 tab, a TopVia1 and a Metal4 track to its Metal3
bus above the row, and each bottom plate down through a Metal5 tab and a Metal4 track to its
Metal3 bus below the row, with the dummies' bus outermost. Every track runs on to the outermost
bus of its side, so every unit crosses the same buses. Every bus runs the whole length of the
row, so you can land a via anywhere along it between the tracks, and `Placed.anchors` holds
each bus as `bus:PORT` and the plates as `plates`. Plates wider than 10 um are spaced by Mn.f
(0.6 um), narrower ones by Mn.e (0.24 um).

`top` and `bottom` map capacitors to shared buses, for plates that are one node in the
circuit. Each shared bus is one port (`bottom={"CCP": "CC", "CCN": "CC"}` gives `CC_B`), so the
node gets one bus and one landing instead of parallel buses that you would join outside, and
the capacitors on it still cross the same buses. Share the plate that sits on the shared node.
The bottom plate carries the Metal5 plate's capacitance to the substrate and the tracks, and
the top plate is shielded by it, so a virtual ground or another node that must stay free of
substrate noise belongs on top plates. Two capacitors that share both buses are refused,
because they are one capacitor.

`cap_cmfb` holds the four capacitors of `ota_core`'s switched-capacitor CMFB in two rows, each
capacitor of two units: Cc+ and Cc- (200 fF, units of 8.11 um) with their bottom plates on one
bus, over Cs+ and Cs- (100 fF, units of 5.72 um), which hangs upside down so that both rows'
dummies share one VSS bus. The cell is 57.06 um wide and 25.51 um high. It uses Metal3 and the
layers above, and every bus runs across the full width, so you can reach the P side's nets from
the left and the N side's from the right. `docs/cap-hand-calc.md` gives the sizes, the bus
positions and the hand calculation.

| port | cap_cmfb | net in ota_core |
|---|---|---|
| CCP_T, CCN_T | top plates of Cc+ and Cc-, Metal3 buses along the top edge | OUTP, OUTN |
| CC_B | bottom plates of Cc+ and Cc-, Metal3 | CMFB_TP |
| CSP_T, CSP_B | top and bottom plate of Cs+, Metal3 | SPA, SPB |
| CSN_T, CSN_B | top and bottom plate of Cs-, Metal3 | SNA, SNB |
| VSS | both plates of every dummy, Metal3 between the rows | VSS |

`tgate(w_n, l_n, fingers_n, w_p, l_p, fingers_p)` draws a transmission gate: an sg13_hv_nmos
in its p+ ring and an sg13_hv_pmos in an n-well ring with an outer p+ ring, side by side, the
NMOS ring sharing its right side with the outer ring. Each finger count must be odd, so that A
and B get the same diffusion and the two ends of the switch mirror each other. The cell `tg`
is the S/H's sampling switch, sized in `docs/tg-hand-calc.md`.

| port | tg |
|---|---|
| A, B | switch terminals, Metal2 buses above both rows |
| CLK | NMOS gate, Metal2; high closes the switch |
| CLKB | PMOS gate, Metal2; the complement of CLK |
| VDD | n-well and its n+ ring, Metal1 |
| VSS | NMOS p+ ring, joined to the outer p+ ring, Metal1 |

`rppd_resistors(resistors, body_net="VSS")` draws named rppd resistors side by side, each
folded by the kit's Magic generator, inside one p+ ring on `body_net` that is their body tie.
Each resistor is given as `Rppd(w, l, segments)` in the terms of the kit's model and of the
schematic: `l` is one straight segment, `segments - 1` is b, and ps is 0.48 um. `segments`
must be even, so that both ends come out at the bottom, `w` is at least 0.5 um (Rppd.a) and
on the 10 nm grid, and `l` is at least 1 um and must draw a segment on the 10 nm grid (the
error names the two nearest that do). Resistor `X` gives the ports XA and XB, whose Metal2
buses run across the cell below the resistors, and `Placed.anchors` holds each whole bus
under its port name. `docs/res-hand-calc.md` gives the lengths that Magic, signoff and the
KLayout deck see for one fold, the workarounds for the kit's generator and the hand
calculation. The cell `res_bias` holds bias_ws's XRX (88 um) and XRY (93 um), each as 8
segments, in 17.84 um by 17.60 um. Its bench `res` gives each resistance at its bias_ws
current (rows r_x and r_y).

| port | res_bias |
|---|---|
| XA, XB | XRX's ends (VXREF, RT in bias_ws), Metal2 |
| YA, YB | XRY's ends (VDD, VYREF in bias_ws), Metal2 |
| VSS | p+ ring (the resistors' body), Metal1 |

`device_cell(name, rows, ports)` draws any group of sg13_hv devices as rows of fingers, for
groups that no fixed pattern fits. Each row is a `RowSpec(device, islands, strip_order=(),
gate_order=())` of one device type, and each `Island(w, strips, gates)` is one piece of Activ
of finger width `w`. Strips and gates alternate from the left with a strip at each end, so an
island of n gates has n + 1 strips. A strip is a net name and a gate is a pair (net, length).
A gate whose net is `None` is a dummy, and its pad is tied to the ring below it, which holds
it off. The islands of a row are placed 0.42 um apart and may differ in width and gate length.

Every strip is taken up to a Metal2 bus of its net above the row, and every gate down to a bus
of its net below it. The strip buses clear the widest island, and every bus runs the length of
the longest row. `strip_order` lists strip buses from the row upwards and `gate_order` gate
buses from the row downwards, and the nets they leave out follow in the order of first use.
An NMOS row is placed in a p+ ring on VSS, and a PMOS row in an n-well ring on VDD with a p+
ring on VSS around it. A row's bus of its ring's net is tied to the ring at both ends. The
first row is at the top and the others are stacked below it with their rings touching. A net
with buses in several rows is joined by a Metal3 strap left of the rows. Each port is labelled
on its first bus at the right end, or on the ring's Metal1 when it has no bus.

An island is refused unless it has at least one gate, exactly one strip more than gates, a
width from one contact with its Activ enclosure (0.30 um) up to `W_MAX`, gate lengths from the
kit minimum up to `L_MAX`, and at most `FINGERS_MAX` gates. Net names may hold only ASCII
letters, digits and underscores. `strip_order` and `gate_order` may name only nets of the row,
each once, and every port must be a net of the cell, named once, or the ring net of one of its
rows. `check_island(device, island, where)` runs the island checks alone, and
`row_length(spec)` gives the length of a row before you draw it. An island holds at most 2 `FINGERS_MAX` + 2 gates, the
most that a `matched_pair` of `FINGERS_MAX` fingers a side on one source puts on one piece of
Activ with its dummies, and `matched_pair` and `finger_row` bound each device's fingers by
`FINGERS_MAX` themselves.

`matched_pair(device, w, l, fingers, a, b)` draws two matched devices in one row with
`device_cell`. `a` and `b` are (drain, gate, source) triples of nets, and their drains must
differ. Units of two fingers about a shared drain (source, gate, drain, gate, source) are
placed A B B A, repeated, so `fingers` is counted per device and must be a multiple of 4, and
both devices have their gate centroid at the middle of the row. Neighbouring units share their
source strip where the sources are one net and are placed on separate Activ where they differ.
A dummy closes each end of the row with both its strips on the end strip's net. The source
buses are nearest the row, then the drain buses. `finger_row(device, w, l, fingers,
terminals)` draws one device in the same way, in units of two fingers that share their
sources, with a dummy at each end, and `fingers` must be even.

The OTA's device groups are drawn as cells of their own, each with its schematic in
`schematics/`, and `ota_core` places them. Every port is on Metal2 unless the table says
otherwise.

| cell | drawn as | ports |
|---|---|---|
| ota_ncas | `matched_pair`, sg13_hv_nmos, 8 fingers a side of 10 um by 0.5 um | OUTN, GCN, XN (drain, gate and source of XMA), OUTP, GCP, XP (of XMB), VSS (p+ ring, Metal1) |
| ota_pcas | `matched_pair`, sg13_hv_pmos, 8 fingers a side of 10 um by 0.5 um | OUTN, GPN, YN (XMA), OUTP, GPP, YP (XMB), VDD (n-well ring, Metal1), VSS (outer p+ ring, Metal1) |
| ota_pload | `matched_pair`, sg13_hv_pmos, 8 fingers a side of 9.38 um by 1 um | YN, YP (drains), VBP (both gates), VDD (sources, tied to the n-well ring), VSS (outer p+ ring, Metal1) |
| ota_tail | `finger_row`, sg13_hv_nmos, 16 fingers of 10 um by 1 um | TAIL (drains), CMFB_TP (gates), VSS (sources, tied to the ring) |
| booster_n, booster_p | `device_cell`, a PMOS row over an NMOS row, fingers of 5 um | see below |

Each booster holds a cascode's source at a reference. `booster_n` has a PMOS input pair and an
NMOS folded cascode, and `booster_p` the reverse. `bias_devices` holds every MOS device of
`bias_ws` in the same way, two PMOS rows over two NMOS rows.

| port | booster_n | booster_p |
|---|---|---|
| IN | source of an NMOS cascode (XN or XP in `ota_core`) | source of a PMOS cascode (YN or YP) |
| REF | the level IN is held at (VXREF) | same (VYREF) |
| OUT | gate of that cascode (GCN or GCP) | same (GPN or GPP) |
| VBP | gate of the input pair's tail source | gates of the folded branch's sources |
| VBN | gates of the folded branch's sinks | gate of the input pair's tail sink |
| VCNB (booster_n), VCPB (booster_p) | gates of the NMOS folded cascodes | gates of the PMOS folded cascodes |
| VDD, VSS | supplies, their buses tied to the rings | same |

## Block wiring

A block such as `ota_core` places its cells with `Wiring.place` and draws its own wires and vias
through `Wiring`, which keeps every shape with its net. Cells are placed by `Tcl.instance` in
one of four orientations, `0`, `h` (mirrored left to right), `v` (top to bottom) and `180`, as
`getcell CELL ORIENT child 0 0 parent X Y`, which puts the cell's origin at (X, Y), and
`Transform` gives where a cell's own coordinates land. `Wiring.check()` refuses two shapes of
different nets on one layer that touch or sit closer than the layer's least space (M1.b on
Metal1, Mn.b on Metal2 to Metal5), and a shape on a layer whose space it does not know. Two
corners count as too close when they are under the space both across and along, which is on
the safe side. It sees only the block's own wiring and the subcell shapes that the block
registers with `obstruct` or `obstruct_cell`, each registered layer of a subcell as one net of
its own. `painted(cell, layer, cells)` reads those shapes from the cell's Tcl and its subcells'
and refuses every line it cannot read, such as a garbled box, a paint with no box before it, an
unknown subcell or orientation, or a kit generator call, because a shape skipped there would go
unchecked. The check does not cover widths, areas, enclosures, the wider spaces of wide lines
(M1.e, Mn.e, Mn.f), shapes of subcells that are not registered, or connectivity, so KLayout's
deck and the LVS in signoff stay the judges. `Wiring.land` refuses an x that would put its via
cut less than 0.05 um from an end of the bus. `painted` skips the subcells named in its `skip`,
for a cell drawn by the kit's generators such as `res_bias`, whose shapes the caller answers for.

## OTA layout

`ota_core` is symmetric about its vertical axis, with the OUTN half on the left and the OUTP half
on the right. Its middle column holds, from the bottom, the input pair `dp_n`, the tail
`ota_tail`, the NMOS cascodes `ota_ncas`, the PMOS cascodes `ota_pcas` and the loads
`ota_pload`, their rings touching. A `booster_n` and a `booster_p` stand beside the column on
each side, mirrored, each cell in its own p+ ring and n-well ring. The CMFB's switches
(`ota_cmfb_sw`, four `tg_cmfb` in two rows) sit on the boosters, and `cap_cmfb` over the loads.
The inputs enter on Metal3 at the bottom edge, within 2 um of the axis, and run only into the
input pair's gate buses. The outputs leave on Metal4 at the top edge. The clocks and VOCM run on
Metal5 lines along the top edge and down both sides, and no output, clock or CMFB wire crosses an
input wire or runs beside one. The bias enters from the right on six Metal3 spines. VDD and VSS run on 1 um
Metal4 straps over the loads' sources and the tail's, and an outer p+ ring on VSS surrounds the
whole core. The core is 75.3 um by 119.3 um.

`bias_ws` is `bias_devices` (every MOS device of the bias, two PMOS rows over two NMOS rows)
over `res_bias`, in an outer p+ ring. `ota` places it on the right of `ota_core`, their outer rings
joined, takes each bias output to its spine on Metal4, VOCM up to the core's VOCM line and VDD
from the core's strap. Where a layout choice changed a device (fingers, widths, dummies), the
schematics were changed by hand, and LVS compares the two.

| port | ota_core | ota |
|---|---|---|
| INP, INN | Metal3, bottom edge | same |
| OUTP, OUTN | Metal4, top edge | same |
| PHI1, PHI1B, PHI2, PHI2B, VOCM | Metal5, top edge | same |
| CMFB_TP | Metal3, on the left CMFB node column | same |
| VBP, VBN, VCNB, VCPB, VXREF, VYREF | Metal3 spines, right edge | inside |
| IREF | | Metal2, the bias's IREF bus |
| VDD, VSS | Metal4 straps | same |

## KLayout LVS

`make lvs-klayout` runs the kit's KLayout LVS deck
(`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py`) on `build/gds/CELL.gds` against
`schematics/CELL.spice` for every cell, with the deck's own defaults (flat, simplified, strict
top-level ports). It is a second LVS beside the Magic and netgen one in signoff and is not part of
the sign-off. A mismatch fails `make lvs-klayout` and `make test`.

The deck's reader builds no reference circuit from X calls of the kit's devices, so
`python3 -m withhold.lvs_klayout CELL ...` first writes a netlist view of the schematic,
`build/lvs_klayout/CELL/CELL_reference.cir`. In it each sg13_hv_nmos and sg13_hv_pmos call
becomes an M element, each cap_cmim call a C element with the top plate first and each rppd
call an R element, while subcircuits, their calls, their ports and comments are kept. The deck
compares an rppd's l, b and ps exactly, and it measures a folded one by an end segment's inner
edge plus w, so the view writes that length for the folds that `rppd_resistors` draws (11.12 um
for XRX's 10.095 um), with a comment line above. The deck flattens a subcircuit that the
layout does not hold, even one called before it is defined. A subcircuit that the cell's
schematic calls but does not define is taken from the schematic of that cell's own name, as
signoff takes it from the other cells, so `ota_core`'s view holds `booster_n`, `booster_p` and
`tg_cmfb`. Any other device, an unknown parameter or a line
that does not parse stops the run. The deck writes its report (`CELL.lvsdb`), its log and the
extracted netlist into the same folder, and its console output goes to `run_lvs.log` there.

A cell that places subcells runs with `--run_mode=deep`, and every other with the deck's flat
default. Flat, the deck names a net by every label on it down the hierarchy, so a subcell's port
label on a top-level net turns the port into a name such as 'VDD,YA', which the strict top-level
ports refuse. Deep keeps each subcell's labels inside it.

The result is read from the report, because the deck's summary can print PASS for a run that
compared nothing. A cell matches when every circuit, device, net, pin and subcircuit of the
cross-reference is matched, the comparer logged no error, both sides of the cell hold a device
(in a deep run, counted over every compared circuit below it) and the deck's log agrees. Note that a swapped pair of ports, such as a cap_cmim with its plates
exchanged, is matched by topology and reported only in the comparer's log. Warnings, such as
nets matched from an ambiguous group, are printed and do not fail.

The deck purges a device whose terminals all sit on one net from the extracted layout, but not
from the reference, so the view leaves such devices out as well (the dummies of `cm_n`, `cm_p`,
`cap_array_sh` and `cap_cmfb`, with a comment line in their place). A dummy with its source and
drain shorted and its gate elsewhere, as in `dp_n`, stays on both sides. A port that reaches no
device, such as the outer VSS ring of `dp_p` and `cm_p` or the dummies' VSS of the capacitor
cells, is purged on both sides and so is not compared by this deck. signoff's LVS compares it.
Each cell gives one line:

| line | result |
|---|---|
| `CELL: match, devices 3/3, nets 6/6, pins 6/6 (layout/schematic); report ...` | passes (counts are taken after the deck merged parallel devices) |
| `CELL: mismatch, devices ...; FIRST DIFFERENCES; report ...` | fails |
| `CELL: error: ...` | fails, for a missing GDS, schematic, tool or report, a garbled report, a crash of the deck, or a run past the time-out (10 minutes, `--minutes`) |

The report cases of the tests in `tests/cases/lvs_klayout/` are written by `generate.py` there,
which runs the deck on small netlists.

## Benches

`python3 -m withhold.bench BENCH` renders `benches/BENCH.sp.j2`, runs `ngspice -b` on it and
prints each figure on stdout as `name = value`. signoff runs it once for each corner and
mismatch sample, from the project's root, and passes the corner in the environment:

| variable | holds |
|---|---|
| `SIGNOFF_DIR` | the run's folder, which receives the rendered deck, the log and a `.spiceinit` |
| `SIGNOFF_HEADER` | models and corner (`.lib` lines, `.option seed`, `.temp`, `.param vdd`) |
| `SIGNOFF_NETLIST` | the cells under test, schematic or extracted |
| `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP` | required, with the three above |
| `SIGNOFF_PROCESS`, `SIGNOFF_SEED`, `SIGNOFF_<PARAM>` | optional, and other names reach the template as `params` |

A template must `.include` both `{{ header }}` and `{{ netlist }}`, declare its figures in one
line `* figures: NAME ...` and print each from its `.control` section as
`echo "figure: NAME = $&NAME"`. The run fails, with nothing on stdout, when ngspice exits
non-zero or prints an error line, or when a declared figure is missing, printed twice or not a
finite number, or an undeclared one is printed. Progress goes to stderr, because signoff reads
stdout as figures. Outside signoff, set `PDK_ROOT` and the runner writes a `.spiceinit` that
loads the kit's compiled models.

A template may also name one post function in a line such as
`* post: withhold.ota_figures.ac_figures`. After ngspice has run without an error, the runner
imports that function, which reads the files that the deck wrote into the run's folder and gives
some of the declared figures. Each declared figure must come either from it or from ngspice's
output, never from both. A post function is marked with `withhold.post.post_function`, which names
the files it reads, and the runner deletes those files before ngspice starts. A post function that
cannot read its files fails the run. The OTA's post functions are in `withhold/ota_figures.py`,
and `docs/ota-figures.md` gives their file formats and formulas.

| post | reads | gives |
|---|---|---|
| `withhold.ota_figures.ac_figures` | `ac.txt` (frequency, then hre and him of each CMFB switch state), `ac_dc.txt` (v-sweep, then vdiff and vcm of each state) | `gain_db`, `ugf_mhz`, `pm_deg`, `vocm_err_mv`, and `ugf_STATE_mhz`, `pm_STATE_deg` |
| `withhold.ota_figures.step_figures` | `step.txt`, `step_small.txt` (time, vdiff), `step_large.txt` (time, voutp, voutn) | `overshoot_pct`, `pm_est_deg`, `slew_v_per_us` |
| `withhold.ota_figures.swing_figures` | `swing.txt` (sweep, vin, vdiff) | `vdiff_pp_v` |
| `withhold.ota_figures.cm_loop_figures` | `cmloop.txt` (frequency, then Y11, Y12, Y21 and Y22 of each CMFB switch state, real and imaginary), `cmloop_op.txt` (DC currents of the driven ports) | `cm_pm_deg`, `cm_ugf_mhz`, `cm_gain_db`, and `cm_pm_STATE_deg`, `cm_ugf_STATE_mhz` |

While designing, `signoff sim signoff/primitives.toml dp --schematic` prints what a bench
prints at every corner.

## OTA

`schematics/ota.spice` is the OTA of both S/Hs: `ota_core`, a gain-boosted telescopic fully
differential amplifier with a switched-capacitor CMFB, and `bias_ws`, its wide-swing bias from a
20 uA reference. Its inputs sit at VOCM, and the VOCM pin drives one gate in `bias_ws` and the
CMFB's Cs in phi1. `docs/ota-design.md` gives the circuit, the sizes, VOCM, the operating points
and the figures per corner beside the reference's Table 1. `docs/gmid.md` gives the sg13_hv gm/Id curves that
the OTA was sized from. The benches take VOCM, the supplies, the common-mode loop and the
start-up node voltages from `benches/ota.j2`.

| bench | what it measures | figures |
|---|---|---|
| `ac` | open-loop gain with 1 pF a side, the CM loop closed at DC by an ideal replica through 1 GH, with the CMFB's switches held in phi1 and in phi2; the worse state gives each row | gain_db, ugf_mhz, pm_deg, vocm_err_mv, ugf_phi1_mhz, ugf_phi2_mhz, pm_phi1_deg, pm_phi2_deg, sys_offset_uv |
| `step` | the OTA as a unity-gain buffer: a 20 mV step, and a 1 V step into 2.3 pF a side | offset_mv, overshoot_pct, pm_est_deg, slew_v_per_us |
| `offset` | the OTA as a unity-gain buffer, its operating point alone, for the 30 mismatch samples | offset_mv |
| `swing` | a DC sweep of the open-loop OTA | vdiff_pp_v |
| `offset` | the OTA as a unity-gain buffer at its operating point: the input that balances it, and the current into VDD with IREF counted | offset_mv, idd_ma |
| `cmfb` | a 30-period clocked transient in which the SC CMFB alone holds the common mode | cm_err_mv, tp_err_mv, cm_pp_mv |
| `cmloop` | the common-mode loop through the SC CMFB's capacitors, from the OTA's two-port at CMFB_TP and the outputs, with the switches held in phi1 and in phi2; the worse state gives the row | cm_pm_deg, cm_ugf_mhz, cm_gain_db, cm_pm_phi1_deg, cm_pm_phi2_deg, cm_ugf_phi1_mhz, cm_ugf_phi2_mhz |

An open-loop OTA turns the systematic offset of its extracted layout, some microvolts, into
outputs on the rails. So the ac and cmloop benches hold a copy of the OTA as a unity-gain buffer
(`null_buffer` in `benches/ota.j2`), whose inputs settle where its outputs balance. The ac bench
applies that input to the open-loop OTAs and prints it as sys_offset_uv, and the cmloop bench
takes the buffer as the reference of its two-ports. The same buffer is the offset bench.

The ac bench takes the phase margin as 180 deg plus the phase at the unity-gain frequency, with
the phase taken against its value at DC. Its sweep starts at 0.01 Hz, far under the dominant pole
of a few hundred hertz, and a run fails when the first point lies more than 0.1 deg from the DC
phase that a short DC sweep gives. The step bench takes `reltol` and `step_ps` as parameters
(`--at reltol=1e-5`), for the tolerance study in `docs/ota-design.md`, and so does the cmfb
bench. The cmloop bench cannot cut the loop inside the OTA, so it measures the OTA as a
two-port at the ports that the loop crosses, and `docs/ota-figures.md` gives the return ratio
that it takes from the two-port.

`signoff/ota.toml` holds the specification's rows and the project's own (slew, vocm_err,
gain_cm_offset, cmfb_cm, cmfb_tp, cm_ripple, cm_loop_pm, idd, and the stretch row offset), and signs
off the laid-out `ota`, `ota_core`, `bias_ws` and their device groups with the ring faults of
`ota_core`. The benches run on `ota` extracted with its wiring's capacitance. Its resistance
extraction gives a netlist on which the benches take far longer than CI allows and some fail to
find their operating point (signoff/pending, review/ota:parasitics_rc), so
`signoff/ota_rc.toml` extracts it with resistance for the supply bench alone, whose rows
vdd_drop and vss_rise hold the largest drop along VDD and rise along VSS, from the ports to every
device, to 5 mV at every corner. `signoff/ota_crossings.toml` adds eight crossings that the
corner table leaves out, for runs by hand.

| bench | what it measures | figures |
|---|---|---|
| `supply` (signoff/ota_rc.toml) | the OTA as a unity-gain buffer, every piece of VDD and VSS that the wire resistance splits off against its port | vdd_drop_mv, vss_rise_mv |

Inside the templates, `defines(CELL)` tells whether the netlist holds a subcircuit CELL (the
schematic keeps ota_core, the extracted ota is flat and names its nets xcore_xn), and
`pieces(NET)` lists NET and the pieces that wire resistance split off it (NET__label6xt3 and the
like). The OTA benches start every operating point from the nodesets of `benches/ota.j2`, every
piece of a port's net included, because from pieces left at 0 V Newton's method fails.

## Logic cells

The controller is built from the project's own 3.3 V cells, drawn by
`withhold/primitives/logic.py` (inverters, `nand2`, `nor2`, `tg_logic`) and
`withhold/blocks/logic.py` (`dff` and `logic_row`). Every cell is 10.08 um high, with a Metal1
VDD rail along its top and a VSS rail along its bottom over tap strips that run from side to
side, n-well over the PMOS half, and widths on a 0.48 um grid, so cells abut in rows as drawn or
mirrored. Inputs and outputs are Metal1 pads on one line through the middle of the cell, and the
leaf cells leave Metal2 and Metal3 free. `dff` is a row of its own `inv_1`, `inv_4` and
`tg_logic` instances, placed in the order of `schematics/dff.spice` and routed on Metal3 tracks
with Metal2 drops, so a change of that schematic redraws it. `logic_row` holds every cell once as
drawn and once mirrored, abutted, to prove the junctions in DRC.

| cell | function | devices (w/l in um) |
|---|---|---|
| `inv_1` | inverter | NMOS 1/0.45, PMOS 2.5/0.4 |
| `inv_4` | inverter, four times inv_1 | two fingers each of NMOS 2/0.45 and PMOS 5/0.4 |
| `inv_delay` | delay inverter of the phase generator | NMOS 0.5/2.9, PMOS 0.8/2.9 |
| `nand2`, `nor2` | two-input gates | NAND: NMOS 2/0.45 in series, PMOS 2.5/0.4; NOR: NMOS 1/0.45, PMOS 5/0.4 in series |
| `tg_logic` | transmission gate, CLK high closes it | NMOS 1/0.45, PMOS 2.5/0.4 |
| `dff` | rising-edge master-slave D flip-flop with Q and QB | 2 + 4 inverters, 4 tg_logic |

`signoff/logic.toml` signs the cells off with their layouts. The `cells` bench
(`benches/cells.sp.j2`, figures by `withhold/cells_figures.py` on the timing helpers of
`withhold/edges.py`) steps every input through its truth table and reads each output 5 ns after
each step, the flip-flop also across the falling clock edge and with D moving while the clock is
steady, and takes every delay into 50 fF. `docs/logic.md` is its datasheet.

## Controller

`controller` (`schematics/controller.spice`) makes the two non-overlapping phases with their
early copies and complements, counts the frame, registers the mode word at n = 0, decodes the
eight selector enables and makes FRAME. `docs/controller.md` describes it, with its ports,
loads, timing diagram and figures. `signoff/controller.toml` holds its rows, which are met on
the schematic until the layout exists (the `ROW/schematic` items) and are open in
`signoff/pending` for the layout.

| bench | what it does | figures |
|---|---|---|
| `phases` | one frame in forward mode into the stated loads, after a settling frame | nonoverlap_ns, lead_ns, edge_ns, idd_ma |
| `sequence` | three frames in each mode and the reserved code, the word changed inside the last frame of each | mismatches, overlaps, frame_mismatches |
| `modechange` | the mode word stepped at several points of a frame | mismatches, overlaps, latency_periods |
| `startup` | from each power-up state of the counter and the mode register, and from every node at 0 V and at VDD | mismatches, overlaps |

The expected sequence comes from `withhold.adqs.selector`, so the benches and the model share one
table, and the figures are taken by `withhold/controller_figures.py`.

## A-DQS model

`withhold/adqs.py` is the numpy model of eq. 7 that the S/H pair's spectrum is judged against.
It derives the sampling sequence of each mode, applies it to x_I and x_Q sampled at nT, holds
y_I(n) and y_Q(n) for one period on a common time base and gives the line table of the complex
spectrum, the comparison of measured held sequences with the model (max_dev_db, image_dbc) and
the reader of held values from an ngspice transient. `docs/adqs-study.md` gives the line
tables, the plots and the reading of the papers.

| command | what it does |
|---|---|
| `python3 -m withhold.adqs tables` | prints the model's line tables for every mode and stimulus |
| `python3 -m withhold.adqs ideal` | runs the ideal S/H pair of `benches/adqs_ideal.sp.j2` in ngspice and compares its held values with the model |
| `python3 -m withhold.adqs_plots docs/img` | writes the spectrum plots of `docs/adqs-study.md` |

## Datasheets

`make datasheet` writes `docs/primitives.md` from the last run's `build/signoff/primitives/report.json`
and `spec/values.csv`, naming the commit that `make signoff` recorded. Only a PASS or OPEN run
makes a datasheet, and a missing or garbled report stops it with nothing written. Every
`[[spec]]` row of `signoff/primitives.toml` must have a value in `values.csv`, and every cell
with a layout must have an lvs or pex figure in the report. A missing row, cell or `values.csv`
also stops it, and the error names what is missing.

`make datasheet` also writes `docs/ota.md` from `build/signoff/ota` under the same rules
(`withhold/ota_sheet.py`), beside the schematic figures and the reference's Table 1 that
`docs/data` keeps. `make ota-schematic` remakes the schematic figures with `signoff sim
signoff/ota.toml BENCH --schematic` for each bench. `make ota-pictures`, which `make datasheet`
runs first, is `python3 -m withhold.ota_plots docs/img`. It writes the Bode plot
`docs/img/ota_bode.png` from the run's ac files and the layout picture `docs/img/ota_layout.png`
from `build/gds/ota.gds`, and it refuses a GDS other than the one that the run read.

## Repository

| path | holds |
|---|---|
| `withhold/` | the Python package: Tcl writer, layout rules, primitives, layout runner and its GDS post step, bench runner and the OTA benches' figures, KLayout LVS runner, datasheet writer |
| `schematics/` | hand-written SPICE subcircuits, one per cell, written apart from the layouts |
| `benches/` | ngspice decks (Jinja2) with control scripts |
| `signoff/` | configurations (`primitives.toml`, `logic.toml`, `ota.toml`, `ota_rc.toml`, `controller.toml`, `sh_pair.toml`, and `crossings.toml` and `ota_crossings.toml`, the corners outside the table for runs by hand), the locked `*.limits.toml` and `corners.toml`, `pending` |
| `tests/` | pytest, with `cases/` (inputs the project writes) and `faults/` (planted-fault patches). Files taken from elsewhere go in `fixtures/` once there are some |
| `docs/` | datasheets, hand calculations, design and layout notes, and CI's time (`budget.md`) |
| `doc/design_review.rst` | the review table: every finding against the plan, its severity, fix and coverage |
| `build/` | everything built (.mag, .gds, sign-off runs, logs), never committed |
