bootswitch pedestal bench
* the pedestal of a side is its held output less its source, read 40 ns after the falling
* edge of each cycle from 3 to 6. the figures are those of cycle 6, and the deck prints the
* differential ones only when the held common mode lies within 50 mV of 0.9 V

.param max_step = 0.1n
.csparam step_max = {max_step}

* the default reltol moves a sampled difference by up to 30 uV, as much as its sigma,
* because the error no longer cancels between the sides once mismatch breaks their symmetry
.options reltol = 1e-5 vntol = 1e-8 abstol = 1e-15

Xdut inp inn outp outn clk vdd vss bootswitch
Vss vss 0 0
Cp outp 0 2p
Cn outn 0 2p

* supply and inputs
* every source starts at 0 V, so the operating point at t = 0 leaves every capacitor
* discharged without uic. vdd and both sources reach their final values on the first
* falling edge, and each input is driven through 50 ohm
Vdd vdd 0 pwl(0 0 100n {vdd})
Vsourcep sourcep 0 pwl(0 0 100n 0.9)
Vsourcen sourcen 0 pwl(0 0 100n 0.9)
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50

* clock, track while high
* its high level follows vdd, as a driver on the same supply would
Vphase phase 0 pulse(0 1 50n 100p 100p 49.9n 100n)
Bclk clk 0 v = v(vdd) * v(phase)

.control
tran 1n 640n 0 $&step_max
linearize outp outn sourcep sourcen

* held pedestal of each side
let first = 3
let cycles = 6
let pedestal_p = vector(cycles + 1)
let pedestal_n = vector(cycles + 1)
let cycle = first
while cycle le cycles
  let edge = cycle * 100
  let index = edge + 40
  let pedestal_p[cycle] = outp[index] - sourcep[edge]
  let pedestal_n[cycle] = outn[index] - sourcen[edge]
  let difference = (pedestal_p[cycle] - pedestal_n[cycle]) * 1e6
  echo "cycle $&cycle holds a differential pedestal of $&difference uV"
  let cycle = cycle + 1
end
let pedestal_p_mv = pedestal_p[cycles] * 1000
let pedestal_n_mv = pedestal_n[cycles] * 1000
let pedestal_cm_mv = (pedestal_p_mv + pedestal_n_mv) / 2
print pedestal_p_mv pedestal_n_mv pedestal_cm_mv

* a switch that never tracks holds its outputs far from 0.9 V, so the differential
* figures stand only when the held common mode lies within 50 mV of it. the schematic
* holds 13 to 15 mV under it at the sign-off corners
if abs(pedestal_cm_mv) le 50
  let pedestal_diff_mv = pedestal_p_mv - pedestal_n_mv
  let pedestal_diff_abs_mv = abs(pedestal_diff_mv)
  print pedestal_diff_mv pedestal_diff_abs_mv
else
  echo "no pedestal_diff_mv figure: the held common mode is not within 50 mV of 0.9 V"
end
.endc

.end
