* post_unknown: a post function that does not exist
* figures: tail_ua
* post: withhold.ota_figures.noise_figures
.include {{ header }}
.include {{ netlist }}
.end
