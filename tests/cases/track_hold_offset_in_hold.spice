* stand-in for bootswitch: ideal switches of 10 ohm sample each input onto 1 pF while clk
* is high. each output follows its sample, and while clk is low it is also moved away from
* the other side by 0.1 V, so a value read in hold carries a differential offset of 200 mV
* and a value read in track none
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp heldp clk vss track
Sn inn heldn clk vss track
Cheldp heldp vss 1p
Cheldn heldn vss 1p
Bp outp vss v = v(heldp) + 0.1 * (v(vdd) - v(clk)) / 1.8
Bn outn vss v = v(heldn) - 0.1 * (v(vdd) - v(clk)) / 1.8
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=10 roff=1t
.ends
