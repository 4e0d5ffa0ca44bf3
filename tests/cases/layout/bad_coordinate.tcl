# Deliberate test bug for tests/test_layout.py: a coordinate with a comma, which Magic
# reads as internal units.
# Magic reports it and exits 0, and the build must fail.
drc off
load bad_coordinate

box 0.000um 0.000um 1.000um 1.000um
paint metal1
box 0.000um 0.000um 1,5um 1.000um
paint metal2

save bad_coordinate
gds write ../gds/bad_coordinate.gds
quit -noprompt
