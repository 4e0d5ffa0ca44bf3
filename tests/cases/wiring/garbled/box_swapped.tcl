# Deliberate test bug for tests/test_wiring.py: a box line with its corners swapped
box 3.000um 2.000um 1.000um 4.000um
paint metal3
