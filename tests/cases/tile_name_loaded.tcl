tile pair -name pair_twice -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile pair -name pair_twice -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
