* cm_n: NMOS cascode current mirror, 1:8
* Fingers are written as m, because signoff's LVS merges parallel devices and only m multiplies.
* The dummies at the row's ends are held off on VSS; they are written because they are drawn.
.subckt cm_n IN OUT CASC VSS
XMR    XR   IN   VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMO    XO   IN   VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=16
XCR    IN   CASC XR  VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=2
XCO    OUT  CASC XO  VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=16
XMDUM1 VSS  VSS  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XMDUM2 VSS  VSS  VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends cm_n
