* stand-in for bootswitch: ideal switches of 50 ohm, closed while clk is high. 10 ns into
* every hold phase trapezoids with 1 ns rises and falls and 1 ns top take 1.2 fC (0.6 uA)
* from outp and 3 fC (1.5 uA) from outn, as a switch's channel charge would, so the p
* side holds -0.6 mV, the n side -1.5 mV and the difference is 0.9 mV
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Ip outp vss pulse(0 0.6u 110n 1n 1n 1n 100n)
In outn vss pulse(0 1.5u 110n 1n 1n 1n 100n)
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=50 roff=1t
.ends
