* cap_cmfb: the switched-capacitor CMFB capacitors of ota_core
* Top plate (TopMetal1) first. Cc+ and Cc- share their bottom plate, CMFB_TP in ota_core.
* The dummies have both plates on VSS. LVS drops them as shorted devices, and they are
* written so that the netlist holds every drawn unit.
.subckt cap_cmfb CCP_T CC_B CCN_T CSP_T CSP_B CSN_T CSN_B VSS
XCCP CCP_T CC_B cap_cmim w=8.11u l=8.11u m=2
XCCN CCN_T CC_B cap_cmim w=8.11u l=8.11u m=2
XCSP CSP_T CSP_B cap_cmim w=5.72u l=5.72u m=2
XCSN CSN_T CSN_B cap_cmim w=5.72u l=5.72u m=2
XCDC VSS VSS cap_cmim w=8.11u l=8.11u m=2
XCDS VSS VSS cap_cmim w=5.72u l=5.72u m=4
.ends cap_cmfb
