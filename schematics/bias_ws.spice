* bias_ws: wide-swing bias of the OTAs and their boosters, from one reference current
* Ports
*   IREF          reference current in, 20 uA, into an NMOS diode
*   VOCM          output common mode, which VXREF follows
*   VBP, VBN      PMOS and NMOS current-source gates, 10 uA per 5 um / 1 um finger
*   VCNB, VCPB    booster cascode gates
*   VXREF         VOCM less 0.62 V, the NMOS cascode source of the OTAs
*   VYREF         VDD less 0.55 V, the PMOS cascode source of the OTAs
*   VDD, VSS
* VXREF draws 10 uA from VOCM.
.subckt bias_ws IREF VOCM VBP VBN VCNB VCPB VXREF VYREF VDD VSS

* Reference and the PMOS current-source bias
XMN0 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMN1 VBP  IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMP1 VBP  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=2
XMP2 VBN  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMN3 VBN  VBN  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1

* Booster cascode gates: a quarter of the W/L at the unit current
XMC1 VCNB VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMC2 VCNB VCNB VSS VSS sg13_hv_nmos w=1.25u l=1u ng=1 m=1
XMC3 VCPB IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMC4 VCPB VCPB VDD VDD sg13_hv_pmos w=1.25u l=1u ng=1 m=1

* Cascode source references from 10 uA through rppd, whose value hardly moves with temperature
XRX  VOCM VXREF VSS rppd w=0.5u l=126u
XMX  VXREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XRY  VDD VYREF VSS rppd w=0.5u l=112u
XMY  VYREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends bias_ws
