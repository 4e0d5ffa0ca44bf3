# Deliberate test bug for tests/test_wiring.py: a paint with no box line before it
paint metal3
box 1.000um 2.000um 3.000um 4.000um
paint metal3
