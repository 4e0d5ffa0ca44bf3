* res_bias with XRX at the l that the KLayout deck reports for the fold, 11.12 um a segment
.subckt res_bias XA XB YA YB VSS
XRX XA XB VSS rppd w=0.5u l=11.12u b=7 ps=0.48u
XRY YA YB VSS rppd w=0.5u l=10.725u b=7 ps=0.48u
.ends res_bias
