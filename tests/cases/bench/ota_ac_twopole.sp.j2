* ota_ac_twopole: behavioural two-pole OTA through the ac post function
* figures: gain_db ugf_mhz pm_deg
* post: ac
.include {{ header }}
.include {{ netlist }}

* Differential input about 1.65 V
VCM cm 0 1.65
VID id 0 dc 0 ac 1
EINP inp cm id 0 0.5
EINN inn cm id 0 -0.5

* Gain 80 dB, poles at 10 kHz and 250 MHz
EA a1 0 inp inn 10000
R1 a1 b1 1k
C1 b1 0 15.9154943n
EB a2 0 b1 0 1
R2 a2 b2 1k
C2 b2 0 0.636619772p

* Outputs, swapped when sign is -1
EOUTP outp cm b2 0 {{ 0.5 * params.sign|float }}
EOUTN outn cm b2 0 {{ -0.5 * params.sign|float }}

.control
set num_threads=1
ac dec 20 10 10g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hre = real(h)
let him = imag(h)
set wr_vecnames
set wr_singlescale
wrdata ac.txt hre him
.endc
.end
