* ota_step_model: behavioural buffer steps through the step post function
{%- import "ota.j2" as ota with context %}
* figures: overshoot_pct pm_est_deg slew_v_per_us
* post: withhold.ota_figures.step_figures
.include {{ header }}
.include {{ netlist }}

* Small step: 20 mV at 10 ns into a second-order buffer (100 MHz, zeta 0.6)
VSMALL ins 0 PULSE(0 20m 10n 10p 10p 1 2)
RS ins s1 188.495559
LS s1 s2 250n
CS s2 0 10.1321184p
ESP sp cm s2 0 0.5
ESN sn cm s2 0 -0.5
VCM cm 0 {{ ota.vocm }}

* Large step: 1 V at 10 ns into slew-limited outputs, 2.3 pF a side
VLARGE inl 0 PULSE(-0.5 0.5 10n 10p 10p 1 2)
BP 0 outp I = max(min(2m*({{ ota.vocm }} + v(inl)/2 - v(outp)), 115u), -115u)
CP outp 0 2.3p IC=1.4
BN 0 outn I = max(min(2m*({{ ota.vocm }} - v(inl)/2 - v(outn)), 100u), -100u)
CN outn 0 2.3p IC=1.9

.control
set num_threads=1
tran 10p 60n 0 20p uic
let vdiff = v(sp) - v(sn)
set wr_vecnames
set wr_singlescale
wrdata step_small.txt vdiff
let voutp = v(outp)
let voutn = v(outn)
wrdata step_large.txt voutp voutn
echo "small_time_s = 10e-9" > step.txt
echo "small_size_v = 0.02" >> step.txt
echo "small_edge = rise" >> step.txt
echo "large_time_s = 10e-9" >> step.txt
echo "large_size_v = 1" >> step.txt
echo "large_edge = rise" >> step.txt
.endc
.end
