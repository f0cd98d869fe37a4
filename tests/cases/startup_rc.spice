* stand-in for bootswitch: ideal switches of 10 kohm, closed while clk is high, so each
* side charges its 2 pF with a time constant of 20 ns
* over a 50 ns track phase the error falls by r = exp(-50 / 20) = 0.082085. in cycle 1 the
* 0.4 V input still ramps at a = 4 MV/s, and the error left is
* a 20n (1 - r) + 0.2 r = 73.43 + 16.42 = 89.85 mV, then 7.375 mV in cycle 2 and
* 0.605 mV in cycle 3, so settle_cycles is 3
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=10k roff=1t
.ends
