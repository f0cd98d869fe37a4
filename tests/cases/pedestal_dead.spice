* stand-in for bootswitch: the outputs are never driven
.subckt bootswitch inp inn outp outn clk vdd vss
Rp outp vss 1g
Rn outn vss 1g
Rinp inp vss 1g
Rinn inn vss 1g
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
