* tg stand-in that never conducts
.subckt tg A B CLK CLKB VDD VSS
BSW A B I = 0
.ends tg
