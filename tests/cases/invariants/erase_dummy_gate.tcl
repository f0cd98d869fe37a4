# magic -dnull -noconsole -rcfile RC tests/cases/invariants/erase_dummy_gate.tcl build/tiles/mirror10.mag OUT.mag
# flattens a built mirror10 and turns the gate of its lower left dummy into diffusion,
# which shorts the dummy's outer column (vss) to its inner column (ref)

set source [lindex $argv end-1]
set target [lindex $argv end]
set cell [file rootname [file tail $target]]

addpath leaf
foreach leaf [glob -directory leaf *.mag] {
    load $leaf
}
load $source
flatten $cell
load $cell

box 40i 0i 1640i 400i
select area nmos
set found [lindex [what -list] 0]
select clear
if {"nmos" ni $found} {
    puts stderr "erase_dummy_gate: no nmos under the box 40 0 1640 400 of $source"
    exit 1
}
erase nmos
paint ndiff

set back [pwd]
cd [file dirname $target]
save $cell
cd $back
quit -noprompt
