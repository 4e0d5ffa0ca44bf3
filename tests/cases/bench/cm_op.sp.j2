{#- cm bench with the op point's gm, gmb and gds of the output stacks #}
{% extends "cm.sp.j2" %}
{% set devices = {"n": "nsg13_hv_nmos", "p": "nsg13_hv_pmos"} %}
{% set extra = [] %}
{% for cell in ("n", "p") %}{% for name in ("gm_c", "gmb_c", "gds_c", "gds_m", "vds_m", "vdsat_m", "vds_c", "vdsat_c") %}{% set _ = extra.append(name ~ "_" ~ cell) %}{% endfor %}{% endfor %}
{% block figures %}* figures: ratio_n_pct ratio_p_pct rout_n_mohm rout_p_mohm {{ extra | join(" ") }}
{% endblock %}
{% block setup %}
op
{%- for cell in ("n", "p") %}
let gm_c_{{ cell }} = @n.xdut{{ cell }}.xco.{{ devices[cell] }}[gm]
let gmb_c_{{ cell }} = @n.xdut{{ cell }}.xco.{{ devices[cell] }}[gmb]
let gds_c_{{ cell }} = @n.xdut{{ cell }}.xco.{{ devices[cell] }}[gds]
let gds_m_{{ cell }} = @n.xdut{{ cell }}.xmo.{{ devices[cell] }}[gds]
let vds_m_{{ cell }} = abs(@n.xdut{{ cell }}.xmo.{{ devices[cell] }}[vds])
let vdsat_m_{{ cell }} = abs(@n.xdut{{ cell }}.xmo.{{ devices[cell] }}[vdss])
let vds_c_{{ cell }} = abs(@n.xdut{{ cell }}.xco.{{ devices[cell] }}[vds])
let vdsat_c_{{ cell }} = abs(@n.xdut{{ cell }}.xco.{{ devices[cell] }}[vdss])
{%- endfor %}
{%- for name in extra %}
echo "figure: {{ name }} = $&{{ name }}"
{%- endfor %}
{% endblock %}
