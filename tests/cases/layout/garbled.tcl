# Deliberate test bug for tests/test_layout.py: an unclosed quote, which stops the Tcl parser.
# Magic reports it and exits 0, and the build must fail.
drc off
load garbled

box 0.000um 0.000um 1.000um 1.000um
paint metal1
puts "withhold: magic drc

save garbled
gds write ../gds/garbled.gds
quit -noprompt
