* booster_p: holds a PMOS cascode's source at REF, folded cascode with an NMOS input pair
*   IN   the cascode's source, OUT its gate
.subckt booster_p IN REF OUT VBP VBN VCPB VDD VSS
XMT  T   VBN  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMI  FO  IN   T   VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=2
XMR  FD  REF  T   VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=2
XMSO FO  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMSD FD  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMCO OUT VCPB FO  VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMCD D   VCPB FD  VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMLO OUT D    VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMLD D   D    VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends booster_p
