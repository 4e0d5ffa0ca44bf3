# Deliberate test bug for tests/test_layout.py: a port label on a metal the kit does not have.
# Magic reports it and exits 0, and the build must fail.
drc off
load bad_label_layer

box 0.000um 0.000um 1.000um 1.000um
paint metal1
label A c metal9

save bad_label_layer
gds write ../gds/bad_label_layer.gds
quit -noprompt
