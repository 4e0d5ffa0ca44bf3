{#- OTA bench parts #}
{%- set vocm = 1.65 %}

{%- macro supplies() -%}
* Supplies and references
.param vocm={{ vocm }}
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}
{%- endmacro %}

{#- PHI1 PHI1B PHI2 PHI2B of an OTA whose CMFB switches stand still in one phase #}
{%- macro phases(state) -%}
{{ {1: "vdd 0 0 vdd", 2: "0 vdd vdd 0"}[state] }}
{%- endmacro %}

{#- With its switches still, the SC CMFB node has no DC path. An ideal replica closes the
    common-mode loop through 1 GH instead, a short at DC and open at every frequency of interest. #}
{%- macro cm_loop(name, outp, outn, cmfb) -%}
B{{ name }} {{ cmfb }}i 0 V = max(0, min({vdd}, 0.9 + 1000*((v({{ outp }}) + v({{ outn }}))/2 - v(vocm))))
L{{ name }} {{ cmfb }}i {{ cmfb }} 1e9
{%- endmacro %}

{#- From far away ngspice can settle on a latched state with the outputs near 0.8 V, so every
    operating point starts near the OTA's own #}
{#- From far away ngspice can settle on a latched state with the outputs near 0.8 V, so every
    operating point starts near the OTA's own. The schematic keeps ota_core as a subcircuit. The
    extracted ota is flat and names its nets xcore_xn. Its wire resistance splits each port's net
    into pieces (VDD__label6xt3), and the wells and taps join some of them to the rest through
    megohms, so each piece starts from its port's value: from bodies left at 0 V Newton's method
    fails and gmin stepping takes some thousand iterations. #}
{%- macro nodesets(instance, outp, outn, cmfb, cmfb_start=0.9) -%}
.nodeset v({{ outp }})={vocm} v({{ outn }})={vocm} v({{ cmfb }})={{ cmfb_start }}
{%- set inner = {"xn": "1.0", "xp": "1.0", "yn": "{vdd-0.55}", "yp": "{vdd-0.55}", "gcn": "2.0", "gcp": "2.0",
                 "gpn": "1.6", "gpp": "1.6", "tail": "0.69"} %}
{%- set outer = {"vbn": "0.81", "vbp": "{vdd-1.05}", "vxref": "1.0"} %}
{%- if defines("ota_core") %}
.nodeset {% for node, value in inner.items() %}v({{ instance }}.xcore.{{ node }})={{ value }} {% endfor -%}
{% for node, value in outer.items() %}v({{ instance }}.{{ node }})={{ value }} {% endfor %}
{%- else %}
{%- set ports = {"vdd": "{vdd}", "vss": "0", "outp": "{vocm}", "outn": "{vocm}", "inp": "{vocm}", "inn": "{vocm}",
                 "cmfb_tp": cmfb_start, "vocm": "{vocm}"} %}
{%- for node, value in inner.items() %}{% for piece in pieces("xcore_" ~ node) if piece.lower() == "xcore_" ~ node %}
.nodeset v({{ instance }}.{{ piece }})={{ value }}
{%- endfor %}{% endfor %}
{%- for node, value in outer.items() %}{% for piece in pieces(node) if piece.lower() == node %}
.nodeset v({{ instance }}.{{ piece }})={{ value }}
{%- endfor %}{% endfor %}
{%- for node, value in ports.items() %}
{%- for piece in pieces(node) if piece.lower() != node %}
.nodeset v({{ instance }}.{{ piece }})={{ value }}
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- endmacro %}


{#- The same OTA as a unity-gain buffer, each input tied to the opposite output through the input
    common mode's shift, settles where its input balances its outputs. An extracted layout has a
    systematic offset of microvolts, which the open-loop gain would take to the rails, so the
    open-loop benches apply null() = v(ooutn) - v(ooutp) to their inputs. #}
{%- macro null_buffer(dvin=0) -%}
* Buffer that finds the input balancing the outputs
IREF0 vdd iref0 20u
VSHP oinp ooutn dc {{ dvin }}
VSHN oinn ooutp dc {{ dvin }}
XNULL oinp oinn ooutp ooutn ocmfb vocm {{ phases(2) }} iref0 vdd 0 ota
{{ cm_loop("CM0", "ooutp", "ooutn", "ocmfb") }}
{{ nodesets("xnull", "ooutp", "ooutn", "ocmfb") }}
{%- endmacro %}
