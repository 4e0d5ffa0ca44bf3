* ota_ac_twopole: behavioural two-pole OTA in two switch states through the ac post function
{%- import "ota.j2" as ota with context %}
{%- set cm_offsets = {"phi1": -2e-4, "phi2": 1e-4} %}
{%- set poles = {"phi1": params.pole_phi1 | default(2.5e8) | float, "phi2": params.pole_phi2 | default(2e8) | float} %}
* figures: gain_db ugf_mhz pm_deg vocm_err_mv ugf_phi1_mhz ugf_phi2_mhz pm_phi1_deg pm_phi2_deg
* post: withhold.ota_figures.ac_figures
.include {{ header }}
.include {{ netlist }}

* Differential input about VOCM
VCM cm 0 {{ ota.vocm }}
VID id 0 dc 0 ac 1
EINP inp cm id 0 0.5
EINN inn cm id 0 -0.5
{%- for state, pole in poles.items() %}

* {{ state }}: gain 80 dB, poles at 10 kHz and {{ "%g" % pole }} Hz
EA{{ state }} a1{{ state }} 0 inp inn 10000
R1{{ state }} a1{{ state }} b1{{ state }} 1k
C1{{ state }} b1{{ state }} 0 15.9154943n
EB{{ state }} a2{{ state }} 0 b1{{ state }} 0 1
R2{{ state }} a2{{ state }} b2{{ state }} 1k
C2{{ state }} b2{{ state }} 0 {{ 1 / (2 * 3.141592653589793 * 1e3 * pole) }}

* Outputs, swapped when sign is -1
EOUTP{{ state }} outp{{ state }} cm{{ state }} b2{{ state }} 0 {{ 0.5 * params.sign|float }}
EOUTN{{ state }} outn{{ state }} cm{{ state }} b2{{ state }} 0 {{ -0.5 * params.sign|float }}

* Output common mode off VOCM by {{ cm_offsets[state] }} V
VCM{{ state }} cm{{ state }} cm {{ cm_offsets[state] }}
{%- endfor %}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vid -1e-4 1e-4 1e-4
let vdiff_phi1 = v(outpphi1) - v(outnphi1)
let vcm_phi1 = (v(outpphi1) + v(outnphi1))/2 - v(cm)
let vdiff_phi2 = v(outpphi2) - v(outnphi2)
let vcm_phi2 = (v(outpphi2) + v(outnphi2))/2 - v(cm)
wrdata ac_dc.txt vdiff_phi1 vcm_phi1 vdiff_phi2 vcm_phi2
ac dec 20 0.01 10g
{%- for state in poles %}
let hre_{{ state }} = real(v(outp{{ state }}) - v(outn{{ state }}))
let him_{{ state }} = imag(v(outp{{ state }}) - v(outn{{ state }}))
{%- endfor %}
wrdata ac.txt hre_phi1 him_phi1 hre_phi2 him_phi2
.endc
.end
