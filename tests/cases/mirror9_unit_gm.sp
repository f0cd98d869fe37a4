mirror9 unit gm/Id at the operating point, for the bench's gm_id
* a lone unit of the tile's size at 2.5 uA, which each unit carries at 10 uA into the reference

Xdut ref out s vss mirror9
Vss vss 0 0
Vs s 0 0
Iref 0 ref 10u
Vout out 0 0.7

XU g g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Iu 0 g 2.5u

.control
op
let gm_id = @m.xu.msky130_fd_pr__nfet_01v8[gm] / @m.xu.msky130_fd_pr__nfet_01v8[id]
print gm_id
.endc

.end
