* stand-in for bootswitch: ideal switches of 11.1 kohm, closed while clk is high, so each
* side charges its 2 pF with a time constant of 22.2 ns
* r = exp(-50 / 22.2) = 0.105162, and the error left after cycle 1 is
* a 22.2n (1 - r) + 0.2 r = 79.46 + 21.03 = 100.49 mV, then 10.568 mV in cycle 2,
* 1.111 mV in cycle 3, just outside the 1 mV band, and 0.117 mV in cycle 4, so
* settle_cycles is 4
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=11.1k roff=1t
.ends
