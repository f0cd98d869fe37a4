pdiffpair offset bench with a known offset source in series with ga
* offset_uv is v(ga) - v(gb) at equal drain currents, positive when ga must sit above gb

* the a gates sit {series} below ga
Vseries ga gai {series}
Xdut da db gai gb s vdd pdiffpair
Vdd vdd 0 {vdd}

* loads
Vda da 0 0
Vdb db 0 0
* 20 uA keeps |vgs| just above |vth| at every corner
Itail vdd s 20u

* inputs, vd in microvolts
* at vdd/3 the ideal tail lifts s above the well at ss_cold, so the common mode
* sits at vdd/6, which keeps s 0.19 V or more below vdd and over 1.2 V across each pfet
Vcm cm 0 {vdd/6}
Vdiff vd 0 0
Ega ga cm vd 0 0.5e-6
Egb gb cm vd 0 -0.5e-6

* the kit draws the pfet's mismatch without a geometry factor, so the pair's offset
* sigma is 4.1 mV and the sweep is widened to six times the 4.97 mV sigma limit
* a balance outside it fails the measure rather than reading an edge value
.dc Vdiff -30000 30000 10
.meas dc offset_uv when i(vda)=i(vdb)
.meas dc offset_abs_uv param='abs(offset_uv)'

.end
