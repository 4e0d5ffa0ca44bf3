# Deliberate test bug for tests/test_wiring.py: an erase, which painted() does not follow
box 1.000um 2.000um 3.000um 4.000um
paint metal3
erase metal3
