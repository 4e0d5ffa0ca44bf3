# Deliberate test bug for tests/test_wiring.py: a getcell line with one coordinate
box 5.000um 5.000um 5.000um 5.000um
getcell wiring_child 0 child 0 0 parent 5.000um
identify xchild
