{#- ac bench with the op point: gm of the input pair, the tail current and each device's saturation margin #}
{% extends "ac.sp.j2" %}
{% set devices = [("m1", "nmos"), ("mt", "nmos"), ("m3", "nmos"), ("m5", "pmos"), ("m7", "pmos")] %}
{% set extra = ["op_gm1_ms", "op_tail_ua", "v_tail_v", "v_x_v", "v_y_v", "v_tp_v"] %}
{% for name, kind in devices %}{% set _ = extra.append("margin_" ~ name ~ "_v") %}{% endfor %}
{% block figures %}{{ super().rstrip() }} {{ extra | join(" ") }}
{% endblock %}
{% block setup %}
op
let op_gm1_ms = 1e3*@n.xdut2.xcore.xm1.nsg13_hv_nmos[gm]
let op_tail_ua = 1e6*@n.xdut2.xcore.xmt.nsg13_hv_nmos[ids]
let v_tail_v = v(xdut2.xcore.tail)
let v_x_v = v(xdut2.xcore.xn)
let v_y_v = v(xdut2.xcore.yn)
let v_tp_v = v(cmfb2)
{%- for name, kind in devices %}
let margin_{{ name }}_v = abs(@n.xdut2.xcore.x{{ name }}.nsg13_hv_{{ kind }}[vds]) - abs(@n.xdut2.xcore.x{{ name }}.nsg13_hv_{{ kind }}[vdss])
{%- endfor %}
{%- for name in extra %}
echo "figure: {{ name }} = $&{{ name }}"
{%- endfor %}
{% endblock %}
