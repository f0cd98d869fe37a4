* the nfet_01v8 threshold entry given twice with different values
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.000e-03
