* tg stand-in: 1 kOhm plus 1 kOhm per volt under VDD, so the greatest value is at 0 V
.subckt tg A B CLK CLKB VDD VSS
BSW A B I = (V(A) - V(B))/(1k + 1k*V(VDD, A))
.ends tg
