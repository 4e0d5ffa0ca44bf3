* post_ac: three figures from the ac post function, one printed
* figures: gain_db ugf_mhz pm_deg vocm_err_mv
* post: ac
.include {{ header }}
.include {{ netlist }}
.end
