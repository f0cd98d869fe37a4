* stand-in for bootswitch: the floating nets of each side are set by ideal sources at
* known offsets from in, out and each other, different on the two sides. bot - in is a
* single 300 ps pulse on each side, so only a maximum over the whole run finds it, and
* on the n side it rises from -0.5 V, so a magnitude would read 0.5
* p side: bot - in 0.31 at most, ctl - bot -0.52, top - ctl 1.23, gate - out 1.44
* n side: bot - in 0.37 at most, ctl - bot 0.58, top - ctl 1.29, gate - out 1.47
* kick falls in 120 ps at 2360 ns and rises in 80 ps at 2400 ns, so its 10 to 90 % edges
* are 96 and 64 ps
.subckt bootswitch inp inn outp outn clk vdd vss
Rp inp outp 1k
Rn inn outn 1k

Vbotp botp inp pulse(0 0.31 3000n 100p 100p 300p 10u)
Vctlp ctlp botp -0.52
Vtopp topp ctlp 1.23
Vgatep gatep outp 1.44
Vbotn botn inn pulse(-0.5 0.37 3500n 100p 100p 300p 10u)
Vctln ctln botn 0.58
Vtopn topn ctln 1.29
Vgaten gaten outn 1.47
Vkick kick vss pulse(1.8 0 2360n 120p 80p 39.88n 100n)

* the other saved nets
Rdelay1 delay1 vss 1meg
Rstage1n stage1_source_n vss 1meg
Rstage1p stage1_source_p vss 1meg
Rdelay2 delay2 vss 1meg
Rdelay3 delay3 vss 1meg
Rstage2n stage2_source_n vss 1meg
Rstage2p stage2_source_p vss 1meg
Rclkd clk_delayed vss 1meg
Rkicknand kick_nand vss 1meg
Rkickstack kick_stack vss 1meg
Rkickand kick_and vss 1meg
Rholdnor hold_nor vss 1meg
Rholdstack hold_stack vss 1meg
Rholdor hold_or vss 1meg
Rhold hold vss 1meg
Rholdn hold_source_n vss 1meg
Rholdp hold_source_p vss 1meg
Rcascodep cascodep vss 1meg
Rcascoden cascoden vss 1meg
Rvdd vdd vss 1meg
.ends
