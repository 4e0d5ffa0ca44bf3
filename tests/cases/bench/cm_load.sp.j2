{#- cm bench with known loads beside each output: 1 % more current and a 1 MOhm resistor #}
{% extends "cm.sp.j2" %}
{% block load %}
* Sink 1 % of the design output current beside cm_n and source it beside cm_p
ILOADN outn 0 3.4u
ILOADP vdd outp 1.7u
* Hold each resistor's far end at the output's own voltage, so it carries only the step
VFIXN fixn 0 {vout}
RLOADN outn fixn 1Meg
VFIXP fixp 0 {vdd-vout}
RLOADP outp fixp 1Meg
{% endblock %}
