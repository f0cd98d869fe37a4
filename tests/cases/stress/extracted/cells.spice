* bootswitch, extracted by Magic
.subckt bootswitch inp inn outp outn clk vdd vss
X0 outp gate NET__3 inp sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.4 as=0.4 ps=2.4 w=1 l=0.15
X1 outp gate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X2 top inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 vss NET__3 sky130_fd_pr__diode_pw2nd_05v5 pj=2 area=1
R0 inp NET__3 2.5
C0 gate vss 2.1f
C1 top vss 0.7f
.ends bootswitch
