* stand-in for bootswitch: ideal switches of 50 ohm, closed while clk is high, with -4m
* in series on the p side, so the held difference settles at 0.4 V + -4m in cycle 1
.subckt bootswitch inp inn outp outn clk vdd vss
Vos shifted inp -4m
Sp shifted outp clk vss track
Sn inn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=50 roff=1t
.ends
