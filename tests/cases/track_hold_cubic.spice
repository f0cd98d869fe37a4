* stand-in for bootswitch: ideal switches of 10 ohm sample each input onto 1 pF while clk
* is high, and each output is its sample x about 0.9 V less c x^3, with c = 0.02 / V^2.
* with x = 0.8 V sin, the differential output 2 x - 2 c x^3 holds
* 1.6 - 1.5 c 0.512 = 1.58464 V at the tone and 0.5 c 0.512 = 5.12 mV at its third
* harmonic, so the sfdr is 20 log10(1.58464 / 0.00512) = 49.813 dB
.subckt bootswitch inp inn outp outn clk vdd vss
Sp inp heldp clk vss track
Sn inn heldn clk vss track
Cheldp heldp vss 1p
Cheldn heldn vss 1p
Bp outp vss v = v(heldp) - 0.02 * (v(heldp) - 0.9) * (v(heldp) - 0.9) * (v(heldp) - 0.9)
Bn outn vss v = v(heldn) - 0.02 * (v(heldn) - 0.9) * (v(heldn) - 0.9) * (v(heldn) - 0.9)
Rvdd vdd vss 1g
.model track sw vt=0.5 vh=0 ron=10 roff=1t
.ends
