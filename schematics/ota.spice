* ota: ota_core with its own bias_ws; CMFB_TP is brought out for the benches
.subckt ota INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B IREF VDD VSS
XCORE INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B VBP VBN VCNB VCPB VXREF VYREF VDD VSS ota_core
XBIAS IREF VOCM VBP VBN VCNB VCPB VXREF VYREF VDD VSS bias_ws
.ends ota
