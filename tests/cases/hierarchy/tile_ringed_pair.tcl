tile pair -name ringed_inner -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile ring -name ringed_pair -type p -cell ringed_inner
