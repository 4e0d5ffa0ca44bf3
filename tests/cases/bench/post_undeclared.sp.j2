* post_undeclared: the ac post function's figures not declared
* figures: vocm_err_mv
* post: ac
.include {{ header }}
.include {{ netlist }}
.end
