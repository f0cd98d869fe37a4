* stand-in for caparray: group A 1 % over group B, no wiring
.subckt caparray a_top a_bot b_top b_bot vss
Ca a_top a_bot 1.010p
Cb b_top b_bot 1.000p
.ends
