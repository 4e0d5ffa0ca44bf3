# Deliberate test bug for tests/test_layout.py: the script waits a minute, so that Magic
# runs past a short time-out.
drc off
load hangs

box 0.000um 0.000um 1.000um 1.000um
paint metal1
after 60000

save hangs
gds write ../gds/hangs.gds
quit -noprompt
