* tg: S/H sampling switch, a transmission gate
.subckt tg A B CLK CLKB VDD VSS
XMN A CLK  B VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
.ends tg
