# Deliberate test bug for tests/test_wiring.py: a paint right after a subcell, with no box of its own
box 5.000um 5.000um 5.000um 5.000um
getcell wiring_child 0 child 0 0 parent 5.000um 5.000um
paint metal3
