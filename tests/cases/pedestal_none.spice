* stand-in for bootswitch: ideal switches of 50 ohm, closed while clk is high, that
* inject no charge, so each side holds its input exactly
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=50 roff=1t
.ends
