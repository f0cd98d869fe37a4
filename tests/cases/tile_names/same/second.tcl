tile mirror -name same_cell -leaf nfet_unit_w2_l2 -ratio {4 36} -pattern auto
