* cap_cmfb_cc: the Cc row of cap_cmfb, top plate (TopMetal1) first
* The dummies have both plates on VSS.
.subckt cap_cmfb_cc CCP_T CC_B CCN_T VSS
XCCP CCP_T CC_B cap_cmim w=8.11u l=8.11u m=2
XCCN CCN_T CC_B cap_cmim w=8.11u l=8.11u m=2
XCDC VSS VSS cap_cmim w=8.11u l=8.11u m=2
.ends cap_cmfb_cc
