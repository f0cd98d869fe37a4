caparray capacitance bench
* each group net is driven in turn with 1 V AC at 1 MHz while every other net, vss
* included, is held by its own 0 V source: -i/w of the driven source is the net's total
* capacitance, and i/w of a held source its coupling to the driven net

Xdut a_top a_bot b_top b_bot vss caparray

* signoff refuses a deck that never uses {vdd}, so the top plates sit there, as a charged
* boost capacitor's do. the kit mim and the extracted wiring are linear, so no figure moves
Vat a_top 0 dc {vdd} ac 0
Vab a_bot 0 dc 0 ac 0
Vbt b_top 0 dc {vdd} ac 0
Vbb b_bot 0 dc 0 ac 0
Vss vss 0 dc 0 ac 0

.control
* each ac run opens a plot of its own, read back below by its name
alter @vat[acmag] = 1
ac lin 1 1meg 1meg
set a_top_run = $curplot
alter @vat[acmag] = 0

alter @vab[acmag] = 1
ac lin 1 1meg 1meg
set a_bot_run = $curplot
alter @vab[acmag] = 0

alter @vbt[acmag] = 1
ac lin 1 1meg 1meg
set b_top_run = $curplot
alter @vbt[acmag] = 0

alter @vbb[acmag] = 1
ac lin 1 1meg 1meg
set b_bot_run = $curplot
alter @vbb[acmag] = 0

* totals and plates
let scale = 1e15 / (2 * pi * 1e6)
let ca_ff = -imag({$a_top_run}.i(vat)) * scale
let cb_ff = -imag({$b_top_run}.i(vbt)) * scale
let ca_plate_ff = imag({$a_top_run}.i(vab)) * scale
let cb_plate_ff = imag({$b_top_run}.i(vbb)) * scale

* wiring to vss and between the groups
let a_sub_ff = (imag({$a_top_run}.i(vss)) + imag({$a_bot_run}.i(vss))) * scale
let b_sub_ff = (imag({$b_top_run}.i(vss)) + imag({$b_bot_run}.i(vss))) * scale
let ab_top_ff = (imag({$a_top_run}.i(vbt)) + imag({$a_top_run}.i(vbb))) * scale
let ab_bot_ff = (imag({$a_bot_run}.i(vbt)) + imag({$a_bot_run}.i(vbb))) * scale
let ab_ff = ab_top_ff + ab_bot_ff

let ratio_pct = 100 * (cb_ff / ca_ff - 1)
let ratio_error_pct = abs(ratio_pct)
print ca_ff cb_ff ratio_pct ratio_error_pct ca_plate_ff cb_plate_ff a_sub_ff b_sub_ff ab_ff
.endc

.end
