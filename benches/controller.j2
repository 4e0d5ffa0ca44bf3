{#- Shared parts of the controller benches #}
{%- set period = 100e-9 %}
{%- set first_edge = 50e-9 %}{# first rising CLK crossing; the clock starts in its low half #}
{%- set edge = 0.5e-9 %}{# CLK, MODE and marker rise and fall time #}
{%- set phases = ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "phi2e", "phi2eb"] %}
{%- set enables = ["i_xis", "i_xisb", "i_xic", "i_xicb", "i_xqs", "i_xqsb", "i_xqc", "i_xqcb",
                   "q_xis", "q_xisb", "q_xic", "q_xicb", "q_xqs", "q_xqsb", "q_xqc", "q_xqcb"] %}
{%- set outputs = phases + enables + ["frame"] %}
{%- set loads = {"phase": "100f", "enable": "40f", "frame": "100f"} %}
{%- set words = {"baseband": (0, 0), "forward": (0, 1), "backward": (1, 0), "reserved": (1, 1)} %}
{%- set registers = {"counter": (("xc1", "q1", "q1b"), ("xc0", "q0", "q0b")),
                     "mode": (("xm1", "m1", "m1b"), ("xm0", "m0", "m0b"))} %}

{#- Start of period p, the rising CLK crossing, s #}
{%- macro start(p) %}{{ "%.6g" % (first_edge + p * period) }}{% endmacro %}

{#- A time or a level as ngspice reads it #}
{%- macro num(value) %}{{ "%.6g" % value }}{% endmacro %}

{#- A net inside the controller instance: a schematic keeps the hierarchy, xc0.s1, and an
    extracted netlist is flat, xc0_s1 #}
{%- macro inner(instance, path) -%}
{{ instance }}.{{ path | join("." if defines("dff") else "_") }}
{%- endmacro %}

{#- Gear integration, because with trap ngspice stopped on a time step too small at a rise of
    phi1 in about one run in three, at 0.5 and 1 ns steps, with either matrix solver. KLU,
    because with Sparse 1.3 the operating point of the six held controllers of startup failed
    gmin stepping and took 640 s, against 23 s. #}
{%- macro solver() -%}
.option method=gear klu
{%- endmacro %}

{%- macro supply() -%}
VDD vdd 0 {vdd}
{%- endmacro %}

{%- macro clock() -%}
VCLK clk 0 PULSE(0 {vdd} {{ num(first_edge - edge / 2) }} {{ num(edge) }} {{ num(edge) }} {{ num(period / 2 - edge) }} {{ num(period) }})
{%- endmacro %}

{#- MODE1 and MODE0 from a list of (time in s, mode name), the first at time 0 #}
{%- macro mode(steps) %}
{%- for bit in (0, 1) %}
VMODE{{ 1 - bit }} mode{{ 1 - bit }} 0 PWL(0 {{ num(words[steps[0][1]][bit] * vdd) }}
{%- for when, name in steps[1:] %}
+ {{ num(when) }} {{ num(words[steps[loop.index0][1]][bit] * vdd) }} {{ num(when + edge) }} {{ num(words[name][bit] * vdd) }}
{%- endfor %})
{%- endfor %}
{%- endmacro %}

{#- Marker for the post function, high over the checked periods #}
{%- macro check(from, until=none) -%}
VCHECK check 0 PWL(0 0 {{ num(from - edge) }} 0 {{ num(from) }} {vdd}
{%- if until is not none %} {{ num(until) }} {vdd} {{ num(until + edge) }} 0{% endif %})
{%- endmacro %}

{#- The controller with its outputs on their own nets and the stated loads #}
{%- macro dut(instance, suffix="") %}
{{ instance | upper }} clk mode1 mode0
{%- for port in outputs %}{% if loop.index0 % 8 == 0 %}
+{% endif %} {{ port }}{{ suffix }}{% endfor %}
+ vdd 0 controller
{%- for port in outputs %}
C{{ port | upper }}{{ suffix | upper }} {{ port }}{{ suffix }} 0 {{ loads["phase" if port in phases else "enable" if port in enables else "frame"] }}
{%- endfor %}
{%- endmacro %}

{#- Power-up state of a register, master and slave of each flip-flop consistent with it, CLK low.
    Run these decks without uic: ngspice then holds the .ic nets through its operating point and
    lets them go at time 0. With uic the kit's compiled devices start from their charge at 0 V,
    and an inverter's output held at vdd that way starts at -16 V. #}
{%- macro state(instance, register, value) %}
{%- for dff, q, qb in registers[register] %}
{%- set bit = (value // 2 ** (1 - loop.index0)) % 2 %}
{%- set levels = {"m1": bit, "m2": 1 - bit, "m3": bit, "s1": 1 - bit, "s2": bit, "s3": 1 - bit,
                  "ckb": 1, "cki": 0} %}
.ic
{%- for net, level in levels.items() %} v({{ inner(instance, (dff, net)) }})={{ num(level * vdd) }}{% endfor %}
+ v({{ inner(instance, (q,)) }})={{ num(bit * vdd) }} v({{ inner(instance, (qb,)) }})={{ num((1 - bit) * vdd) }}
{%- endfor %}
{%- endmacro %}

{#- Every net of the instance and its outputs at one level #}
{%- macro flood(instance, suffix, level) %}
{%- for path in nets("controller") %}
.ic v({{ inner(instance, path) }})={{ level }}
{%- endfor %}
{%- for port in outputs %}
.ic v({{ port }}{{ suffix }})={{ level }}
{%- endfor %}
{%- endmacro %}

{#- Vectors of one instance for wrdata #}
{%- macro waves(instance="xdut", suffix="") -%}
{%- for port in outputs %} v({{ port }}{{ suffix }}){% endfor %}
{%- for register in registers.values() %}{% for dff, q, qb in register %} v({{ inner(instance, (q,)) }}){% endfor %}{% endfor %}
{%- endmacro %}
