* stand-in for bootswitch: 100 ohm on each side, conducting in hold too
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 100
Rn inn outn 100
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
