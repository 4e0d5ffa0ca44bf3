* ota_extreme: every device's saturation margin with the outputs at VOCM +- 0.37 V and the inputs at VOCM
{%- import "ota.j2" as ota with context %}
{%- set devices = ["xm1:n", "xm2:n", "xmt:n", "xm3:n", "xm4:n", "xm5:p", "xm6:p", "xm7:p", "xm8:p", "xbn1.xmso:n", "xbn1.xmsd:n", "xbn1.xmco:n", "xbn1.xmi:p", "xbn1.xmr:p", "xbn1.xmt:p", "xbn1.xmlo:p", "xbn2.xmso:n", "xbn2.xmsd:n", "xbn2.xmco:n", "xbn2.xmi:p", "xbn2.xmr:p", "xbn2.xmt:p", "xbn2.xmlo:p", "xbp1.xmso:p", "xbp1.xmsd:p", "xbp1.xmco:p", "xbp1.xmi:n", "xbp1.xmr:n", "xbp1.xmt:n", "xbp1.xmlo:n", "xbp2.xmso:p", "xbp2.xmsd:p", "xbp2.xmco:p", "xbp2.xmi:n", "xbp2.xmr:n", "xbp2.xmt:n", "xbp2.xmlo:n"] %}
* figures: {% for entry in devices %}m_{{ entry.split(":")[0] | replace(".", "_") }} {% endfor %}
.include {{ header }}
.include {{ netlist }}

.param vocm={{ ota.vocm }}
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}
IREF vdd iref 20u
VPHI1 phi1 0 0
VPHI1B phi1b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2b 0 0

{%- set swing = params.swing | default(0.37) | float %}
* A unity-gain buffer whose ties hold {{ swing }} V, so OUTP sits at VOCM + {{ swing }} V and OUTN at
* VOCM - {{ swing }} V while both inputs stay at VOCM
VTP inp outn {{ swing }}
VTN inn outp {{ -swing }}
XDUT inp inn outp outn cmfb vocm phi1 phi1b phi2 phi2b iref vdd 0 ota
BCM cmfbi 0 V = max(0, min({vdd}, 0.9 + 1000*((v(outp) + v(outn))/2 - v(vocm))))
LCM cmfbi cmfb 1e9
.nodeset v(outp)={vocm+{{ swing }}} v(outn)={vocm-{{ swing }}} v(cmfb)=0.9

.control
set num_threads=1
op
{%- for entry in devices %}
{%- set name, kind = entry.split(":") %}
{%- set figure = "m_" ~ name | replace(".", "_") %}
let {{ figure }} = abs(@n.xdut.xcore.{{ name }}.nsg13_hv_{{ kind }}mos[vds]) - abs(@n.xdut.xcore.{{ name }}.nsg13_hv_{{ kind }}mos[vdss])
echo "figure: {{ figure }} = $&{{ figure }}"
{%- endfor %}
.endc
.end
