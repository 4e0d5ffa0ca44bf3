* nand2: 3.3 V two-input NAND
* XMNA sits next to Y and XMNB next to VSS.
.subckt nand2 A B Y VDD VSS
XMNA Y A X VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNB X B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1 m=1
.ends nand2
