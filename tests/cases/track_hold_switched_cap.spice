* stand-in for bootswitch: ideal switches of 10 ohm on each side, closed while clk is high,
* and 2 pF that is charged from vdd while clk is over 1 V and emptied into vss while clk is
* under 0.5 V. each period draws C vdd = 3.6 pC from the supply, so 36 uA at 10 MS/s, and
* 1 gohm from vdd to vss adds 0.0018 uA
* the thresholds differ, so the two switches of the capacitor are never closed together
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp outp clk vss track
Sn inn outn clk vss track
Scharge vdd load clk vss charge
Sdischarge load vss vss clk discharge
Cload load vss 2p
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=10 roff=1t
.model charge sw vt=1 vh=0 ron=10 roff=1t
.model discharge sw vt=-0.5 vh=0 ron=10 roff=1t
.ends
