* ota_cmfb_sw
.subckt ota_cmfb_sw SA SB OUT TP VOCM VBN PHI1 PHI1B PHI2 PHI2B VDD VSS
XS3 SA OUT PHI2 PHI2B VDD VSS tg_cmfb
XS4 SB TP PHI2 PHI2B VDD VSS tg_cmfb
XS1 SA VOCM PHI1 PHI1B VDD VSS tg_cmfb
XS2 SB VBN PHI1 PHI1B VDD VSS tg_cmfb
.ends ota_cmfb_sw
