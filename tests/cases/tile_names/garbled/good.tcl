tile pair -name good_cell -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
