* post_unknown: a post function that does not exist
* figures: vocm_err_mv
* post: withhold.ota_figures.noise_figures
.include {{ header }}
.include {{ netlist }}
.end
