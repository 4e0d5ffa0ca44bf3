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
| `signoff run signoff/ota.toml` (signoff 1.6c) on commit ecf5aedaefe2, 2026-12-23 | PASS | build/signoff/ota/report.json (sha256 79900aa867d2) | build/logs/signoff-ota.log |

## Ports

| port | ota | ota_core | bias_ws |
|---|---|---|---|
| INP, INN | inputs, at VOCM in every phase (a rise on INP raises OUTP) | same | |
| OUTP, OUTN | outputs, VOCM +- 0.37 V in the S/H | same | |
| CMFB_TP | the CMFB node, which drives the tail gate | same | |
| VOCM | output common mode reference, drives one gate in `bias_ws` and both Cs of the CMFB in phi1, so it draws switched-capacitor current and needs a low-impedance source | CMFB reference of Cs in phi1 | replica gate |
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
Clocked by the controller's phases, cmfb_cm misses its +-5 mV limit at ff_cold and at 3.6 V, -40 C.

| row | limit | unit | status | netlist | tt | ss_hot | ss_cold | ff_cold | sf | fs | reference, Table 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain | >= 70 | dB | met | extracted | 114.6 | **110.8** | 115.5 | 117.2 | 114.6 | 114.6 | 88.6dB |
|  |  |  |  | schematic | 114.6 | **110.8** | 115.5 | 117.2 | 114.6 | 114.6 |  |
| ugf | >= 100 | MHz | met | extracted | 174.3 | **141.5** | 194.9 | 216.4 | 172.1 | 176.5 | 207MHz |
|  |  |  |  | schematic | 176.7 | **143.1** | 197.3 | 220.2 | 174.6 | 178.9 |  |
| phase_margin | >= 55 | deg | met | extracted | 79.97 | 80.28 | 79.6 | **79.36** | 79.86 | 80.08 | 63.4° |
|  |  |  |  | schematic | 80.83 | 80.84 | 80.52 | **80.49** | 80.68 | 80.98 |  |
| swing | >= 1.46 (stretch) | V | stretch | extracted | 2.547 | 2.749 | 2.83 | **2.282** | 2.666 | 2.425 | 1.46V |
|  |  |  |  | schematic | 2.547 | 2.749 | 2.83 | **2.282** | 2.666 | 2.425 |  |
| slew | >= 50 | V/us | met | extracted | 56.38 | **53.6** | 54.2 | 60.24 | 56.32 | 56.43 | 113V/ μs |
|  |  |  |  | schematic | 57.38 | **54.32** | 55.16 | 61.2 | 57.3 | 57.47 |  |
| vocm_err | >= -5 and <= 5 | mV | met | extracted | -0.08528 | -0.06945 | -0.007977 | -0.1047 | -0.06078 | **-0.112** |  |
|  |  |  |  | schematic | -0.08528 | -0.06945 | -0.007977 | -0.1047 | -0.06078 | **-0.112** |  |
| gain_cm_offset, dvin=-0.1 | >= 70 | dB | met | extracted | 117.3 | 114.4 | 117.6 | 118.8 | 117.4 | 117.2 |  |
|  |  |  |  | schematic | 117.3 | 114.4 | 117.6 | 118.8 | 117.4 | 117.2 |  |
| gain_cm_offset, dvin=0.1 | >= 70 | dB | met | extracted | 109.2 | **104.2** | 110.9 | 113.6 | 109.1 | 109.3 |  |
|  |  |  |  | schematic | 109.2 | **104.2** | 110.9 | 113.6 | 109.1 | 109.3 |  |
| cmfb_cm | >= -5 and <= 5 | mV | met | extracted | -0.2545 | -2.767 | 3.009 | **3.594** | 0.1277 | -0.4987 |  |
|  |  |  |  | schematic | -3.154 | **-4.965** | 0.1426 | -1.015 | -2.95 | -3.363 |  |
| cmfb_tp | >= -5 and <= 5 | mV | met | extracted | -0.008772 | 0.04376 | -0.0192 | -0.02315 | 0.01223 | **-0.1605** |  |
|  |  |  |  | schematic | 0.0293 | **0.04973** | -0.001475 | 0.008319 | 0.0285 | 0.03021 |  |
| cm_ripple | <= 10 | mV | met | extracted | 5.098 | 4.556 | 4.595 | **5.726** | 5.132 | 4.996 |  |
|  |  |  |  | schematic | 1.661 | 0.5068 | 0.5623 | **3.708** | 1.185 | 2.181 |  |
| cm_loop_pm | >= 45 | deg | met | extracted | 77.05 | 76.81 | **76.61** | 78.17 | 77.04 | 77.07 |  |
|  |  |  |  | schematic | 77.22 | 76.83 | **76.66** | 78.41 | 77.19 | 77.26 |  |
| idd | <= 0.55 | mA | met | extracted | 0.5023 | 0.4862 | 0.4894 | **0.524** | 0.5014 | 0.5033 |  |
|  |  |  |  | schematic | 0.5023 | 0.4862 | 0.4894 | **0.524** | 0.5014 | 0.5033 |  |
| offset | <= 3 (stretch), sigma of 30 samples | mV | stretch | extracted | **2.485** | - | - | - | - | - |  |
|  |  |  |  | schematic | **2.926** | - | - | - | - | - |  |


The schematic figures were made by these runs and are kept in `docs/data` by
`make ota-schematic`:

| bench | run | values |
|---|---|---|
| ac | `signoff sim signoff/ota.toml ac --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_ac.csv |
| swing | `signoff sim signoff/ota.toml swing --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_swing.csv |
| step | `signoff sim signoff/ota.toml step --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_step.csv |
| cmfb | `signoff sim signoff/ota.toml cmfb --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_cmfb.csv |
| cmloop | `signoff sim signoff/ota.toml cmloop --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_cmloop.csv |
| offset | `signoff sim signoff/ota.toml offset --schematic` on commit 41a07c4cda08 | docs/data/ota_schematic_offset.csv |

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
| cmfb_cm | cmfb.cm_err_mv | output common mode against VOCM, the mean over the last of 30 periods of a clocked transient in which the SC CMFB alone holds it, with ideal phase sources (0.2 ns edges, complements without skew) |
| cmfb_tp | cmfb.tp_err_mv | CMFB_TP over the last of the 30 periods against its value at the ac bench's operating point, with ideal phase sources (0.2 ns edges, complements without skew) |
| cm_ripple | cmfb.cm_pp_mv | peak-to-peak output common mode, (V(OUTP) + V(OUTN))/2, over the last of the 30 periods of the cmfb bench, every time point that ngspice took in that period, with ideal phase sources (0.2 ns edges, complements without skew) |
| cm_loop_pm | cmloop.cm_pm_deg | phase margin of the common-mode loop (CMFB_TP through the tail to the output common mode and back through the CMFB's capacitors), 180 deg plus the phase of its return ratio at 0 dB, the phase taken where the loop gain is largest, 1 pF a side, inputs at VOCM, the CMFB's switches held in phi1 and in phi2, the worse state |
| idd | offset.idd_ma | DC current into VDD of ota (ota_core and bias_ws) as the offset bench's unity-gain buffer, inputs and outputs at VOCM, the CMFB's switches held in phi2, with the 20 uA into IREF fed from VDD and counted |
| offset | offset.offset_mv | sigma over 30 mismatch samples of the differential input at which the OTA settles as a unity-gain buffer |

## Open-loop response

![Open-loop gain and phase at tt and ff_cold](img/ota_bode.png)

The plot shows the open-loop differential gain of the ac bench at
tt and at ff_cold, where the phase margin is least (79.36 deg), with the CMFB's switches held in phi1 and in phi2.
The phase is taken against its value at DC, as the ac bench takes it, and the legend gives each
state's unity-gain frequency and phase margin. It is drawn from
`build/signoff/ota/spec/ac/CORNER/ac.txt` of the run above by
`python3 -m withhold.ota_plots docs/img` (`make ota-pictures`).

## Supply current

The row idd is the DC current into VDD of the OTA as a unity-gain buffer, with the 20 uA of
IREF fed from VDD and counted. It is 0.502 mA at tt and
0.524 mA at ff_cold, against the row's limit (<= 0.55 mA).

## Layout

![Layout of ota](img/ota_layout.png)

`ota` is 98.12 um wide and 119.84 um high, as the picture's axes show.
KLayout drew it from `build/gds/ota.gds` (sha256 2575cc9e123e), the GDS that the run
above read, with the kit's layer colours and the labels hidden (`make ota-pictures`). The
areas and the wiring capacitance of every cell are given below (from the run's lvs and pex).

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| ota | 11759 | 1027 |
| ota_core | 9086.3 | 862.36 |
| bias_ws | 1729.9 | 151.84 |
| ota_ncas | 387.2 | 51.479 |
| ota_pcas | 523.97 | 54.611 |
| ota_pload | 578.01 | 44.468 |
| ota_tail | 424.84 | 41.517 |
| booster_n | 579.6 | 60.803 |
| booster_p | 579.6 | 60.606 |
| tg_cmfb | 86.937 | 4.2016 |
| ota_cmfb_sw | 327.9 | 28.279 |
| bias_devices | 1115.1 | 110 |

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

