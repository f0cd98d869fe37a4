* stand-in for bootswitch: both switches open
.subckt bootswitch inp inn outp outn clk vdd vss
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
