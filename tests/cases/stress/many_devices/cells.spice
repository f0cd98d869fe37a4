* thirteen devices, largest pair of each set by hand in stress.raw
* xmim 1.90 V at 1.1 ns, xmp 1.80 V at 1 ns with its drain at -1.8 V
* xmc 1.70 V at 2 ns, xmd 1.65 V at 1.1 ns
* xma 1.50 V at 2 ns and xmb 1.50 V at 1 ns tie, xmb is placed first
* xme 1.40 V at 1 ns, xmf 1.30 V at 1.1 ns, xmg 1.20 V at 2 ns
* xmh 1.10 V at 1 ns, xmi 1.00 V at 1.1 ns, xmj 0.90 V at 2 ns
* xmk 0.80 V at 1 ns is the smallest and is placed first

.subckt bootswitch inp inn outp outn clk vdd vss
XMK k vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMJ j vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMB b vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMA a vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMI i vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMH h vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMG g vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMF f vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XME e vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMD d vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMC c vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP p vss vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMIM top vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
