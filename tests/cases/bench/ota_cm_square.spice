* ota_cm_square: behavioural OTA whose output common mode steps up by the parameter ripple in phi1
.subckt ota INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B IREF VDD VSS
RTP CMFB_TP VSS 1meg
RIREF IREF VSS 10k
BP OUTP VSS V = v(VOCM) + ripple * v(PHI1, VSS) / v(VDD, VSS) + 1m * v(INP, INN)
BN OUTN VSS V = v(VOCM) + ripple * v(PHI1, VSS) / v(VDD, VSS) - 1m * v(INP, INN)
.ends ota
