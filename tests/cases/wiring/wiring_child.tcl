# Child of tests/test_wiring.py: one Metal3 box and a labelled Metal2 box
box 1.000um 2.000um 3.000um 4.500um
paint metal3
box 0.000um 0.000um 4.000um 1.000um
paint metal2
box 0.000um 0.000um 0.500um 1.000um
label A c metal2
port make 1
