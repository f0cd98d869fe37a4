tile pair -name pair_held -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile ring -name pair_held -type p -cell nfet_unit_w2_l05
