# Deliberate test bug for tests/test_layout.py: a contact too small to hold one cut,
# which the GDS writer drops.
# Magic reports it and exits 0, and the build must fail.
drc off
load small_contact

box 0.000um 0.000um 1.000um 1.000um
paint metal1
box 2.000um 0.000um 2.010um 0.010um
paint hvndc

save small_contact
gds write ../gds/small_contact.gds
quit -noprompt
