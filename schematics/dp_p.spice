* dp_p: PMOS input pair
* VSS reaches no device here (ptap is a wire to LVS), but it stays a port because it ties the
* substrate of the cell's surroundings.
* Each side's 8 fingers are written as m = 8, because signoff's LVS merges parallel devices
* and only m multiplies.
* The dummies at the row's ends are held off at VDD. They are written because they are drawn,
* so LVS matches them and simulation keeps their capacitance on TAIL.
.subckt dp_p INP INN DP DN TAIL VDD VSS
XMP    DP   INP TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=8
XMN    DN   INN TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=8
XMDUM1 TAIL VDD TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMDUM2 TAIL VDD TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
.ends dp_p
