* tg_cmfb: the CMFB's switch, a transmission gate a third the size of tg, because its charge
* lands on CMFB_TP and moves the output common mode by about that charge over 2 Cc
.subckt tg_cmfb A B CLK CLKB VDD VSS
XMN A CLK  B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w=1.3u l=0.4u ng=1 m=1
.ends tg_cmfb
