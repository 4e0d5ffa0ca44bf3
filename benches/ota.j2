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
{#- The schematic keeps ota_core as a subcircuit; the extracted ota is flat and names its nets xcore_xn #}
{%- macro nodesets(instance, outp, outn, cmfb, cmfb_start=0.9) -%}
{%- set core = instance ~ (".xcore." if defines("ota_core") else ".xcore_") -%}
.nodeset v({{ outp }})={vocm} v({{ outn }})={vocm} v({{ cmfb }})={{ cmfb_start }}
.nodeset {% for node in ("xn", "xp") %}v({{ core }}{{ node }})=1.0 {% endfor -%}
{% for node in ("yn", "yp") %}v({{ core }}{{ node }})={vdd-0.55} {% endfor -%}
{% for node in ("gcn", "gcp") %}v({{ core }}{{ node }})=2.0 {% endfor -%}
{% for node in ("gpn", "gpp") %}v({{ core }}{{ node }})=1.6 {% endfor -%}
v({{ core }}tail)=0.69 v({{ instance }}.vbn)=0.81 v({{ instance }}.vbp)={vdd-1.05} v({{ instance }}.vxref)=1.0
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
