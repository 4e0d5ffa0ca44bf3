# Deliberate test bug for tests/test_layout.py: a paint of a layer the kit does not have.
# Magic reports it and exits 0, and the build must fail.
drc off
load bad_layer

box 0.000um 0.000um 1.000um 1.000um
paint metal1
box 0.000um 0.000um 1.000um 1.000um
paint nosuchlayer

save bad_layer
gds write ../gds/bad_layer.gds
quit -noprompt
