* controller: phases, frame counter, mode register and selector enables of the S/H pair
.subckt controller CLK MODE1 MODE0 PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB
+ I_XIS I_XISB I_XIC I_XICB I_XQS I_XQSB I_XQC I_XQCB
+ Q_XIS Q_XISB Q_XIC Q_XICB Q_XQS Q_XQSB Q_XQC Q_XQCB FRAME VDD VSS

* Clock input
XCKN CLK CKN VDD VSS inv_1
XCKP CKN CKP VDD VSS inv_1

* Phase 1: CLK high, once phi2 is low
* Each phase runs through two delay pairs: the first sets the non-overlap, the second the lead
* of the early copy. The other phase waits for the late output itself, so the non-overlap of the
* phases holds at the switches' gates whatever their load. The enables are not waited for.
XN1 CKN PHI2 A1 VDD VSS nor2
XD11 A1 D11 VDD VSS inv_delay
XD12 D11 D12 VDD VSS inv_delay
XS11 D12 E11 VDD VSS inv_1
XS12 E11 E12 VDD VSS inv_1
XB1E E11 PHI1E VDD VSS inv_4
XB1EB E12 PHI1EB VDD VSS inv_4
XD13 E12 D13 VDD VSS inv_delay
XD14 D13 D14 VDD VSS inv_delay
XS13 D14 L11 VDD VSS inv_1
XS14 L11 L12 VDD VSS inv_1
XB1 L11 PHI1 VDD VSS inv_4
XB1B L12 PHI1B VDD VSS inv_4
XB1G L11 PHI1G VDD VSS inv_4

* Phase 2: CLK low, once phi1 is low
XN2 CKP PHI1 A2 VDD VSS nor2
XD21 A2 D21 VDD VSS inv_delay
XD22 D21 D22 VDD VSS inv_delay
XS21 D22 E21 VDD VSS inv_1
XS22 E21 E22 VDD VSS inv_1
XB2E E21 PHI2E VDD VSS inv_4
XB2EB E22 PHI2EB VDD VSS inv_4
XD23 E22 D23 VDD VSS inv_delay
XD24 D23 D24 VDD VSS inv_delay
XS23 D24 L21 VDD VSS inv_1
XS24 L21 L22 VDD VSS inv_1
XB2 L21 PHI2 VDD VSS inv_4
XB2B L22 PHI2B VDD VSS inv_4

* Frame counter n mod 4, on the rising clock
XC0 Q0B CKP Q0 Q0B VDD VSS dff
XT1A Q1 Q0B T1A VDD VSS nand2
XT1B Q1B Q0 T1B VDD VSS nand2
XT1 T1A T1B T1 VDD VSS nand2
XC1 T1 CKP Q1 Q1B VDD VSS dff

* Mode register, loaded on the edge that starts n = 0
XLDB Q1 Q0 LDB VDD VSS nand2
XLD LDB LD VDD VSS inv_1
XL1A MODE1 LD L1A VDD VSS nand2
XL1B M1 LDB L1B VDD VSS nand2
XL1 L1A L1B DM1 VDD VSS nand2
XM1 DM1 CKP M1 M1B VDD VSS dff
XL0A MODE0 LD L0A VDD VSS nand2
XL0B M0 LDB L0B VDD VSS nand2
XL0 L0A L0B DM0 VDD VSS nand2
XM0 DM0 CKP M0 M0B VDD VSS dff

* Mode decode: ACT for forward or backward, SGN for the crossed xQ path of the I stage
XA1 M1 M0B A11 VDD VSS nand2
XA2 M1B M0 A12 VDD VSS nand2
XA3 A11 A12 ACT VDD VSS nand2
XG1 Q1 M0B G11 VDD VSS nand2
XG2 Q1B M0 G12 VDD VSS nand2
XG3 G11 G12 SGN VDD VSS nand2
XG4 SGN SGNB VDD VSS inv_1

* Path select: SELA +xI, SELB -xI, SELC xQ straight, SELD xQ crossed, for the I stage
XZERO Q0 Q1 ZERO VDD VSS nor2
XOQ ZERO OQ VDD VSS inv_1
XSA ACT OQ SELA VDD VSS nand2
XAQ1 ACT Q1 AQ1 VDD VSS nand2
XSB AQ1 Q0 SELB VDD VSS nor2
XAQ0 ACT Q0 AQ0 VDD VSS nand2
XSC AQ0 SGN SELC VDD VSS nor2
XSD AQ0 SGNB SELD VDD VSS nor2

* I stage enables, during phi1
XGI1 SELA PHI1G NI1 VDD VSS nand2
XBI1 NI1 I_XIS VDD VSS inv_4
XCI1 NI1 PI1 VDD VSS inv_1
XDI1 PI1 I_XISB VDD VSS inv_4
XGI2 SELB PHI1G NI2 VDD VSS nand2
XBI2 NI2 I_XIC VDD VSS inv_4
XCI2 NI2 PI2 VDD VSS inv_1
XDI2 PI2 I_XICB VDD VSS inv_4
XGI3 SELC PHI1G NI3 VDD VSS nand2
XBI3 NI3 I_XQS VDD VSS inv_4
XCI3 NI3 PI3 VDD VSS inv_1
XDI3 PI3 I_XQSB VDD VSS inv_4
XGI4 SELD PHI1G NI4 VDD VSS nand2
XBI4 NI4 I_XQC VDD VSS inv_4
XCI4 NI4 PI4 VDD VSS inv_1
XDI4 PI4 I_XQCB VDD VSS inv_4

* Q stage enables, during phi1
* The Q selector takes the opposite polarity, so +xQ is its crossed path.
XGQ1 SELA PHI1G NQ1 VDD VSS nand2
XBQ1 NQ1 Q_XQC VDD VSS inv_4
XCQ1 NQ1 PQ1 VDD VSS inv_1
XDQ1 PQ1 Q_XQCB VDD VSS inv_4
XGQ2 SELB PHI1G NQ2 VDD VSS nand2
XBQ2 NQ2 Q_XQS VDD VSS inv_4
XCQ2 NQ2 PQ2 VDD VSS inv_1
XDQ2 PQ2 Q_XQSB VDD VSS inv_4
XGQ3 SELC PHI1G NQ3 VDD VSS nand2
XBQ3 NQ3 Q_XIS VDD VSS inv_4
XCQ3 NQ3 PQ3 VDD VSS inv_1
XDQ3 PQ3 Q_XISB VDD VSS inv_4
XGQ4 SELD PHI1G NQ4 VDD VSS nand2
XBQ4 NQ4 Q_XIC VDD VSS inv_4
XCQ4 NQ4 PQ4 VDD VSS inv_1
XDQ4 PQ4 Q_XICB VDD VSS inv_4

* FRAME: n = 0 taken at the end of phi1, so it is high from phi2 of period 0 to the end of
* phi1 of period 1
XF ZERO PHI1B FQ FQB VDD VSS dff
XBF FQB FRAME VDD VSS inv_4
.ends controller
