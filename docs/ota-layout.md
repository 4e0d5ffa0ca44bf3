# OTA layout

`ota` is `ota_core` with `bias_ws` on its right, their outer p+ rings joined. `ota_core` is
symmetric about its vertical axis, with the OUTN half on the left and the OUTP half on the
right. README's "OTA layout" gives the floorplan and the ports, and `docs/ota.md` the figures of
the sign-off run on the extracted netlist. This page gives what that run does not: the cells'
sizes, the resistance extraction, the crossings and the supply straps.

| cell | width x height (um) | area (um2) |
|---|---|---|
| ota_core | 75.3 x 119.3 | 8,981 |
| bias_ws | 22.3 x 75.2 | 1,677 |
| ota | 97.6 x 119.3 | 11,641 |

signoff's `ota.area_um2` figure is 11,759 um2 (run sign-off of `docs/ota.md`), under the
12,000 um2 that the S/H pair's area budget aims at for one OTA with its bias (a goal of
`signoff/ota.toml`). The pair places one `bias_ws` between two `ota_core`, which gives two OTAs
and their bias in about 19,600 um2 of these outlines. The four boosters take a quarter of the
core, each a PMOS row over an NMOS row with buses of its own, 17.4 um by 31.8 um, and `cap_cmfb`
another sixth. `bias_devices` stands in four rows, two PMOS over two NMOS, so that `bias_ws` is
no wider than `res_bias` below it.

## Device groups

Each group of `ota_core` is a cell of its own, in its own rings and with its own schematic, and
signoff checks it with DRC and both LVS decks. Where the layout changed a device against the
first schematic, the schematics were changed by hand:

| devices | first schematic | as drawn |
|---|---|---|
| NMOS and PMOS cascodes | 16 fingers of 5 um a side | 8 fingers of 10 um a side, A B B A, a dummy at each end |
| PMOS loads | 15 fingers of 5 um a side | 8 fingers of 9.38 um a side (the same width), A B B A |
| tail | 32 fingers of 5 um | 16 fingers of 10 um, a dummy at each end |
| boosters' input pairs | 1 finger of 10 um | 2 fingers of 5 um, about the tail node |
| Cc, Cs | one 11.5 um and one 8.1 um square | 2 units of 8.11 um and 2 of 5.72 um in `cap_cmfb` |
| CMFB switches | NMOS 0.5 um, PMOS 1.3 um | NMOS 0.3 um, PMOS 0.8 um (case 20 of `doc/design_review.rst`) |
| VBN diode | 5.3 um | 5.1 um (case 20) |

## Resistance extraction

signoff simulates `ota` with its wiring's capacitance. With its wire resistance as well, the
netlist holds 1331 resistors, and VDD and VSS are split into some 200 pieces that the wells and
taps join to the rest through up to 1e15 Ohm. Its operating points need thousands of iterations
of gmin stepping, so the benches take minutes each and some fail to find their point
(`signoff/pending`, review/ota:parasitics_rc). The ac bench was run on it at three corners (run
rc-ac). At ss_hot and ff_cold the resistance moves each figure by under 1 %:

| corner | gain (dB) | UGF (MHz) | PM (deg) | systematic offset (uV) | against the sign-off run |
|---|---|---|---|---|---|
| tt | no figure | | | 27.14 | operating point not found |
| ss_hot | 110.50 | 140.21 | 80.89 | 14.21 | -0.26 dB, -1.26 MHz, +0.60 deg |
| ff_cold | 116.97 | 215.07 | 79.85 | 18.62 | -0.19 dB, -1.35 MHz, +0.49 deg |

The systematic offset comes from the straps' drop, so the capacitance netlist has none.

At tt the bench's second operating point, with the null input applied, failed gmin stepping and
source stepping. ngspice's transient operating point then left the outputs 1.24 V apart, on a
rail, and the ac sweep from there gave 75.2 dB; the bench rejects a run that warns of a failed
stepping, so tt has no figure (922 s). On the layout of commit d612a19, whose `bias_ws` was wider,
the same bench found tt's point and gave 114.43 dB, 173.25 MHz and 80.54 deg. The capacitance
netlist finds its point at every corner.

The supply bench (`signoff/ota_rc.toml`, run supply) takes the OTA as a unity-gain buffer with
the resistance and gives the largest drop from the VDD port to any piece of VDD and the largest
rise from the VSS port to any piece of VSS. Both stay under 5 mV at every corner: 2.65 to
2.89 mV along VDD and 1.82 to 1.96 mV along VSS, ff_cold the worst.

## Crossings

The ac bench ran on the extracted `ota` at the eight crossings of `signoff/ota_crossings.toml`
(run crossings). Every row holds. The UGF is the phi2 state's and the phase margin the phi1
state's at every crossing.

| crossing | gain (dB) | UGF (MHz) | PM (deg) | gain at VOCM + 0.1 V (dB) | UGF at VOCM + 0.1 V (MHz) |
|---|---|---|---|---|---|
| ss_cold_high | 117.01 | 199.88 | 79.49 | 113.36 | 189.19 |
| ff_hot_low | 111.02 | 152.64 | 80.26 | 104.37 | 130.07 |
| ss_bcs | 110.76 | 145.24 | 80.21 | 104.16 | 123.88 |
| ff_wcs | 117.15 | 210.82 | 79.50 | 113.60 | 199.55 |
| ss_hot_rbcs | 109.35 | 137.43 | 80.23 | 101.92 | 112.21 |
| ff_hot_low_rbcs | 109.69 | 148.35 | 80.24 | 102.15 | 120.62 |
| ff_hot_low_rwcs | 112.07 | 155.97 | 80.25 | 106.32 | 138.06 |
| ff_cold_rwcs | 117.60 | 218.10 | 79.33 | 114.73 | 209.31 |

With the inputs 0.1 V above VOCM the margin falls by up to 1.7 deg, to 78.52 deg at
ss_hot_rbcs. No device's saturation was read on the extracted netlist, whose devices are
renumbered. The saturation margins of `docs/ota-design.md` are the schematic's.

## Runs

| run | command |
|---|---|
| rc-ac | for CORNER in tt, ss_hot and ff_cold: `SIGNOFF_DIR=DIR SIGNOFF_HEADER=build/signoff/ota_rc/spec/supply/CORNER/header.spice SIGNOFF_NETLIST=build/signoff/ota_rc/spec/supply/CORNER/cells.spice SIGNOFF_CORNER=CORNER SIGNOFF_VDD=V SIGNOFF_TEMP=T python3 -m withhold.bench ac`, after run supply, on commit 5728605 |
| supply | `signoff run signoff/ota_rc.toml` (in `make signoff`) on commit 5728605 |
| crossings | `signoff sim signoff/ota_crossings.toml ac --samples 0` on commit 5728605 |
