# Deliberate test bug for tests/test_layout.py: a misspelled command.
# Magic reports it and exits 0, and the build must fail.
drc off
load bad_command

box 0.000um 0.000um 1.000um 1.000um
paint metal1
pant metal1

save bad_command
gds write ../gds/bad_command.gds
quit -noprompt
