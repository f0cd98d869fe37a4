tile pair -name first_cell -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile pair -name second_cell -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
