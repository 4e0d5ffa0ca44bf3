* tg stand-in: 1 kOhm plus 1 kOhm per volt at A, so the greatest value is at VDD
.subckt tg A B CLK CLKB VDD VSS
BSW A B I = (V(A) - V(B))/(1k + 1k*V(A, VSS))
.ends tg
