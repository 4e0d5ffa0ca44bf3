* ota_cm_kick: the OTA's output common mode with CMFB_TP resting on its capacitors, quiet and after a kick
{%- import "ota.j2" as ota with context %}
{%- set state = params.state | default(2) | int %}
{%- set inputs = params.inputs | default("buffer") %}{# buffer: tied to the opposite outputs; vocm: held at VOCM #}
{%- set reltol = params.reltol | default(1e-3) | float %}
{%- set step = params.step_ps | default(20) | float * 1e-12 %}
{%- set quiet = (10e-9, 160e-9) %}
{%- set kick = 160e-9 %}
{%- set settled = 20e-9 %}{# after the kick, where what is left is read #}
{%- set end = 260e-9 %}
{%- set charge = 10e-15 %}{# into each output #}
* figures: quiet_pp_mv kick_peak_mv kick_left_mv tp_span_mv
.include {{ header }}
.include {{ netlist }}

{{ ota.supplies() }}
IREF vdd iref 20u

* The OTA with 1 pF a side and its CMFB's switches held in phi{{ state }}, CMFB_TP on the ac bench's
* replica through 1 GH as in the step bench. Over the record the inductor's current moves by
* under vdd t / L = 1e-15 A, so that only the CMFB's capacitors hold the common mode
XDUT inp inn outp outn tp vocm {{ ota.phases(state) }} iref vdd 0 ota
CDP outp 0 1p
CDN outn 0 1p
{%- if inputs == "buffer" %}
VTIEP inp outn 0
VTIEN inn outp 0
{%- else %}
VTIEP inp vocm 0
VTIEN inn vocm 0
{%- endif %}
{{ ota.cm_loop("CM", "outp", "outn", "tp") }}
{{ ota.nodesets("xdut", "outp", "outn", "tp") }}

* Kick both outputs with {{ "%g" % (charge * 1e15) }} fC each, in 1 ns
IKP 0 outp PULSE(0 {{ charge / 1e-9 }} {{ kick }} 0.1n 0.1n 0.9n 1)
IKN 0 outn PULSE(0 {{ charge / 1e-9 }} {{ kick }} 0.1n 0.1n 0.9n 1)

.option reltol={{ reltol }} vntol={{ reltol * 1e-3 }} abstol={{ reltol * 1e-9 }}

.control
set num_threads=1
tran {{ step }} {{ end }} 0 {{ step }}
let cm = (v(outp) + v(outn))/2 - v(vocm)

* Span of the common mode before the kick, and CMFB_TP's over the whole record
meas tran quiet_max max cm from={{ quiet[0] }} to={{ quiet[1] }}
meas tran quiet_min min cm from={{ quiet[0] }} to={{ quiet[1] }}
let quiet_pp_mv = 1e3*(quiet_max - quiet_min)
meas tran tp_max max v(tp) from={{ quiet[0] }} to={{ end }}
meas tran tp_min min v(tp) from={{ quiet[0] }} to={{ end }}
let tp_span_mv = 1e3*(tp_max - tp_min)

* Deviation from the level before the kick, largest and what is left {{ "%g" % (settled * 1e9) }} ns on
meas tran before find cm at={{ kick }}
let deviation = abs(cm - before)
meas tran kick_peak max deviation from={{ kick }} to={{ end }}
meas tran kick_left max deviation from={{ kick + settled }} to={{ end }}
let kick_peak_mv = 1e3*kick_peak
let kick_left_mv = 1e3*kick_left
echo "figure: quiet_pp_mv = $&quiet_pp_mv"
echo "figure: kick_peak_mv = $&kick_peak_mv"
echo "figure: kick_left_mv = $&kick_left_mv"
echo "figure: tp_span_mv = $&tp_span_mv"

set wr_vecnames
set wr_singlescale
let vcm = cm
wrdata kick.txt vcm
.endc
.end
