.subckt bootswitch inp inn outp outn clk vdd vss
XMN outp gate inp inp sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMN2 outp gate inp inp sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP outp gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCB top vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
