{#- cmloop bench with the DC current that CMFB_TP draws in each switch state, the leakage that its capacitors alone would have to supply #}
{% extends "cmloop.sp.j2" %}
{% block figures %}{{ super().rstrip() }} leak_phi1_pa leak_phi2_pa
{% endblock %}
{% block setup %}
{%- for state in (1, 2) %}
let leak_phi{{ state }}_pa = 1e12*i_tpt_phi{{ state }}
echo "figure: leak_phi{{ state }}_pa = $&leak_phi{{ state }}_pa"
{%- endfor %}
{% endblock %}
