set ratio {4 36}
tile mirror -name second_cell -leaf nfet_unit_w2_l2 \
    -ratio $ratio -pattern auto
