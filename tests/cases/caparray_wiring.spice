* stand-in for caparray: the groups with unequal wiring to vss and to each other
.subckt caparray a_top a_bot b_top b_bot vss
Ca a_top a_bot 1.000p
Cb b_top b_bot 1.010p
Cat_vss a_top vss 10f
Cab_vss a_bot vss 20f
Cbt_vss b_top vss 40f
Cbb_vss b_bot vss 80f
Cat_bt a_top b_top 1.1f
Cat_bb a_top b_bot 5f
Cab_bt a_bot b_top 2.3f
Cab_bb a_bot b_bot 0.6f
.ends
