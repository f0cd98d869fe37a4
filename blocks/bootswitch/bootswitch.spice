.subckt bootswitch inp inn outp outn clk vdd vss

* clock delay
* current-limited stages set the delay and the hold edges, their long devices biased from the rails.
* a capacitor holds each inner node to its rail, because while vdd is still under the long
* pfet's threshold the models drive an inner node of a few femtofarads far beyond the rails
XSD1N1 delay1 clk stage1_source_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD1N2 stage1_source_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5
XSD1P1 delay1 clk stage1_source_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSD1P2 stage1_source_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5
XCS1N stage1_source_n vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCS1P stage1_source_p vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCL1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XID1N delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XID1P delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSD2N1 delay3 delay2 stage2_source_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD2N2 stage2_source_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5
XSD2P1 delay3 delay2 stage2_source_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSD2P2 stage2_source_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=4.5
XCS2N stage2_source_n vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCS2P stage2_source_p vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCL2 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XID2N clk_delayed delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XID2P clk_delayed delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCD clk_delayed vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* kick
* the later input drives the series device next to the output, so the series node is never
* left floating at a rail when a gate edge arrives. the small capacitors slow the edges that
* would otherwise push the next stage past the rails
XKA1 kick_nand clk_delayed kick_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XKA2 kick_stack clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XKA3 kick_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XKA4 kick_nand clk_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCKA kick_nand vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XKB1 kick_and kick_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XKB2 kick_and kick_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XKN1 kick kick_and vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XKP1 kick kick_and vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XKP2 kick kick_and vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XKL kick_and vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XKK kick vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* hold
* hold is the inverse of the delayed clock, so it falls together with kick and MZ still grounds
* bot while the latch connects gate to top. a floating bot is pulled under ground there by the
* charge that the gate draws. the former nor keeps its net names and its series pull-up, now
* always on
XHA1 hold_nor clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHA2 hold_nor clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHA3 hold_nor clk_delayed hold_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XHA4 hold_stack vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCHN hold_nor vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XHB1 hold_or hold_nor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHB2 hold_or hold_nor vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSHN1 hold hold_or hold_source_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSHN2 hold_source_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XSHP1 hold hold_or hold_source_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSHP2 hold_source_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XCSHN hold_source_n vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCSHP hold_source_p vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* switch p
XMSp1 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp2 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp3 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp4 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp5 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp6 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp7 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSp8 outp gatep inp botp sky130_fd_pr__nfet_01v8 w=2.5 l=0.15

* floating domain p
* latch devices are long so that the kick overpowers ML2 at ff_cold
XMBp botp gatep inp botp sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMGp1 gatep ctlp botp botp sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMGp2 gatep ctlp botp botp sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMTp gatep ctlp topp topp sky130_fd_pr__pfet_01v8 w=2 l=0.15
XML1p ctlp gatep topp topp sky130_fd_pr__pfet_01v8 w=0.42 l=1.2
XML2p ctlp gatep botp botp sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
XMCp topp gatep vdd topp sky130_fd_pr__pfet_01v8 w=1 l=0.15

* bottom plate ground p
* cascode gate at vdd
XMZCp1 botp vdd cascodep cascodep sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZp1 cascodep hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZCp2 botp vdd cascodep cascodep sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZp2 cascodep hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* capacitors p
XCBp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp5 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp6 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp7 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp8 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp9 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp10 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp11 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBp12 topp botp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKp kick ctlp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCDp1 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp2 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp3 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp4 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp5 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp6 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp7 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp8 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp9 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp10 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp11 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp12 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp13 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp14 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp15 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDp16 botp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* switch n
XMSn1 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn2 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn3 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn4 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn5 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn6 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn7 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMSn8 outn gaten inn botn sky130_fd_pr__nfet_01v8 w=2.5 l=0.15

* floating domain n
XMBn botn gaten inn botn sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMGn1 gaten ctln botn botn sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMGn2 gaten ctln botn botn sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMTn gaten ctln topn topn sky130_fd_pr__pfet_01v8 w=2 l=0.15
XML1n ctln gaten topn topn sky130_fd_pr__pfet_01v8 w=0.42 l=1.2
XML2n ctln gaten botn botn sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
XMCn topn gaten vdd topn sky130_fd_pr__pfet_01v8 w=1 l=0.15

* bottom plate ground n
XMZCn1 botn vdd cascoden cascoden sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZn1 cascoden hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZCn2 botn vdd cascoden cascoden sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMZn2 cascoden hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* capacitors n
XCBn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn5 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn6 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn7 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn8 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn9 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn10 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn11 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCBn12 topn botn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCKn kick ctln sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCDn1 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn2 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn3 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn4 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn5 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn6 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn7 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn8 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn9 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn10 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn11 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn12 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn13 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn14 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn15 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDn16 botn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends
