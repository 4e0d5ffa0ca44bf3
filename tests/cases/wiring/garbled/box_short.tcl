# Deliberate test bug for tests/test_wiring.py: a box line with three coordinates
box 1.000um 2.000um 3.000um
paint metal3
