# the test copies the unit leaf into the output folder first
tile pair -name abut_first -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name abut_leaves -cell nfet_unit_w2_l05 -columns 2 -rows 1
