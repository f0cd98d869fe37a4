bootswitch start-up bench
* cycle k is the k-th clock period from t = 0, where vdd starts to rise. it holds 50 ns,
* tracks 50 ns and ends on the k-th falling edge, and its held value is read 40 ns later.
* settle_cycles is the first cycle from which every held value lies within 1 mV of the
* value held in the last cycle

Xdut inp inn outp outn clk vdd vss bootswitch
Vss vss 0 0
Cp outp 0 2p
Cn outn 0 2p

* supply and input ramp
* every source starts at 0 V, so the operating point at t = 0 leaves every capacitor
* discharged without uic. vdd and the inputs reach their final values over the first
* period, on the first falling edge
Vdd vdd 0 pwl(0 0 100n {vdd})
Vinp inp 0 pwl(0 0 100n 1.1)
Vinn inn 0 pwl(0 0 100n 0.7)

* clock, track while high
* its high level follows vdd, as a driver on the same supply would
Vphase phase 0 pulse(0 1 50n 100p 100p 49.9n 100n)
Bclk clk 0 v = v(vdd) * v(phase)

.control
tran 1n 1650n 0 0.1n
linearize outp outn

* held differential output
let cycles = 16
let held = vector(cycles)
let cycle = 0
while cycle lt cycles
  let index = (cycle + 1) * 100 + 40
  let held[cycle] = outp[index] - outn[index]
  let cycle = cycle + 1
  let value = held[cycle - 1]
  echo "cycle $&cycle holds $&value V"
end
let last = held[cycles - 1]
let held_error_mv = (last - 0.4) * 1000
print held_error_mv

* a switch that never tracks settles at once, so the count stands only when the last
* held difference lies within 5 mV of the applied 0.4 V
if abs(last - 0.4) le 5m
  let cycle = cycles - 1
  while cycle gt 0
    if abs(held[cycle - 1] - last) gt 1m
      break
    end
    let cycle = cycle - 1
  end
  let settle_cycles = cycle + 1
  print settle_cycles
else
  echo "no settle_cycles figure: the last held difference is not within 5 mV of 0.4 V"
end
.endc

.end
