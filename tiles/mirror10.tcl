tile mirror -name mirror10 -leaf nfet_unit_w2_l8 -ratio {4 40} -pattern auto
