* inv_delay: 3.3 V delay inverter
* Its 2.9 um gates make two in series 1.4 ns or more at ff_cold and under 4 ns at ss_hot, the
* delay that the phase generator needs for its non-overlap and its early-phase lead.
.subckt inv_delay A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=2.9u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=0.8u l=2.9u ng=1 m=1
.ends inv_delay
