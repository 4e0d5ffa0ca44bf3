# Deliberate test bug for tests/test_wiring.py: a box line with a word for a coordinate
box 1.000um 2.000um nanum 4.000um
paint metal3
