* cap_array_sh: the S/H pair's six 1 pF capacitors
* Each capacitor is 8 cap_cmim units of 9.075 um by 9.075 um, top plate (TopMetal1) first.
* The 33 dummies have both plates on VSS. LVS drops them as shorted devices, and they are
* written so that the netlist holds every drawn unit.
.subckt cap_array_sh CSIP_T CSIP_B CSIN_T CSIN_B CSQP_T CSQP_B CSQN_T CSQN_B CHQP_T CHQP_B CHQN_T CHQN_B VSS
XCSIP CSIP_T CSIP_B cap_cmim w=9.075u l=9.075u m=8
XCSIN CSIN_T CSIN_B cap_cmim w=9.075u l=9.075u m=8
XCSQP CSQP_T CSQP_B cap_cmim w=9.075u l=9.075u m=8
XCSQN CSQN_T CSQN_B cap_cmim w=9.075u l=9.075u m=8
XCHQP CHQP_T CHQP_B cap_cmim w=9.075u l=9.075u m=8
XCHQN CHQN_T CHQN_B cap_cmim w=9.075u l=9.075u m=8
XCDUM VSS VSS cap_cmim w=9.075u l=9.075u m=33
.ends cap_array_sh
