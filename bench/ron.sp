bootswitch on-resistance bench
* ron is 10 mV over the current that each output source takes from the switch, read
* 5 ns before the clock falls in the track phase of every step

Xdut inp inn outp outn clk vdd vss bootswitch
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, track while high
Vclk clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)

* input staircase
* three warm-up periods at 0 V come first, so a booster that needs a few cycles to
* charge is in its steady state by the first step. every step moves in the hold phase
Vstair stair 0 pwl(
+ 0 0 410n 0.0 411n 0.1 510n 0.1 511n 0.2 610n 0.2 611n 0.3 710n 0.3 711n 0.4
+ 810n 0.4 811n 0.5 910n 0.5 911n 0.6 1010n 0.6 1011n 0.7 1110n 0.7 1111n 0.8
+ 1210n 0.8 1211n 0.9 1310n 0.9 1311n 1.0 1410n 1.0 1411n 1.1 1510n 1.1 1511n 1.2
+ 1610n 1.2 1611n 1.3 1710n 1.3 1711n 1.4 1810n 1.4 1811n 1.5 1910n 1.5 1911n 1.6
+ 2010n 1.6 2011n 1.7 2110n 1.7 2111n 1.8)
Einp inp 0 stair 0 1
Einn inn 0 stair 0 1

* outputs held 10 mV below the inputs
Esp sp 0 stair 0 1
Esn sn 0 stair 0 1
Vdropp outp sp -10m
Vdropn outn sn -10m

.control
tran 1n 2200n 0 0.2n
linearize vdropp#branch vdropn#branch

* switch conductance at each step
let warm = 3
let steps = 19
let gp = vector(steps)
let gn = vector(steps)
let step = 0
while step lt steps
  let index = (warm + step) * 100 + 95
  let gp[step] = vdropp#branch[index] / 10m
  let gn[step] = vdropn#branch[index] / 10m
  let step = step + 1
end

* worst step over both sides
let gp_min = vecmin(gp)
let gn_min = vecmin(gn)
let g_min = gp_min
let side = gp
if gn_min lt gp_min
  let g_min = gn_min
  let side = gn
end
let worst = 0
let step = steps - 1
while step ge 0
  if side[step] eq g_min
    let worst = step
  end
  let step = step - 1
end

* a step that conducts nothing or backwards would read as an infinite or negative ron,
* which a lone max passes, so no figure is printed then
if g_min gt 0
  let ron_max_ohm = 1 / g_min
  let ron_max_input_v = worst * 0.1
  let ron_p_max_ohm = 1 / gp_min
  let ron_n_max_ohm = 1 / gn_min
  let ron_p_0v0_ohm = 1 / gp[0]
  let ron_p_0v9_ohm = 1 / gp[9]
  let ron_p_1v8_ohm = 1 / gp[18]
  let ron_n_0v0_ohm = 1 / gn[0]
  let ron_n_0v9_ohm = 1 / gn[9]
  let ron_n_1v8_ohm = 1 / gn[18]
  print ron_max_ohm ron_max_input_v ron_p_max_ohm ron_n_max_ohm
  print ron_p_0v0_ohm ron_p_0v9_ohm ron_p_1v8_ohm ron_n_0v0_ohm ron_n_0v9_ohm ron_n_1v8_ohm
else
  echo "no ron figure: a step conducts nothing or backwards"
end
.endc

.end
