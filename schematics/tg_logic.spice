* tg_logic: the flip-flop's transmission gate, smaller than the S/H switch tg
.subckt tg_logic A B CLK CLKB VDD VSS
XMN A CLK  B VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w=2.5u l=0.4u ng=1 m=1
.ends tg_logic
