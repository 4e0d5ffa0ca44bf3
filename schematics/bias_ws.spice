* bias_ws: wide-swing bias of the OTAs and their boosters, from one reference current
.subckt bias_ws IREF VOCM VBP VBN VCNB VCPB VXREF VYREF VDD VSS

* Reference and the PMOS current-source bias
XMN0 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMN1 VBP  IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMP1 VBP  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=2

* NMOS current-source bias, mirrored back through a PMOS at the loads' current density. The diode
* is 5.1 um wide so that VBN equals the tail's gate when the tail carries both loads' current,
* because the CMFB sets the output common mode off VOCM by CMFB_TP less VBN.
XMP2 VBN  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMN3 VBN  VBN  VSS VSS sg13_hv_nmos w=5.1u l=1u ng=1 m=1

* Booster cascode gates from diodes of a sixth and a quarter of the unit W/L, at half the unit
* current
XMC1 VCNB VBP  VDD VDD sg13_hv_pmos w=2.5u l=1u ng=1 m=1
XMC2 VCNB VCNB VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1 m=1
XMC3 VCPB IREF VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMC4 VCPB VCPB VDD VDD sg13_hv_pmos w=0.625u l=1u ng=1 m=1

* VXREF: a replica of the input pair at its current density, with gate at VOCM, puts RT where
* the pair's source sits, and 5 uA through rppd lifts VXREF 0.3 V above it. The input pair then
* keeps the same VDS at every corner, whatever its threshold and the resistor's spread.
XMR  VDD   VOCM RT  VSS sg13_hv_nmos w=1.2u l=0.5u ng=1 m=1
XMRS RT    IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XPR  VXREF VBP  VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XRX  VXREF RT   VSS rppd w=0.5u l=10.095u b=7 ps=0.48u

* VYREF from 10 uA through rppd, whose value hardly moves with temperature. Both resistors are
* the cell res_bias, folded in 8 segments, 88 and 93 um long by the kit's model
XRY  VDD VYREF VSS rppd w=0.5u l=10.725u b=7 ps=0.48u
XMY  VYREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends bias_ws
