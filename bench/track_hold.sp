bootswitch track-and-hold bench
* eight periods of warm-up come first, then the differential output is read 40 ns after
* each of 64 sampling edges. bench/post/track_hold.py takes the held values and the supply
* current over the same 64 periods from the run folder

.param tone = 31
.param fin = {tone / 64 * 10e6}
.param max_step = 20p
.csparam tmax = {max_step}
.csparam tone = {tone}
.csparam warm = 8
.csparam samples = 64

Xdut inp inn outp outn clk vdd vss bootswitch
Vss vss 0 0
Cp outp 0 2p
Cn outn 0 2p

* supply
* every source starts at 0 V, so the operating point leaves every capacitor discharged
* without uic
Vdd vdd 0 pwl(0 0 100n {vdd})

* clock, track while high
* its high level follows vdd, as a driver on the same supply would
Vphase phase 0 pulse(0 1 50n 100p 100p 49.9n 100n)
Bclk clk 0 v = v(vdd) * v(phase)

* inputs, each through the stated 50 ohm
* the sine grows with vdd over the first period, so an input never exceeds the supply
Bsourcep sourcep 0 v = min(time / 100n, 1) * (0.9 + 0.8 * sin(2 * pi * fin * time))
Bsourcen sourcen 0 v = min(time / 100n, 1) * (0.9 - 0.8 * sin(2 * pi * fin * time))
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50

.control
save outp outn vdd#branch
let start = warm * 100n
let stop = (warm + samples) * 100n
tran 1n $&stop $&start $&tmax

* supply current over whole periods
set wr_vecnames
set wr_singlescale
let idd = -vdd#branch
wrdata track_hold_idd.txt idd

* held values
* the linear grid starts at the first sampling edge with one point a nanosecond
linearize outp outn
let held = vector(samples)
let sample = 0
while sample lt samples
  let index = sample * 100 + 40
  let held[sample] = outp[index] - outn[index]
  let sample = sample + 1
end
set grid = $curplot
setplot new
let time = start + 40n + vector(samples) * 100n
settype time time
setscale time
let held = {$grid}.held
wrdata track_hold_held.txt held

* sfdr from the ngspice fft, rectangular window
* ngspice scales the nyquist bin like the others, so it is halved to an amplitude
set specwindow = none
fft held
let spectrum = mag(held)
let bins = length(spectrum)
if bins eq samples / 2 + 1
  let spectrum[bins - 1] = spectrum[bins - 1] / 2
  let spur = 0
  let spur_bin = 0
  let bin = 1
  while bin lt bins
    if bin ne tone and spectrum[bin] gt spur
      let spur = spectrum[bin]
      let spur_bin = bin
    end
    let bin = bin + 1
  end
  if spur gt 0
    let sfdr_spice_db = db(spectrum[tone]) - db(spur)
    print sfdr_spice_db
    echo "ngspice fft: largest spur in bin $&spur_bin"
  else
    echo "no sfdr_spice_db figure: no bin other than the tone holds any amplitude"
  end
else
  echo "no sfdr_spice_db figure: the fft gives $&bins bins, not one for each of 33 frequencies"
end
.endc

.end
