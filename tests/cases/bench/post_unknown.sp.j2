* post_unknown: a post function that does not exist
* figures: vocm_err_mv
* post: noise
.include {{ header }}
.include {{ netlist }}
.end
