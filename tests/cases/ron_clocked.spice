* stand-in for bootswitch: 100 ohm in track and 1 kohm in hold on each side
* the conductance follows clk / vdd, so it is 10 mS with clk at vdd and 1 mS with clk at 0
.subckt bootswitch inp inn outp outn clk vdd vss
Bp inp outp i = v(inp, outp) * (1m + 9m * v(clk, vss) / v(vdd, vss))
Bn inn outn i = v(inn, outn) * (1m + 9m * v(clk, vss) / v(vdd, vss))
.ends
