* matching constants without the nfet_01v8 threshold entry
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03
+ sw_mm_cmim = 4.700e-03
