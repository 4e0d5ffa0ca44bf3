* tiny: two figures for a fake ngspice
* figures: a_mv b_ms
.include {{ header }}
.include {{ netlist }}
* corner {{ corner }} vdd {{ vdd }} temp {{ temp }} seed {{ seed }} cap {{ params.cap }}
.end
