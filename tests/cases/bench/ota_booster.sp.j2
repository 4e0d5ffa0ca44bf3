* ota_booster: open-loop gain of booster_n and booster_p, each loaded by its cascode's gate
{%- import "ota.j2" as ota with context %}
* figures: gain_n_db ugf_n_mhz gain_p_db ugf_p_mhz
.include {{ header }}
.include {{ netlist }}

.param vocm={{ ota.vocm }}
VDD vdd 0 {vdd}
VOCM vocm 0 {vocm}
IREF vdd iref 20u
XBIAS iref vocm vbp vbn vcnb vcpb vxref vyref vdd 0 bias_ws

* booster_n senses VXREF plus the AC signal and drives an NMOS cascode's gate; the cascode's
* source is held at VXREF and its drain at VOCM, as in ota_core at balance
EXN xn0 0 vxref 0 1
VACN inn xn0 dc 0 ac 1
XBN inn vxref gn vbp vbn vcnb vdd 0 booster_n
EXS xs 0 vxref 0 1
XCN vocm gn xs 0 sg13_hv_nmos w=5u l=0.5u ng=1 m=16

* booster_p likewise, about VYREF, with a PMOS cascode
EYP yp0 0 vyref 0 1
VACP inp yp0 dc 0 ac 1
XBP inp vyref gp vbp vbn vcpb vdd 0 booster_p
EYS ys 0 vyref 0 1
XCP vocm gp ys vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=16

.control
set num_threads=1
op
ac dec 20 10 10g
let an = db(v(gn))
let ap = db(v(gp))
meas ac gain_n_db find an at=10
meas ac gain_p_db find ap at=10
meas ac ugf_n when an=0
meas ac ugf_p when ap=0
let ugf_n_mhz = ugf_n/1e6
let ugf_p_mhz = ugf_p/1e6
echo "figure: gain_n_db = $&gain_n_db"
echo "figure: ugf_n_mhz = $&ugf_n_mhz"
echo "figure: gain_p_db = $&gain_p_db"
echo "figure: ugf_p_mhz = $&ugf_p_mhz"
.endc
.end
