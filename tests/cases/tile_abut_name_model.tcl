tile abut -name sky130_fd_pr__cap_mim_m3_1 -cell diffpair -columns 2 -rows 1
