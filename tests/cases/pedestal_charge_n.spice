* stand-in for bootswitch: ideal switches of 50 ohm, closed while clk is high. 10 ns into
* every hold phase a trapezoid of 1 uA, 1 ns rises and falls and 1 ns top, puts 2 fC onto
* outn, so the n side holds 2 fC / 2 pF = 1 mV over its input and the p side holds its input
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
In vss outn pulse(0 1u 110n 1n 1n 1n 100n)
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=50 roff=1t
.ends
