* stand-in for bootswitch: 100 ohm on p, 150 ohm on n
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 100
Rn inn outn 150
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
