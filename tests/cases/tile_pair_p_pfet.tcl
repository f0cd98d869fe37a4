tile pair -name pair_wrong_ring -leaf pfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -ring p
