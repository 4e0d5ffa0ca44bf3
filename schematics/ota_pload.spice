* ota_pload
.subckt ota_pload YN VBP VDD YP VSS
XMA YN VBP VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=8
XMB YP VBP VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=8
XMD1 VDD VDD VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=1
XMD2 VDD VDD VDD VDD sg13_hv_pmos w=9.38u l=1u ng=1 m=1
.ends ota_pload
