* ota_sample: one mismatch sample's OTA as a unity-gain buffer, its offset and every device's saturation margin
{%- import "ota.j2" as ota with context %}
{%- import "ota_sample_60413_7.j2" as sample %}
{%- set amplifiers = sample.draw | selectattr(2, "equalto", "amplifier") | list %}
{%- set swing = params.swing | default(0) | float %}
{%- set keep = (params.keep | default("")).split(",") | reject("equalto", "") | list %}
{%- set drawn = params.draw | default("1") != "0" %}
{%- set nodes = ["tail", "xn", "xp", "yn", "yp", "gcn", "gcp", "gpn", "gpp"] %}
* figures: offset_mv v_cmfb {% for node in nodes %}v_{{ node }} {% endfor %}{% for device in amplifiers %}m_{{ device[0] | replace(".", "_") }} {% endfor %}
.include {{ header }}
.include {{ netlist }}

{{ ota.supplies() }}
IREF vdd iref 20u

* Ties that hold {{ swing }} V put OUTP at VOCM + {{ swing }} V and OUTN at VOCM - {{ swing }} V, less
* half the offset each, while both inputs stay at VOCM
VTP inp outn {{ swing }}
VTN inn outp {{ -swing }}
XDUT inp inn outp outn cmfb vocm {{ ota.phases(2) }} iref vdd 0 ota
{{ ota.cm_loop("CM", "outp", "outn", "cmfb") }}
{{ ota.nodesets("xdut", "outp", "outn", "cmfb") }}

.control
set num_threads=1
{%- set matched = [] %}
{%- if drawn %}
* Set the sample's draw on the typical devices{% if keep %}, only on {{ keep | join(" ") }}{% endif %}
{%- endif %}
{%- for path, kind, role, delvto, factuo, dw, dl in sample.draw if drawn %}
{%- set device = "@n.xdut." ~ path ~ ".nsg13_hv_" ~ kind ~ "mos" %}
{%- for name, value in (("delvto", delvto), ("factuo", factuo), ("w", device ~ "[w] + " ~ dw), ("l", device ~ "[l] + " ~ dl)) %}
{%- if not keep or path in keep or path ~ ":" ~ name in keep %}
{%- set _ = matched.extend([path, path ~ ":" ~ name]) %}
alter {{ device }}[{{ name }}] = {{ value }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- for entry in keep if entry not in matched %}
* Print a figure that no line declares, so that the runner fails on a keep entry that names nothing
echo "figure: unknown_keep_{{ loop.index }} = 1"
{%- endfor %}
op
let offset_mv = 1e3*(v(inp) - v(inn))
echo "figure: offset_mv = $&offset_mv"
echo "figure: v_cmfb = $&v(cmfb)"
{%- for node in nodes %}
echo "figure: v_{{ node }} = $&v(xdut.xcore.{{ node }})"
{%- endfor %}
{%- for device in amplifiers %}
{%- set figure = "m_" ~ device[0] | replace(".", "_") %}
{%- set model = "@n.xdut." ~ device[0] ~ ".nsg13_hv_" ~ device[1] ~ "mos" %}
let {{ figure }} = abs({{ model }}[vds]) - abs({{ model }}[vdss])
echo "figure: {{ figure }} = $&{{ figure }}"
{%- endfor %}
.endc
.end
