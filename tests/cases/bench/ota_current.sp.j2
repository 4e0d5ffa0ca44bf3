* ota_current: supply current of ota_core and of bias_ws, each on its own supply
{%- import "ota.j2" as ota with context %}
* figures: core_ma bias_ma
.include {{ header }}
.include {{ netlist }}

.param vocm={{ ota.vocm }}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VOCM vocm 0 {vocm}
* IREF is fed from the bias supply and counted with it
IREF vddb iref 20u
VPHI1 phi1 0 0
VPHI1B phi1b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2b 0 0
XCORE vocm vocm outp outn cmfb vocm phi1 phi1b phi2 phi2b vbp vbn vcnb vcpb vxref vyref vddc 0 ota_core
XBIAS iref vocm vbp vbn vcnb vcpb vxref vyref vddb 0 bias_ws
BCM cmfbi 0 V = max(0, min({vdd}, 0.9 + 1000*((v(outp) + v(outn))/2 - v(vocm))))
LCM cmfbi cmfb 1e9
.nodeset v(outp)={vocm} v(outn)={vocm} v(cmfb)=0.9

.control
set num_threads=1
op
let core_ma = -1e3*i(VDDC)
let bias_ma = -1e3*i(VDDB)
echo "figure: core_ma = $&core_ma"
echo "figure: bias_ma = $&bias_ma"
.endc
.end
