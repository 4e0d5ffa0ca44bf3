* res_bias with bias_ws's own resistors, straight, as signoff's lvs refuses them against the folds
.subckt res_bias XA XB YA YB VSS
XRX XA XB VSS rppd w=0.5u l=88u
XRY YA YB VSS rppd w=0.5u l=93u
.ends res_bias
