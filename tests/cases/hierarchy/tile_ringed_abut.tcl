tile pair -name nested_pair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name nested_abut -cell nested_pair -columns 2 -rows 1
tile ring -name nested_ring -type p -cell nested_abut
