# controller: phases and selector enables of the S/H pair

`controller` turns the 10 MHz clock and the 2-bit mode word into the sampling phases of both
S/Hs and the enables of their input selectors. It is static 3.3 V CMOS built from the
project's logic cells (`docs/logic.md`) and sits on VDDD in the pair. Its schematic is
`schematics/controller.spice`, its benches are in `signoff/controller.toml`, and its layout
follows in the next step.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | sampling clock, 10 MHz; its rising edge starts period n |
| MODE1, MODE0 | in | mode word, loaded at the edge that starts n = 0 (table below) |
| PHI1, PHI1B | out | phase 1 and its complement, high while CLK is high |
| PHI1E, PHI1EB | out | early copy of phase 1, falling before PHI1 |
| PHI2, PHI2B | out | phase 2 and its complement, high while CLK is low |
| PHI2E, PHI2EB | out | early copy of phase 2, falling before PHI2 |
| I_XIS, I_XIC, I_XQS, I_XQC | out | I stage's selector paths during phi1: xI straight, xI crossed, xQ straight, xQ crossed |
| Q_XIS, Q_XIC, Q_XQS, Q_XQC | out | the same paths of the Q stage |
| I_XISB ... Q_XQCB | out | the complement of each enable |
| FRAME | out | marks sample 0 of each frame (below) |
| VDD, VSS | supply | VDDD and the substrate ground in the pair |

| mode | MODE1 MODE0 |
|---|---|
| baseband | 0 0 |
| forward | 0 1 |
| backward | 1 0 |
| reserved, behaves as baseband | 1 1 |

## Design

### Phase generator

Each phase starts at a NOR2 whose inputs are the clock and the other phase's late output, so
a phase turns on only after the other has turned off at the switch gates, whatever their load.
Behind the NOR2, two pairs of `inv_delay` cells set the timing. The first pair gives the
non-overlap, and the early outputs PHIxE and PHIxEB are taken after it. The second pair gives
the lead of the early copy, and the late outputs PHIx and PHIxB are taken after it. Every
output is driven by an `inv_4`.

The early switches sit on the constant-voltage side of each sampling capacitor and on the
OTA-input side of the Q stage's capacitors, so each must be off before its late partner starts
to open. A switch edge of at most 1 ns (10-90 %) takes 1.25 ns from rail to rail, so half of it,
0.625 ns, lies on each side of the 50 % point. An early edge whose 50 % point leads the late
one by 1.25 ns or more has therefore finished before the late edge begins. The lead row asks
for this 1.25 ns at every corner.

### Frame counter and mode register

A 2-bit counter advances on the rising clock edge, which starts period n, so n is steady
through phi1 and phi2 of its period. It has no reset. Every one of its four states is a valid
count, so it runs correctly from any power-up state and reaches n = 0 within one frame.

The mode register takes MODE1 and MODE0 on the edge that starts n = 0 and holds them through
the other three edges, so a new mode word takes effect at the next frame, within four periods.
The mode word acts on the decode only. Every enable is the AND of its select line with phase 1,
so a change of mode or count while phase 1 is low can never switch a selector path on, and two
paths of one S/H are never on together.

### Selector decode

The decode follows the sampling table of the architecture, section 2.2, which
`withhold.adqs.selector` holds for the benches. ACT is high in forward and backward mode, and
SGN chooses the crossed xQ path of the I stage at n = 1 in forward mode and at n = 3 in
backward mode. The Q stage's selector takes the opposite polarity, so that the value it reads
carries the table's sign. Each select line therefore drives one path of each stage.

| select line | true when | I stage path | Q stage path |
|---|---|---|---|
| SELA | baseband, or n = 0 | I_XIS | Q_XQC |
| SELB | A-DQS and n = 2 | I_XIC | Q_XQS |
| SELC | A-DQS, n odd, SGN low | I_XQS | Q_XIS |
| SELD | A-DQS, n odd, SGN high | I_XQC | Q_XIC |

### FRAME

FRAME is a flip-flop that takes n = 0 at the end of phase 1 (clocked by PHI1B). It rises at
the end of phi1 of period 0, at the start of phi2, and falls at the end of phi1 of period 1. It
is therefore high at the read instant of y_I(0) (the end of phi2 of period 0) and at that of
y_Q(0) (the end of phi1 of period 1), and low at every other read instant. A FRAME that simply
followed n = 0 would be high at the end of phi1 of period 0, where y_Q(-1) is read.

## Loads

Each output drives the gates of the pair's switches and its own wiring. The switches on each
phase are counted from the stage wiring of the architecture, section 2.3, and from the two
OTAs' switched-capacitor CMFB (four `tg_cmfb` on each phase in each OTA). The gate capacitance
is the charge that a 3.3 V gate step draws at tt with the switch terminals at 1.65 V: 2.25 fF
for tg's NMOS and 3.82 fF for its PMOS, 0.51 fF and 0.79 fF for tg_cmfb's. The wiring is taken
as 0.15 fF/um over 400 um for a phase line across the pair and 200 um for an enable line.

| output | switches | gates, true and complement (fF) | wiring (fF) | bench load (fF) |
|---|---|---|---|---|
| PHI1E | 6 tg (I's feedback ties, Q's Cs top plates to VOCM and Ch plates a to the OTA inputs) | 13.5, 22.9 | 60 | 100 |
| PHI1 | 2 tg (Q's Ch plates b) and 8 tg_cmfb | 8.6, 13.9 | 60 | 100 |
| PHI2E | 4 tg (Q's Cs top plates to the OTA inputs and Ch plates a to VOCM) | 9.0, 15.3 | 60 | 100 |
| PHI2 | 6 tg (I's and Q's Cs bottom plates, Q's Ch plates b) and 8 tg_cmfb | 17.6, 29.2 | 60 | 100 |
| each enable | 2 tg | 4.5, 7.6 | 30 | 40 |
| FRAME | the ADC's and decimator's inputs | | | 100 |

Every phase line is loaded with 100 fF, which covers the largest phase (PHI2B, 89 fF) on each
of them.

## Timing

The diagram shows one frame in forward mode at tt on the schematic, from the `phases` run at tt
of the sign-off run named under Figures, drawn by `python3 -m withhold.controller_plots` in
`make datasheet`. FRAME is high from the end of phi1 of n = 0 to the end of phi1 of n = 1, and
in each phi1 exactly one path of each stage is on.

![One frame of the controller in forward mode](img/controller_timing.png)

The rows below are met on the schematic (the `schematic` rows). The layout rows stay open in
`signoff/pending` until the controller is laid out. Every phase output is loaded as the table
of loads states. The lead row and the non-overlap row are both worst at ff_cold, where the delay
inverters are fastest.

## Crossings

The corner table pairs the slow process with low supply and the fast process with high supply.
The two other pairings were run once outside CI with `signoff sim
signoff/controller_crossings.toml phases --schematic --corner NAME` on commit 335dceb, with
`signoff/controller_crossings.toml` as committed after it. Every row holds at both, inside the
range of the six corners.

| crossing | process, VDD, temperature | nonoverlap (ns) | lead (ns) | edge (ns) | supply current (mA) |
|---|---|---|---|---|---|
| ss_cold_high | ss, 3.6 V, -40 C | 1.909 | 2.322 | 0.317 | 0.118 |
| ff_hot_low | ff, 3.0 V, 85 C | 3.061 | 3.724 | 0.387 | 0.103 |
