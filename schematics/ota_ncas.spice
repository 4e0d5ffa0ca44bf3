* ota_ncas
.subckt ota_ncas OUTN GCN XN OUTP GCP XP VSS
XMA OUTN GCN XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=8
XMB OUTP GCP XP VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=8
XMD1 XN VSS XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XMD2 XN VSS XN VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=1
.ends ota_ncas
