tile mirror -name mirror10_l2 -leaf nfet_unit_w2_l2 -ratio {4 40} -pattern auto
