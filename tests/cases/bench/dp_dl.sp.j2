{#- The dp bench with each pair's INP device 3 nm longer (the kit's sigma of dl per instance):
    the offsets it gives are the length sensitivity used by the offset hand calculation
    (docs/dp-hand-calc.md). #}
{% extends "dp.sp.j2" %}
{% block setup %}
alter @n.xdutn.xmp.nsg13_hv_nmos[l] = 0.503u
alter @n.xdutp.xmp.nsg13_hv_pmos[l] = 0.503u
{% endblock %}
