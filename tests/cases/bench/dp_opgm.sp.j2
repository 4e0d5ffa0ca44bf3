{#- dp bench with op-point gm, VDS and VDSAT #}
{% extends "dp.sp.j2" %}
{% set extra = ["op_gm_n_ms", "op_gm_p_ms", "vds_n_v", "vdsat_n_v", "vds_p_v", "vdsat_p_v"] %}
{% block figures %}* figures: gm_n_ms gm_p_ms offset_n_mv offset_p_mv {{ extra | join(" ") }}
{% endblock %}
{% block setup %}
op
let op_gm_n_ms = 1e3*(@n.xdutn.xmp.nsg13_hv_nmos[gm] + @n.xdutn.xmn.nsg13_hv_nmos[gm])/2
let op_gm_p_ms = 1e3*(@n.xdutp.xmp.nsg13_hv_pmos[gm] + @n.xdutp.xmn.nsg13_hv_pmos[gm])/2
let vds_n_v = abs(@n.xdutn.xmp.nsg13_hv_nmos[vds])
let vdsat_n_v = abs(@n.xdutn.xmp.nsg13_hv_nmos[vdss])
let vds_p_v = abs(@n.xdutp.xmp.nsg13_hv_pmos[vds])
let vdsat_p_v = abs(@n.xdutp.xmp.nsg13_hv_pmos[vdss])
{%- for name in extra %}
echo "figure: {{ name }} = $&{{ name }}"
{%- endfor %}
{% endblock %}
