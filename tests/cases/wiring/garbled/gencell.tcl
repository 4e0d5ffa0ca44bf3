# Deliberate test bug for tests/test_wiring.py: a kit device, whose shapes painted() cannot see
box 1.000um 2.000um 3.000um 4.000um
magic::gencell sg13g2::sg13_hv_nmos xm1 w 1.0 l 0.45
