* tg stand-in: 1 mS while CLK is within 50 mV of VDD, and 1 fF from CLKB to B, 2 fF to A
.subckt tg A B CLK CLKB VDD VSS
BSW A B I = (V(A) - V(B))*1m*0.5*(1 + tanh((V(CLK, VDD) + 0.05)/0.005))
CCB CLKB B 1f
CCA CLKB A 2f
.ends tg
