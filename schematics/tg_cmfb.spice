* tg_cmfb: the CMFB's switch, a transmission gate of near-minimum devices, because the charge
* that its opening leaves on Cs shifts the CMFB's balance and so the output common mode
.subckt tg_cmfb A B CLK CLKB VDD VSS
XMN A CLK  B VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w=0.8u l=0.4u ng=1 m=1
.ends tg_cmfb
