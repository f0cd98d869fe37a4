* stand-in for bootswitch: ideal switches of 50 ohm, closed while clk is high, with 57m
* in series on the p side and 45m on the n side, so the held common mode lies 51 mV over
* 0.9 V and the held difference is 12 mV
.subckt bootswitch inp inn outp outn clk vdd vss
Vshiftp shiftedp inp 57m
Vshiftn shiftedn inn 45m
Sp shiftedp outp clk vss track
Sn shiftedn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=50 roff=1t
.ends
