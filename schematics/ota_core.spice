* ota_core: gain-boosted telescopic fully differential OTA with switched-capacitor CMFB
* Fingers are written as m on kit devices. Subcircuits of this file are repeated, never
* multiplied.
.subckt ota_core INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B VBP VBN VCNB VCPB VXREF VYREF VDD VSS

* Input pair and tail, with the drawn dummies. The pair is the cell dp_n, whose end dummies are
* held off at VSS on TAIL; the tail's and the loads' dummies have every terminal on the rail.
XM1 XN INP TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=8
XM2 XP INN TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=8
XMD1 TAIL VSS TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMD2 TAIL VSS TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMT TAIL CMFB_TP VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=16
XMTD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMTD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1

* NMOS cascodes and their boosters; the cascodes' end dummies sit on XN, held off at VSS
XM3 OUTN GCN XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=8
XM4 OUTP GCP XP VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=8
XM3D1 XN VSS XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XM3D2 XN VSS XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XBN1 XN VXREF GCN VBP VBN VCNB VDD VSS booster_n
XBN2 XP VXREF GCP VBP VBN VCNB VDD VSS booster_n

* PMOS cascodes and their boosters; the cascodes' end dummies sit on YN, held off at VDD
XM5 OUTN GPN YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XM6 OUTP GPP YP VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XM5D1 YN VDD YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XM5D2 YN VDD YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XBP1 YN VYREF GPN VBP VBN VCPB VDD VSS booster_p
XBP2 YP VYREF GPP VBP VBN VCPB VDD VSS booster_p

* PMOS loads, 8 fingers a side of 9.38 um, the width of 15 fingers of 5 um
XM7 YN VBP VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=8
XM8 YP VBP VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=8
XM7D1 VDD VDD VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=1
XM7D2 VDD VDD VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=1

* SC CMFB: Cc holds the common mode on CMFB_TP, Cs refreshes it every period. Each is two units
* of the cell cap_cmfb, whose end dummies have both plates on VSS.
XCCP OUTP CMFB_TP cap_cmim w=8.11u l=8.11u m=2
XCCN OUTN CMFB_TP cap_cmim w=8.11u l=8.11u m=2
XCSP SPA SPB cap_cmim w=5.72u l=5.72u m=2
XCSN SNA SNB cap_cmim w=5.72u l=5.72u m=2
XCDC VSS VSS cap_cmim w=8.11u l=8.11u m=2
XCDS VSS VSS cap_cmim w=5.72u l=5.72u m=4
XS1P SPA VOCM PHI1 PHI1B VDD VSS tg_cmfb
XS2P SPB VBN PHI1 PHI1B VDD VSS tg_cmfb
XS3P SPA OUTP PHI2 PHI2B VDD VSS tg_cmfb
XS4P SPB CMFB_TP PHI2 PHI2B VDD VSS tg_cmfb
XS1N SNA VOCM PHI1 PHI1B VDD VSS tg_cmfb
XS2N SNB VBN PHI1 PHI1B VDD VSS tg_cmfb
XS3N SNA OUTN PHI2 PHI2B VDD VSS tg_cmfb
XS4N SNB CMFB_TP PHI2 PHI2B VDD VSS tg_cmfb
.ends ota_core
