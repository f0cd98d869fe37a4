diffpair offset bench
* offset_uv is v(ga) - v(gb) at equal drain currents, positive when ga must sit above gb

Xdut da db ga gb s vss diffpair
Vss vss 0 0

* loads
Vda da 0 {vdd}
Vdb db 0 {vdd}
* 20 uA keeps vgs just above vth at every corner
Itail s vss 20u

* inputs, vd in microvolts
Vcm cm 0 {vdd*2/3}
Vdiff vd 0 0
Ega ga cm vd 0 0.5e-6
Egb gb cm vd 0 -0.5e-6

* the sweep spans more than six sigma of the mismatch offset (3.0 mV), and a
* balance outside it fails the measure rather than reading an edge value
.dc Vdiff -20000 20000 10
.meas dc offset_uv when i(vda)=i(vdb)
.meas dc offset_abs_uv param='abs(offset_uv)'

.end
