# Top of tests/test_wiring.py: the parent turned by 180 degrees
box 60.000um 60.000um 60.000um 60.000um
getcell wiring_parent 180 child 0 0 parent 60.000um 60.000um
identify xparent
