# OTA: datasheet

`ota` is the amplifier of both S/Hs of `sh_pair`. It contains `ota_core`, a gain-boosted
telescopic fully differential amplifier with a switched-capacitor CMFB, and `bias_ws`, the
wide-swing bias that makes every bias voltage of the core from one 20 uA reference current.
Both are built from sg13_hv devices. The inputs sit at VOCM in every phase, and each output
drives 1 pF. The CMFB node is brought out as CMFB_TP for the benches. `docs/ota-design.md`
gives the circuit, the sizes and the design study on the schematic.

This page is written by `make datasheet` (withhold/ota_sheet.py) from the sign-off run below,
so you should not edit it by hand. Every figure on it is that run's unless it names another
run.

| run | verdict | report | log |
|---|---|---|---|
| `signoff run signoff/ota.toml` (signoff 1.6c) on commit e791268c3e97, 2026-12-23 | OPEN | build/signoff/ota/report.json (sha256 540ab1d956a7) | build/logs/signoff-ota.log |

## Ports

| port | ota | ota_core | bias_ws |
|---|---|---|---|
| INP, INN | inputs, at VOCM in every phase (a rise on INP raises OUTP) | same | |
| OUTP, OUTN | outputs, VOCM +- 0.37 V in the S/H | same | |
| CMFB_TP | the CMFB node, which drives the tail gate | same | |
| VOCM | output common mode, drives one gate in `bias_ws` and draws no current | CMFB reference of Cs in phi1 | replica gate |
| PHI1, PHI1B, PHI2, PHI2B | CMFB phases and their complements | same | |
| IREF | bias current in, 20 uA | | same, into an NMOS diode |
| VBP, VBN | | PMOS and NMOS current-source gates (VBN is also the reference of Cs in phi1) | out, 10 uA per 5 um by 1 um finger |
| VCNB, VCPB | | booster cascode gates | out |
| VXREF, VYREF | | sources of the NMOS and PMOS cascodes, which the boosters hold | out |
| VDD, VSS | 3.0 to 3.6 V | same | same |

## Figures

The table gives every row of `signoff/ota.toml` at each corner, on the extracted netlist of the
run above and on the schematic. The extracted netlist holds the capacitance of the wiring but
not its resistance (see the comment in `signoff/ota.toml`), so a figure at DC, such as idd,
differs between the two only through the geometry of the drawn devices. The worst value of each
row on each netlist, the one nearest its limit, is in bold. The status is the run's own, and a
stretch row gates nothing.

| row | limit | unit | status | netlist | tt | ss_hot | ss_cold | ff_cold | sf | fs | reference, Table 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | >= 70 | dB | met | extracted | 114.9 | **111** | 115.7 | 117.4 | 114.8 | 114.9 | 88.6dB |
|  |  |  |  | schematic | 114.9 | **111** | 115.7 | 117.4 | 114.8 | 114.9 |  |
| ugf | >= 100 | MHz | met | extracted | 171 | **139.3** | 191.6 | 212.2 | 168.9 | 173.1 | 207MHz |
|  |  |  |  | schematic | 173.6 | **140.9** | 194.1 | 216.5 | 171.6 | 175.7 |  |
| phase_margin | >= 55 | deg | met | extracted | 80 | 80.31 | 79.61 | **79.38** | 79.88 | 80.11 | 63.4° |
|  |  |  |  | schematic | 80.85 | 80.86 | 80.54 | **80.52** | 80.7 | 81 |  |
| swing | >= 1.46 (stretch) | V | stretch | extracted | 2.548 | 2.751 | 2.831 | **2.283** | 2.667 | 2.427 | 1.46V |
|  |  |  |  | schematic | 2.548 | 2.751 | 2.831 | **2.283** | 2.667 | 2.427 |  |
| slew | >= 50 | V/us | met | extracted | 56.18 | **53.24** | 54.02 | 60.14 | 56.1 | 56.25 | 113V/ μs |
|  |  |  |  | schematic | 57.25 | **54.05** | 55.07 | 61.1 | 57.14 | 57.35 |  |
| vocm_err | >= -5 and <= 5 | mV | met | extracted | -0.08528 | -0.06945 | -0.007976 | -0.1047 | -0.06078 | **-0.112** |  |
|  |  |  |  | schematic | -0.08528 | -0.06945 | -0.007976 | -0.1047 | -0.06078 | **-0.112** |  |
| gain_cm_offset, dvin=-0.1 | >= 70 | dB | met | extracted | 117.5 | 114.6 | 117.8 | 119 | 117.6 | 117.4 |  |
|  |  |  |  | schematic | 117.5 | 114.6 | 117.8 | 119 | 117.6 | 117.4 |  |
| gain_cm_offset, dvin=0.1 | >= 70 | dB | met | extracted | 109.5 | **104.4** | 111.1 | 113.8 | 109.3 | 109.6 |  |
|  |  |  |  | schematic | 109.5 | **104.4** | 111.1 | 113.8 | 109.3 | 109.6 |  |
| cmfb_cm | >= -5 and <= 5 | mV | not met, pending | extracted | 3.831 | 0.7962 | 5.98 | **8.752** | 3.993 | 3.72 |  |
|  |  |  |  | schematic | -0.06889 | -1.837 | **2.426** | 2.387 | -0.02491 | -0.1864 |  |
| cmfb_tp | >= -5 and <= 5 | mV | met | extracted | -0.04697 | 0.009323 | -0.04816 | **-0.07071** | -0.0241 | -0.02063 |  |
|  |  |  |  | schematic | -0.025 | 0.01791 | -0.02464 | -0.02341 | -0.0003353 | **-0.178** |  |
| cm_ripple | <= 10 | mV | met | extracted | 4.723 | 4.066 | 4.186 | **6.877** | 4.765 | 4.989 |  |
|  |  |  |  | schematic | 3.38 | 1.389 | 1.395 | **6.67** | 2.593 | 4.217 |  |
| cm_loop_pm | >= 45 | deg | met | extracted | 77.98 | **76.89** | 77.01 | 79.4 | 77.94 | 78.04 |  |
|  |  |  |  | schematic | 78.22 | **77.09** | 77.22 | 79.6 | 78.17 | 78.28 |  |
| idd | <= 0.55 | mA | met | extracted | 0.5016 | 0.4854 | 0.4887 | **0.5233** | 0.5007 | 0.5025 |  |
|  |  |  |  | schematic | 0.5016 | 0.4854 | 0.4887 | **0.5233** | 0.5007 | 0.5025 |  |
| offset | <= 3 (stretch), sigma of 30 samples | mV | stretch | extracted | **2.595** | - | - | - | - | - |  |
|  |  |  |  | schematic | **2.925** | - | - | - | - | - |  |

Rows that the run does not meet: cmfb_cm. `signoff/pending` lists each
of them, which is why the verdict is OPEN.

The schematic figures were made by these runs and are kept in `docs/data` by
`make ota-schematic`:

| bench | run | values |
|---|---|---|
| ac | `signoff sim signoff/ota.toml ac --schematic` on commit a17d82aea387 | docs/data/ota_schematic_ac.csv |
| swing | `signoff sim signoff/ota.toml swing --schematic` on commit a17d82aea387 | docs/data/ota_schematic_swing.csv |
| step | `signoff sim signoff/ota.toml step --schematic` on commit a17d82aea387 | docs/data/ota_schematic_step.csv |
| cmfb | `signoff sim signoff/ota.toml cmfb --schematic` on commit a17d82aea387 | docs/data/ota_schematic_cmfb.csv |
| cmloop | `signoff sim signoff/ota.toml cmloop --schematic` on commit a17d82aea387 | docs/data/ota_schematic_cmloop.csv |
| offset | `signoff sim signoff/ota.toml offset --schematic` on commit a17d82aea387 | docs/data/ota_schematic_offset.csv |

Each row measures this:

| row | figure | measures |
|---|---|---|
| dc_gain | ac.gain_db | open-loop differential gain at 10 Hz, 1 pF on each output |
| ugf | ac.ugf_mhz | frequency where the open-loop differential gain crosses 0 dB, 1 pF on each output |
| phase_margin | ac.pm_deg | 180 degrees plus the phase at the unity-gain frequency |
| swing | swing.vdiff_pp_v | differential peak-to-peak output range where the incremental gain stays at or above 70 dB |
| slew | step.slew_v_per_us | slew rate of each output of the OTA as a unity-gain buffer, 1 V differential step into 2.3 pF a side, the slower edge |
| vocm_err | ac.vocm_err_mv | output common mode against VOCM at the ac bench's operating point, the CM loop closed by the ideal replica |
| gain_cm_offset | ac.gain_db | open-loop differential gain at 10 Hz with the input common mode 100 mV above and below VOCM |
| cmfb_cm | cmfb.cm_err_mv | output common mode against VOCM, the mean over the last of 30 periods of a clocked transient in which the SC CMFB alone holds it |
| cmfb_tp | cmfb.tp_err_mv | CMFB_TP over the last of the 30 periods against its value at the ac bench's operating point |
| cm_ripple | cmfb.cm_pp_mv | peak-to-peak output common mode, (V(OUTP) + V(OUTN))/2, over the last of the 30 periods of the cmfb bench, every time point that ngspice took in that period |
| cm_loop_pm | cmloop.cm_pm_deg | phase margin of the common-mode loop (CMFB_TP through the tail to the output common mode and back through the CMFB's capacitors), 180 deg plus the phase of its return ratio at 0 dB, the phase taken where the loop gain is largest, 1 pF a side, inputs at VOCM, the CMFB's switches held in phi1 and in phi2, the worse state |
| idd | offset.idd_ma | DC current into VDD of ota (ota_core and bias_ws) as the offset bench's unity-gain buffer, inputs and outputs at VOCM, the CMFB's switches held in phi2, with the 20 uA into IREF fed from VDD and counted |
| offset | offset.offset_mv | sigma over 30 mismatch samples of the differential input at which the OTA settles as a unity-gain buffer |

## Open-loop response

![Open-loop gain and phase at tt and ff_cold](img/ota_bode.png)

The plot shows the open-loop differential gain of the ac bench at
tt and at ff_cold, where the phase margin is least (79.38 deg), with the CMFB's switches held in phi1 and in phi2.
The phase is taken against its value at DC, as the ac bench takes it, and the legend gives each
state's unity-gain frequency and phase margin. It is drawn from
`build/signoff/ota/spec/ac/CORNER/ac.txt` of the run above by
`python3 -m withhold.ota_plots docs/img` (`make ota-pictures`).

## Supply current

The row idd is the DC current into VDD of the OTA as a unity-gain buffer, with the 20 uA of
IREF fed from VDD and counted. It is 0.502 mA at tt and
0.523 mA at ff_cold, against the row's limit (<= 0.55 mA).

## Layout

![Layout of ota](img/ota_layout.png)

`ota` is 109.44 um wide and 120.84 um high, as the picture's axes show.
KLayout drew it from `build/gds/ota.gds` (sha256 05e1b54926dc), the GDS that the run
above read, with the kit's layer colours and the labels hidden (`make ota-pictures`). The
areas and the wiring capacitance of every cell are given below (from the run's lvs and pex).

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| ota | 13225 | 1021.9 |
| ota_core | 9681.7 | 857.34 |
| bias_ws | 1675.1 | 148.64 |
| ota_ncas | 387.2 | 51.479 |
| ota_pcas | 523.97 | 54.611 |
| ota_pload | 578.01 | 44.468 |
| ota_tail | 424.84 | 41.517 |
| booster_n | 579.6 | 60.803 |
| booster_p | 579.6 | 60.606 |
| tg_cmfb | 91.532 | 4.4209 |
| ota_cmfb_sw | 345.74 | 29.16 |
| bias_devices | 971.07 | 111.55 |

## Against the reference

The reference's OTA is a gain-boosted telescopic amplifier in 0.35 um CMOS at 2.5 V ("A
Programmable Switched-Capacitor A-DQS Frequency Downconverter for Two-Step Channel Selection
Wireless Receiver", Table 1). Its column in the figures table is read from
`docs/data/ota_table1.tsv`, which holds the lines of Table 1 as
`sed -n 43,50p programmable-sc-adqs-downconverter.txt` printed them. Table 1 has these lines with no row of their
own:

| Table 1 | reference | this OTA |
|---|---|---|
| Settling time | 16.19ns | no row (`docs/ota-design.md`, Boosters and settling) |
| Sample/load capacitances | 1pF | 1 pF on each output in every bench |
| Supply voltage | 2.5V | the supplies of the corners (`signoff/corners.toml`) |

