* dff: master-slave D flip-flop of transmission gates, rising edge
* The master is open while CLK is low and the slave while it is high. Each latch holds its
* value through an inverter and a transmission gate that closes when its input gate opens.
* XCKB and XIM1 are inv_4, because they set the clock-to-output delay: XCKB drives the four
* gates' clock lines and XIM1 drives the slave through XTS1.
.subckt dff D CLK Q QB VDD VSS
XCKB CLK CKB VDD VSS inv_4
XCKI CKB CKI VDD VSS inv_1
XTM1 D M1 CKB CKI VDD VSS tg_logic
XIM1 M1 M2 VDD VSS inv_4
XIM2 M2 M3 VDD VSS inv_1
XTM2 M3 M1 CKI CKB VDD VSS tg_logic
XTS1 M2 S1 CKI CKB VDD VSS tg_logic
XIS1 S1 S2 VDD VSS inv_1
XIS2 S2 S3 VDD VSS inv_1
XTS2 S3 S1 CKB CKI VDD VSS tg_logic
XIQ S1 Q VDD VSS inv_1
XIQB S2 QB VDD VSS inv_1
.ends dff
