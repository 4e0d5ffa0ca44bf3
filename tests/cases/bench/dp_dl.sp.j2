{#- dp bench, each INP device 3 nm longer (the kit's dl sigma) #}
{% extends "dp.sp.j2" %}
{% block setup %}
alter @n.xdutn.xmp.nsg13_hv_nmos[l] = 0.503u
alter @n.xdutp.xmp.nsg13_hv_pmos[l] = 0.503u
{% endblock %}
