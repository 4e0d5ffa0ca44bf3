* ota_swing_tanh: behavioural tanh transfer through the swing post function
{%- import "ota.j2" as ota with context %}
* figures: vdiff_pp_v
* post: withhold.ota_figures.swing_figures
.include {{ header }}
.include {{ netlist }}

* Differential input about VOCM
VCM cm 0 {{ ota.vocm }}
VID id 0 dc 0
EINP inp cm id 0 0.5
EINN inn cm id 0 -0.5

* Gain 80 dB, limited at +-1.2 V
BD d 0 V = 1.2*tanh(10000*(v(inp) - v(inn))/1.2)
EOUTP outp cm d 0 0.5
EOUTN outn cm d 0 -0.5

.control
set num_threads=1
dc vid -400u 400u 0.5u
let vin = v(inp) - v(inn)
let vdiff = v(outp) - v(outn)
set wr_vecnames
set wr_singlescale
wrdata swing.txt vin vdiff
.endc
.end
