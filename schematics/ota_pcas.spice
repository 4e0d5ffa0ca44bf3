* ota_pcas
.subckt ota_pcas OUTN GPN YN OUTP GPP YP VDD VSS
XMA OUTN GPN YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XMB OUTP GPP YP VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XMD1 YN VDD YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XMD2 YN VDD YN VDD sg13_hv_pmos w=10u l=0.5u ng=1 m=1
.ends ota_pcas
