* res_bias with the ports XB and YA exchanged
.subckt res_bias XA XB YA YB VSS
XRX XA YA VSS rppd w=0.5u l=10.095u b=7 ps=0.48u
XRY XB YB VSS rppd w=0.5u l=10.725u b=7 ps=0.48u
.ends res_bias
