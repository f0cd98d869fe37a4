tile mirror -name mirror9 -leaf nfet_unit_w2_l2 -ratio {4 36} -pattern auto
