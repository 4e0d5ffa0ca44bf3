{#- dp bench with the gates 1.65 V and the drains 1.3 V from their rails #}
{% extends "dp.sp.j2" %}
{% block figures %}* figures: gm_n_ms gm_p_ms offset_n_mv offset_p_mv tail_n_v tail_p_v
{% endblock %}
{% block setup %}
alterparam vgate=1.65
alterparam vd=1.3
reset
op
let tail_n_v = v(tailn)
let tail_p_v = v(vdd) - v(tailp)
echo "figure: tail_n_v = $&tail_n_v"
echo "figure: tail_p_v = $&tail_p_v"
{% endblock %}
