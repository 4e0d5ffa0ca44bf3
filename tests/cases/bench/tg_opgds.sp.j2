{#- tg bench with the on-resistance at 1.7 V, from the sweep and from the op point's gds #}
{% extends "tg.sp.j2" %}
{% set extra = ["ron_vcm_kohm", "gds_n_us", "gds_p_us", "gds_ron_kohm"] %}
{% block figures %}* figures: ron_max_kohm ron_max_vin_v qoff_b_fc qoff_a_fc qon_b_fc qon_a_fc {{ extra | join(" ") }}
{% endblock %}
{% block setup %}
alter VIN dc = 1.7
op
let gds_n_us = 1e6*@n.xron.xmn.nsg13_hv_nmos[gds]
let gds_p_us = 1e6*@n.xron.xmp.nsg13_hv_pmos[gds]
let gds_ron_kohm = 1e3/(gds_n_us + gds_p_us)
{%- for name in extra[1:] %}
echo "figure: {{ name }} = $&{{ name }}"
{%- endfor %}
{% endblock %}
{% block sweep %}
meas dc ron_vcm_kohm find ron at=1.7
echo "figure: ron_vcm_kohm = $&ron_vcm_kohm"
{% endblock %}
