* stand-in for bootswitch: the n side drives -100 ohm, so its current flows from outn to inn
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 100
Bn inn outn i = -v(inn, outn) / 100
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
