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
| {{ run.name }} | {{ run.verdict }} | {{ run.report }} (sha256 {{ run.digest }}) | {{ run.log }} |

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

| row | limit | unit | status | netlist | {{ corners | join(" | ") }} | reference, Table 1 |
|---|---|---|---|---{% for corner in corners %}|---{% endfor %}|---|
{% for line in lines -%}
| {{ line | join(" | ") }} |
{% endfor %}
{%- if failing %}
Rows that the run does not meet: {{ failing | join(", ") }}. `signoff/pending` lists each
of them, which is why the verdict is OPEN.
{%- endif %}

The schematic figures were made by these runs and are kept in `docs/data` by
`make ota-schematic`:

| bench | run | values |
|---|---|---|
{% for bench in schematic -%}
| {{ bench.name }} | `{{ bench.command }}` on {{ bench.tree }} | {{ bench.path }} |
{% endfor %}
Each row measures this:

| row | figure | measures |
|---|---|---|
{% for row in definitions -%}
| {{ row.name }} | {{ row.figure }} | {{ row.about }} |
{% endfor %}
## Open-loop response

![Open-loop gain and phase at {{ corners_shown | join(" and ") }}](img/ota_bode.png)

The plot shows the open-loop differential gain of the ac bench at
{{ bode_text }}, with the CMFB's switches held in phi1 and in phi2.
The phase is taken against its value at DC, as the ac bench takes it, and the legend gives each
state's unity-gain frequency and phase margin. It is drawn from
`build/signoff/ota/spec/ac/CORNER/ac.txt` of the run above by
`python3 -m withhold.ota_plots docs/img` (`make ota-pictures`).

## Supply current

The row idd is the DC current into VDD of the OTA as a unity-gain buffer, with the 20 uA of
IREF fed from VDD and counted. It is {{ supply.typical }} mA at tt and
{{ supply.worst }} mA at {{ supply.corner }}, against the row's limit ({{ supply.limit }}).

## Layout

![Layout of ota](img/ota_layout.png)

`ota` is {{ layout.width }} um wide and {{ layout.height }} um high, as the picture's axes show.
KLayout drew it from `{{ layout.gds }}` (sha256 {{ layout.digest }}), the GDS that the run
above read, with the kit's layer colours and the labels hidden (`make ota-pictures`). The
areas and the wiring capacitance of every cell are given below (from the run's lvs and pex).

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
{% for cell in cells -%}
| {{ cell | join(" | ") }} |
{% endfor %}
## Against the reference

The reference's OTA is a gain-boosted telescopic amplifier in 0.35 um CMOS at 2.5 V ("A
Programmable Switched-Capacitor A-DQS Frequency Downconverter for Two-Step Channel Selection
Wireless Receiver", Table 1). Its column in the figures table is read from
`{{ reference.path }}`, which holds the lines of Table 1 as
`{{ reference.command }}` printed them. Table 1 has these lines with no row of their
own:

| Table 1 | reference | this OTA |
|---|---|---|
{% for line in reference.others -%}
| {{ line | join(" | ") }} |
{% endfor %}
