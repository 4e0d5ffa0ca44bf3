* bias_devices
.subckt bias_devices IREF VOCM VBP VBN VCNB VCPB VXREF VYREF RT VDD VSS
XMN0 IREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMN1 VBP  IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2
XMP1 VBP  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=2
XMP2 VBN  VBP  VDD VDD sg13_hv_pmos w=5u l=1u ng=1 m=1
XMN3 VBN  VBN  VSS VSS sg13_hv_nmos w=5.1u l=1u ng=1 m=1
XMC1 VCNB VBP  VDD VDD sg13_hv_pmos w=2.5u l=1u ng=1 m=1
XMC2 VCNB VCNB VSS VSS sg13_hv_nmos w=0.4u l=1u ng=1 m=1
XMC3 VCPB IREF VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMC4 VCPB VCPB VDD VDD sg13_hv_pmos w=0.625u l=1u ng=1 m=1
XMR  VDD   VOCM RT  VSS sg13_hv_nmos w=1.2u l=0.5u ng=1 m=1
XMRS RT    IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
XPR  VXREF VBP  VDD VDD sg13_hv_pmos w=5u l=2u ng=1 m=1
XMY  VYREF IREF VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends bias_devices
