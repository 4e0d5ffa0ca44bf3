# Deliberate test bug for tests/test_wiring.py: a subcell that is no known cell
box 5.000um 5.000um 5.000um 5.000um
getcell nosuchcell 0 child 0 0 parent 5.000um 5.000um
identify xchild
