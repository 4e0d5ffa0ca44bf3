* inv_4: 3.3 V inverter, four times inv_1's drive in two fingers a device
.subckt inv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=2
XMP Y A VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=2
.ends inv_4
