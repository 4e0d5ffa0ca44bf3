* res_bias with XRX a segment short: 7 segments, 6 bends
.subckt res_bias XA XB YA YB VSS
XRX XA XB VSS rppd w=0.5u l=10.095u b=6 ps=0.48u
XRY YA YB VSS rppd w=0.5u l=10.725u b=7 ps=0.48u
.ends res_bias
