* no_netlist: a bench that never reads SIGNOFF_NETLIST; withhold.bench must refuse it
* figures: a_mv b_ms
.include {{ header }}
.end
