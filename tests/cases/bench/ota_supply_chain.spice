* ota_supply_chain: an OTA of ideal parts whose supplies are split into pieces by wire resistance
.subckt ota INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B IREF VDD VSS
.param sink=0.25m
RIREF IREF VSS 10k
RIN INP INN 1g
RTP CMFB_TP VSS 1g
EOUTP OUTP VSS VOCM VSS 1
EOUTN OUTN VSS VOCM VSS 1

* VDD to the sink through 10 and 10 Ohm, its return to VSS through 8 Ohm, and a well tied
* through 1 MOhm that carries no current
RDD1 VDD VDD__a_1 10
RDD2 VDD__a_1 VDD__a_2 10
RWELL VDD VDD__well 1meg
ISINK VDD__a_2 VSS__a_1 {sink}
RSS1 VSS__a_1 VSS 8
.ends ota
