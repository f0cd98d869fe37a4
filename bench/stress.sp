bootswitch stress bench
* the monitor in bench/post reads stress.raw with the simulated netlist and judges every
* terminal pair of every kit device. this deck prints the floating-domain pairs of each
* side, so that a failure points at its case

.param edge_points = 10
.csparam points = {edge_points}
.csparam supply_v = {vdd}

Xdut inp inn outp outn clk vdd vss bootswitch
Cp outp 0 2p
Cn outn 0 2p

* supply and ground, 1 ohm each
* every source starts at 0 V, so the operating point leaves every capacitor discharged
* without uic
Vsupply supply 0 pwl(0 0 100n {vdd})
Rvdd supply vdd 1
Rvss vss 0 1

* clock, track while high
* its high level follows the supply, as a driver on the same supply would
Vphase phase 0 pulse(0 1 50n 100p 100p 49.9n 100n)
Bclk clk 0 v = v(supply) * v(phase)

* inputs
* each input is driven through the stated 50 ohm source resistance, and every step is a
* linear 2.5 ns ramp (2 ns from 10 to 90 %).
* both sides ramp up over four periods, then inn ramps back down over four. a full-scale
* sine at 31/64 of 10 MS/s follows for 16 periods in antiphase and ends at 0.9 V on the
* falling edge at 2800 ns. from there the inputs step 20 ns into every hold phase, through
* (0, 0) (1.8, 1.8) (0, 0) (1.8, 0) (0, 1.8) (1.8, 0) (0, 0) (0, 1.8) (0, 0) (1.8, 1.8)
* (1.8, 0) (1.8, 1.8) (0, 1.8) (1.8, 1.8) (0, 0), so at each turn-on an output holds the
* other rail, and each side steps both ways with the other side still, in antiphase and
* in phase.
* inn then steps to 1.8 V at 4320 ns, and from 4400 ns the inputs step in antiphase once a
* period, up (inp to 1.8 V) and then down, at each offset from the falling edge in turn:
* 0.5 ns (the end of the keep-out), 5, 45, 50 (the rising edge), 52, 60 and 90 ns, and
* -2.5 ns, which ends on the falling edge. bench/stress_windows.txt names the span from
* each of these steps to the next.
* the steps are behavioural pwl functions, because a source breakpoint stops a run at
* 5 ps on a time step too small. they set no breakpoints, and the point at 6100 ns holds
* the last value, since pwl() extends its last segment
.param fin = {31 / 64 * 10e6}
Bslowp slowp 0 v = pwl(time,
+ 0, 0, 200n, 0, 600n, 1.8, 1200n, 1.8, 2800n, 0.9, 2820n, 0.9, 2822.5n, 0, 2920n, 0,
+ 2922.5n, 1.8, 3020n, 1.8, 3022.5n, 0, 3120n, 0, 3122.5n, 1.8, 3220n, 1.8, 3222.5n, 0, 3320n, 0,
+ 3322.5n, 1.8, 3420n, 1.8, 3422.5n, 0, 3720n, 0, 3722.5n, 1.8, 4020n, 1.8, 4022.5n, 0, 4120n, 0,
+ 4122.5n, 1.8, 4220n, 1.8, 4222.5n, 0, 4400.5n, 0, 4403n, 1.8, 4500.5n, 1.8, 4503n, 0, 4605n, 0,
+ 4607.5n, 1.8, 4705n, 1.8, 4707.5n, 0, 4845n, 0, 4847.5n, 1.8, 4945n, 1.8, 4947.5n, 0, 5050n, 0,
+ 5052.5n, 1.8, 5150n, 1.8, 5152.5n, 0, 5252n, 0, 5254.5n, 1.8, 5352n, 1.8, 5354.5n, 0, 5460n, 0,
+ 5462.5n, 1.8, 5560n, 1.8, 5562.5n, 0, 5690n, 0, 5692.5n, 1.8, 5790n, 1.8, 5792.5n, 0, 5897.5n, 0,
+ 5900n, 1.8, 5997.5n, 1.8, 6000n, 0, 6100n, 0)
Bslown slown 0 v = pwl(time,
+ 0, 0, 200n, 0, 600n, 1.8, 700n, 1.8, 1100n, 0, 1200n, 0, 2800n, 0.9, 2820n, 0.9,
+ 2822.5n, 0, 2920n, 0, 2922.5n, 1.8, 3020n, 1.8, 3022.5n, 0, 3220n, 0, 3222.5n, 1.8, 3320n, 1.8,
+ 3322.5n, 0, 3520n, 0, 3522.5n, 1.8, 3620n, 1.8, 3622.5n, 0, 3720n, 0, 3722.5n, 1.8, 3820n, 1.8,
+ 3822.5n, 0, 3920n, 0, 3922.5n, 1.8, 4220n, 1.8, 4222.5n, 0, 4320n, 0, 4322.5n, 1.8, 4400.5n, 1.8,
+ 4403n, 0, 4500.5n, 0, 4503n, 1.8, 4605n, 1.8, 4607.5n, 0, 4705n, 0, 4707.5n, 1.8, 4845n, 1.8,
+ 4847.5n, 0, 4945n, 0, 4947.5n, 1.8, 5050n, 1.8, 5052.5n, 0, 5150n, 0, 5152.5n, 1.8, 5252n, 1.8,
+ 5254.5n, 0, 5352n, 0, 5354.5n, 1.8, 5460n, 1.8, 5462.5n, 0, 5560n, 0, 5562.5n, 1.8, 5690n, 1.8,
+ 5692.5n, 0, 5790n, 0, 5792.5n, 1.8, 5897.5n, 1.8, 5900n, 0, 5997.5n, 0, 6000n, 1.8, 6100n, 1.8)
Bsourcep sourcep 0 v = (time >= 1200n && time < 2800n) ? 0.9 + 0.9 * cos(2 * pi * fin * (time - 1200n)) : v(slowp)
Bsourcen sourcen 0 v = (time >= 1200n && time < 2800n) ? 0.9 - 0.9 * cos(2 * pi * fin * (time - 1200n)) : v(slown)
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50

.control
* time step
* the largest step is the 100 ps clock edge over edge_points, so a peak at an edge is
* not stepped over
let tmax = 100p / points
* every net of the schematic, without the body nodes inside each kit device, which
* would make the file seven times larger
save inp inn outp outn clk vdd vss xdut.delay1 xdut.stage1_source_n xdut.stage1_source_p xdut.delay2 xdut.delay3 xdut.stage2_source_n xdut.stage2_source_p xdut.clk_delayed xdut.kick_nand xdut.kick_stack xdut.kick_and xdut.kick xdut.hold_nor xdut.hold_stack xdut.hold_or xdut.hold xdut.hold_source_n xdut.hold_source_p xdut.gatep xdut.botp xdut.ctlp xdut.topp xdut.cascodep xdut.gaten xdut.botn xdut.ctln xdut.topn xdut.cascoden
tran $&tmax 6100n 0 $&tmax
set filetype=ascii
write stress.raw

* floating-domain pairs of each side
* each is the largest value in the sense of its case, because in hold bot and gate sit
* up to 1.8 V below in and out by design
let bot_in_p_v = vecmax(v(xdut.botp) - v(inp))
let top_ctl_p_v = vecmax(v(xdut.topp) - v(xdut.ctlp))
let ctl_bot_p_v = vecmax(v(xdut.ctlp) - v(xdut.botp))
let gate_out_p_v = vecmax(v(xdut.gatep) - v(outp))
let bot_in_n_v = vecmax(v(xdut.botn) - v(inn))
let top_ctl_n_v = vecmax(v(xdut.topn) - v(xdut.ctln))
let ctl_bot_n_v = vecmax(v(xdut.ctln) - v(xdut.botn))
let gate_out_n_v = vecmax(v(xdut.gaten) - v(outn))
print bot_in_p_v top_ctl_p_v ctl_bot_p_v gate_out_p_v
print bot_in_n_v top_ctl_n_v ctl_bot_n_v gate_out_n_v

* kick edges of the period from 2300 ns, 10 to 90 % of the supply
let low = 0.1 * supply_v
let high = 0.9 * supply_v
meas tran kick_fall trig v(xdut.kick) val=$&low fall=1 td=2350n targ v(xdut.kick) val=$&high fall=1 td=2350n
meas tran kick_rise trig v(xdut.kick) val=$&low rise=1 td=2399n targ v(xdut.kick) val=$&high rise=1 td=2399n
let kick_fall_ps = -kick_fall * 1e12
let kick_rise_ps = kick_rise * 1e12
print kick_fall_ps kick_rise_ps
.endc

.end
