{#- step bench with the large-step OTA's tail current from the op point #}
{% extends "step.sp.j2" %}
{% block figures %}* figures: offset_mv overshoot_pct pm_est_deg slew_v_per_us op_tail_ua
{% endblock %}
{% block setup %}
let op_tail_ua = 1e6*@n.xlarge.xcore.xmt.nsg13_hv_nmos[ids]
echo "figure: op_tail_ua = $&op_tail_ua"
{% endblock %}
