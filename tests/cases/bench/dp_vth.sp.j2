{#- dp bench, each INP device's |VTH| 5 mV higher #}
{% extends "dp.sp.j2" %}
{% block setup %}
alter @n.xdutn.xmp.nsg13_hv_nmos[delvto] = 5m
alter @n.xdutp.xmp.nsg13_hv_pmos[delvto] = 5m
{% endblock %}
