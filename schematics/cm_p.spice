* cm_p: PMOS cascode current mirror, 1:8
* Fingers are written as m, because signoff's LVS merges parallel devices and only m multiplies.
* The dummies at the row's ends are held off on VDD; they are written because they are drawn.
.subckt cm_p IN OUT CASC VDD VSS
XMR    XR   IN   VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=2
XMO    XO   IN   VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=16
XCR    IN   CASC XR  VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=2
XCO    OUT  CASC XO  VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=16
XMDUM1 VDD  VDD  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMDUM2 VDD  VDD  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends cm_p
