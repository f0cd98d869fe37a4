tile pair -name abut_unit -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name abut_row -cell abut_unit -columns 2 -rows 1
tile abut -name abut_column -cell abut_unit -columns 1 -rows 2
