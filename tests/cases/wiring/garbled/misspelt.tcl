# Deliberate test bug for tests/test_wiring.py: a misspelt command
box 1.000um 2.000um 3.000um 4.000um
pant metal3
