# Deliberate test bug for tests/test_wiring.py: a subcell turned by 90 degrees, which Transform does not know
box 5.000um 5.000um 5.000um 5.000um
getcell wiring_child 90 child 0 0 parent 5.000um 5.000um
identify xchild
