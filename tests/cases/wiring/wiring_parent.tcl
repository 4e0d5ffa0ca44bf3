# Parent of tests/test_wiring.py: a Metal3 box of its own and the child in each orientation
box 0.000um 0.000um 2.000um 1.000um
paint metal3
box 10.000um 20.000um 10.000um 20.000um
getcell wiring_child 0 child 0 0 parent 10.000um 20.000um
identify xzero
box 20.000um 20.000um 20.000um 20.000um
getcell wiring_child h child 0 0 parent 20.000um 20.000um
identify xh
box 30.000um 20.000um 30.000um 20.000um
getcell wiring_child v child 0 0 parent 30.000um 20.000um
identify xv
box 40.000um 20.000um 40.000um 20.000um
getcell wiring_child 180 child 0 0 parent 40.000um 20.000um
identify x180

