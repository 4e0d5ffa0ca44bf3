* no_netlist: netlist not included
* figures: a_mv b_ms
.include {{ header }}
.end
