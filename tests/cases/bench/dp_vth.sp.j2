{#- The dp bench with the threshold of each pair's INP device raised by 5 mV (PSP's delvto;
    for the PMOS, |VTH| rises): offset_n_mv must read about +5 and offset_p_mv about -5. #}
{% extends "dp.sp.j2" %}
{% block setup %}
alter @n.xdutn.xmp.nsg13_hv_nmos[delvto] = 5m
alter @n.xdutp.xmp.nsg13_hv_pmos[delvto] = 5m
{% endblock %}
