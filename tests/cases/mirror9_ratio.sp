mirror10 ratio bench on the 4:36 tile mirror9
* ratio is the output current over the reference current, with the output drain held at v(ref)

Xdut ref out s vss mirror9
Vss vss 0 0
Vs s 0 0

* reference
Vdd vdd 0 {vdd}
Iref vdd refin 10u
Vref refin ref 0

* output drain follows the reference gate, and vout carries the output current
Eout hold 0 ref 0 1
Vout hold out 0

.control
* gm_id of one unit comes from a 1 % step of the reference, about 1 mV on the gate. the
* output drain moves with the gate, so the step reads gm + gds, and gds is taken from a
* 1 mV step of the drain alone, run first so that its small figure carries the rounding
dc Vout -1m 1m 1m
meas dc iup find i(vout) at=-1m
meas dc idown find i(vout) at=1m
let gds_id = ln(iup / idown) / 2m
set gds_id = "$&gds_id"

dc Iref 9.9u 10.1u 0.1u
meas dc iout find i(vout) at=10u
meas dc iin find i(vref) at=10u
meas dc vlow find v(ref) at=9.9u
meas dc vhigh find v(ref) at=10.1u
meas dc ilow find i(vout) at=9.9u
meas dc ihigh find i(vout) at=10.1u
let ratio = iout / iin
let gm_id = ln(ihigh / ilow) / (vhigh - vlow) - $gds_id
print ratio gm_id
.endc

.end
