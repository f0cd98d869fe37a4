* stand-in for caparray: 16 + 16 kit cap_mim_m3_1 units of 6 by 6 um, each on its own line
.subckt caparray a_top a_bot b_top b_bot vss
XA1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA2 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA3 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA4 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA5 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA6 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA7 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA8 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA9 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA10 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA11 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA12 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA13 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA14 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA15 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XA16 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB1 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB2 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB3 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB4 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB5 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB6 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB7 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB8 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB9 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB10 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB11 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB12 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB13 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB14 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB15 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XB16 b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends
