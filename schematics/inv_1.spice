* inv_1: 3.3 V inverter, unit drive
.subckt inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1 m=1
.ends inv_1
