* cap_cmfb_cs: the Cs row of cap_cmfb, top plate (TopMetal1) first
* The dummies have both plates on VSS.
.subckt cap_cmfb_cs CSP_T CSP_B CSN_T CSN_B VSS
XCSP CSP_T CSP_B cap_cmim w=5.72u l=5.72u m=2
XCSN CSN_T CSN_B cap_cmim w=5.72u l=5.72u m=2
XCDS VSS VSS cap_cmim w=5.72u l=5.72u m=4
.ends cap_cmfb_cs
