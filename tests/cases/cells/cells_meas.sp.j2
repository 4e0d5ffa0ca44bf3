{% extends "cells.sp.j2" %}
{% block measures %}

* Measure inv_1 and the pair again, each edge on its own
{%- set half = vdd / 2 %}
{%- for n in (1, 2) %}
meas tran inv_1_fall_{{ n }} trig v(inv_1_a) val={{ half }} rise={{ n }} targ v(inv_1_y) val={{ half }} fall={{ n }}
meas tran inv_1_rise_{{ n }} trig v(inv_1_a) val={{ half }} fall={{ n }} targ v(inv_1_y) val={{ half }} rise={{ n }}
meas tran pair_rise_{{ n }} trig v(pair_a) val={{ half }} rise={{ n }} targ v(pair_y) val={{ half }} rise={{ n }}
meas tran pair_fall_{{ n }} trig v(pair_a) val={{ half }} fall={{ n }} targ v(pair_y) val={{ half }} fall={{ n }}
{%- endfor %}
{%- endblock %}
