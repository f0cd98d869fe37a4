tile pair -name sky130_fd_sc_hd__inv_1 -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
