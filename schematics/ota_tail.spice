* ota_tail
.subckt ota_tail TAIL CMFB_TP VSS
XMT TAIL CMFB_TP VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=16
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends ota_tail
