tile mirror -name mirror10_l05 -leaf nfet_unit_w2_l05 -ratio {4 40} -pattern auto
