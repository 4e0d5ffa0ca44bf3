* tg stand-in: 1 mS while CLK is within 50 mV of VDD, and 2 fF from CLK to B, 1 fF to A
.subckt tg A B CLK CLKB VDD VSS
BSW A B I = (V(A) - V(B))*1m*0.5*(1 + tanh((V(CLK, VDD) + 0.05)/0.005))
CCB CLK B 2f
CCA CLK A 1f
.ends tg
