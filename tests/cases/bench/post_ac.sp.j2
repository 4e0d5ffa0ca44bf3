* post_ac: three figures from the ac post function, one printed
* figures: gain_db ugf_mhz pm_deg vocm_err_mv tail_ua ugf_phi1_mhz ugf_phi2_mhz pm_phi1_deg pm_phi2_deg
* post: withhold.ota_figures.ac_figures
.include {{ header }}
.include {{ netlist }}
.end
