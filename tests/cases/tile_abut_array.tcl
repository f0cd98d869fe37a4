tile pair -name abut_unit -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name abut_array -cell abut_unit -columns 2 -rows 2
