tile pair -name abut_held -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name abut_held -cell diffpair -columns 2 -rows 2
