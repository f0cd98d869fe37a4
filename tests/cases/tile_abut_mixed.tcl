tile pair -name abut_unit -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile pair -name abut_punit -leaf pfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
tile abut -name abut_mixed -cell {abut_unit abut_punit} -columns 2 -rows 1
tile abut -name abut_mixed_back -cell {abut_punit abut_unit} -columns 2 -rows 1
tile abut -name abut_wells -cell abut_punit -columns 2 -rows 1
