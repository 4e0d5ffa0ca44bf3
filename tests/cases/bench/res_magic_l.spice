* res_bias with each resistor straight at the l that Magic's extraction gives for its fold
.subckt res_bias XA XB YA YB VSS
XRX XA XB VSS rppd w=0.5u l=91.12u
XRY YA YB VSS rppd w=0.5u l=96.16u
.ends res_bias
