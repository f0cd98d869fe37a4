* an nfet_01v8 subcircuit whose threshold shift has no mismatch draw
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.ends sky130_fd_pr__nfet_01v8
