tile mirror -name sky130_fd_pr__nfet_01v8 -leaf nfet_unit_w2_l2 -ratio {4 36} -pattern auto
