* booster_n: holds an NMOS cascode's source at REF, folded cascode with a PMOS input pair
*   IN   the cascode's source, OUT its gate
.subckt booster_n IN REF OUT VBP VBN VCNB VDD VSS
XMT  T   VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMI  FO  IN   T   VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=2
XMR  FD  REF  T   VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=2
XMSO FO  VBN  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMSD FD  VBN  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMCO OUT VCNB FO  VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMCD D   VCNB FD  VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMLO OUT D    VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMLD D   D    VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends booster_n
