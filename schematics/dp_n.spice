* dp_n: NMOS input pair
* Each side's 8 fingers are written as m = 8, because signoff's LVS merges parallel devices
* and only m multiplies.
* The dummies at the row's ends are held off at VSS. They are written because they are drawn,
* so LVS matches them and simulation keeps their capacitance on TAIL.
.subckt dp_n INP INN DP DN TAIL VSS
XMP    DP   INP TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=8
XMN    DN   INN TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=8
XMDUM1 TAIL VSS TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMDUM2 TAIL VSS TAIL VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
.ends dp_n
