* the devices of worse_first in reverse order

.subckt boost plate ground
XC plate ground sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends

.subckt stack drain gate source
XP2 drain gate source well sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
.ends

.subckt bootswitch inp inn outp outn clk vdd vss
Cw1 wire vss 12f
XB2 top2 vss boost
XS2 p2d p2g vdd stack
XP1 outp vss p1s p1b sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB1 top1 vss boost
XMN3 n3d clk n3s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMN2 n2d n2g vss n2b sky130_fd_pr__nfet_01v8 w = 1 l = 0.15
XMN1 n1d n1g vss n1b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
