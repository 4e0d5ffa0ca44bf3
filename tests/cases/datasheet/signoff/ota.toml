# A configuration in signoff's form for the OTA datasheet tests: rows of two benches, one at two
# input common modes, one over samples, and one drawn cell.
[library]
cells = ["ota"]
layout = "build/gds/{cell}.gds"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 70
unit = "dB"
about = "open-loop differential gain at 10 Hz"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 55
unit = "deg"
about = "180 degrees plus the phase at the unity-gain frequency"

[[spec]]
name = "vocm_err"
figure = "ac.vocm_err_mv"
min = -5
max = 5
unit = "mV"
about = "output common mode against VOCM"

[[spec]]
name = "gain_cm_offset"
figure = "ac.gain_db"
min = 70
unit = "dB"
at = {dvin = [-0.1, 0.1]}
about = "open-loop gain with the input common mode off VOCM"

[[spec]]
name = "idd"
figure = "offset.idd_ma"
max = 0.55
unit = "mA"
about = "current into VDD"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 3.0
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true
about = "sigma of the input-referred offset"
