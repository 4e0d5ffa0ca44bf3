# Deliberate test bug for tests/test_wiring.py: a box line with a coordinate that has no unit
box 1.000 2.000um 3.000um 4.000um
paint metal3
