* each device has one peak pair, the other pairs carry half its value
* nfet d-s, pfet g-s, mim c0-c1, in volts at each point in ns:
*   time    1    2    3    3.999  4     4.001  4.5  5    5.001
*   nfet    1.1  1.2  0.8  0.2    1.45  0.4    0.1  0.3  0.3
*   pfet    0.7  1.0  1.4  0.3    0.3   1.3    0.1  1.7  0.2
*   mim     1.5  0.4  0.6  1.95   0.2   0.2    0.1  0.2  1.9
* every device node is at 0 V at 0 ns and at 6 ns

.subckt bootswitch inp inn outp outn clk vdd vss
XMN nd ng ns nb sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP pd pg ps pb sky130_fd_pr__pfet_01v8 w=1 l=0.15
XC top vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
