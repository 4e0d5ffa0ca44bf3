* no_figures: a bench that declares no figure; withhold.bench must refuse it
.include {{ header }}
.include {{ netlist }}
.end
