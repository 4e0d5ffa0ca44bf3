* res_bias: the two rppd resistors of bias_ws, folded
.subckt res_bias XA XB YA YB VSS
XRX XA XB VSS rppd w=0.5u l=10.095u b=7 ps=0.48u
XRY YA YB VSS rppd w=0.5u l=10.725u b=7 ps=0.48u
.ends res_bias
