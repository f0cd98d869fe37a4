* stand-in for bootswitch: p peaks at 160 ohm with its input at 0.4 V, n is 150 ohm
* rp = 100 + 60 exp(-((v(inp) - 0.4) / 0.15)^2), so the steps at 0.3 and 0.5 V read 138.5 ohm
.subckt bootswitch inp inn outp outn clk vdd vss
Bp inp outp i = v(inp, outp) / (100 + 60 * exp(-(v(inp, vss) - 0.4) * (v(inp, vss) - 0.4) / 0.0225))
Rn inn outn 150
Rclk clk vss 1g
Rvdd vdd vss 1g
.ends
