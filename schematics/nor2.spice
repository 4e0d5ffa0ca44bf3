* nor2: 3.3 V two-input NOR
* XMPA sits next to Y and XMPB next to VDD.
.subckt nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPA Y A X VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=1
XMPB X B VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1 m=1
.ends nor2
