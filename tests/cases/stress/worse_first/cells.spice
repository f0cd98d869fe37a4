* nfet d-s 1.70 V at 1 ns, half that at 3 ns
* nfet g-s 1.50 V at 2 ns, nfet b-d 1.60 V at 3 ns
* pfet g-d 1.45 V at 1 ns, pfet d-s 1.65 V and b-d 1.55 V at 2 ns
* mim 2.0 V at 1 ns and 1.9 V at 2 ns, wiring capacitor 3.0 V at 1 ns

.subckt boost plate ground
XC plate ground sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends

.subckt stack drain gate source
XP2 drain gate source well sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
.ends

.subckt bootswitch inp inn outp outn clk vdd vss
XMN1 n1d n1g vss n1b sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMN2 n2d n2g vss n2b sky130_fd_pr__nfet_01v8 w = 1 l = 0.15
XMN3 n3d clk n3s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XB1 top1 vss boost
XP1 outp vss p1s p1b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS2 p2d p2g vdd stack
XB2 top2 vss boost
Cw1 wire vss 12f
.ends
