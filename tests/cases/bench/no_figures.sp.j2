* no_figures: no figure declared
.include {{ header }}
.include {{ netlist }}
.end
