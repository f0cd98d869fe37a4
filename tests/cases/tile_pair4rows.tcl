tile pair -name pair4rows -leaf nfet_unit_w2_l05 -units 8 -pattern {ABBA BAAB ABBA BAAB}
