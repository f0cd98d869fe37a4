tile ring -name sky130_fd_pr__pfet_01v8 -type p -cell nfet_unit_w2_l05
