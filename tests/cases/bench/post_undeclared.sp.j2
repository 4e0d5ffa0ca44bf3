* post_undeclared: the ac post function's figures not declared
* figures: tail_ua
* post: withhold.ota_figures.ac_figures
.include {{ header }}
.include {{ netlist }}
.end
