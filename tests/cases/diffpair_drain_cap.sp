diffpair drain capacitance of da at 0.6 V with every other port held
Xdut da db ga gb s vss diffpair
Vss vss 0 0
Vda da 0 dc 0.6 ac 1
Vdb db 0 0.6
Vga ga 0 0
Vgb gb 0 0
Vs s 0 0

.control
ac lin 1 1meg 1meg
let cda_ff = -imag(i(vda)) / (2 * pi * 1e6) * 1e15
print cda_ff
.endc

.end
