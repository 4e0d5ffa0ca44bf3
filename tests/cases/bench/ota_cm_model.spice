* ota_cm_model: behavioural common-mode loop with the ports of ota, for the cmloop bench's tests
.subckt ota INP INN OUTP OUTN CMFB_TP VOCM PHI1 PHI1B PHI2 PHI2B IREF VDD VSS
.param gm=1.25m cc=0.2p cs=0.1p cg=0.6p cl=0.1p ro=2.857143g rt=5t pole=300meg
RIREF IREF VSS 10k
RIN INP INN 1g

* Tail: CMFB_TP through one pole, balanced at 0.8 V, pulling each output down
VT0 t0 VSS 0.8
ETAIL a VSS CMFB_TP VSS 1
RPOLE a c 1k
CPOLE c VSS {1 / (2 * 3.141592653589793 * 1e3 * pole)}
GP OUTP VSS c t0 {gm}
GN OUTN VSS c t0 {gm}

* Outputs: output conductance to VOCM and their own capacitance
ROP OUTP VOCM {ro}
RON OUTN VOCM {ro}
CLP OUTP VSS {cl}
CLN OUTN VSS {cl}

* CMFB_TP: its gate capacitance and leakage, Cc from each output, Cs through a switch closed in phi2
CG CMFB_TP VSS {cg}
RT CMFB_TP t0 {rt}
CCP OUTP CMFB_TP {cc}
CCN OUTN CMFB_TP {cc}
* The switch as a conductance, because ngspice's own switch (sw) is open in an ac analysis even
* where the operating point has it closed
BSP OUTP sp I = v(OUTP, sp) * (v(PHI2, VSS) > 1.65 ? 0.5m : 1p)
BSN OUTN sn I = v(OUTN, sn) * (v(PHI2, VSS) > 1.65 ? 0.5m : 1p)
CSP sp CMFB_TP {cs}
CSN sn CMFB_TP {cs}
.ends ota
