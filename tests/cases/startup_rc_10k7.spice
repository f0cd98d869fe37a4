* stand-in for bootswitch: ideal switches of 10.7 kohm, closed while clk is high, so each
* side charges its 2 pF with a time constant of 21.4 ns
* r = exp(-50 / 21.4) = 0.096670, and the error left after cycle 1 is
* a 21.4n (1 - r) + 0.2 r = 77.33 + 19.33 = 96.66 mV, then 9.344 mV in cycle 2 and
* 0.903 mV in cycle 3, just inside the 1 mV band, so settle_cycles is 3
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=10.7k roff=1t
.ends
