* stand-in for bootswitch: 150 ohm on p, 100 ohm on n
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 150
Rn inn outn 100
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
