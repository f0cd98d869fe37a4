* stand-in for bootswitch: n peaks at 160 ohm with its input at 1.3 V, p is 150 ohm
* rn = 100 + 60 exp(-((v(inn) - 1.3) / 0.15)^2), so the steps at 1.2 and 1.4 V read 138.5 ohm
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 150
Bn inn outn i = v(inn, outn) / (100 + 60 * exp(-(v(inn, vss) - 1.3) * (v(inn, vss) - 1.3) / 0.0225))
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
