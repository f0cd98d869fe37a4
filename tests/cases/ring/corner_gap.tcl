# magic -dnull -noconsole -rcfile RC tests/cases/ring/corner_gap.tcl TILE.mag FLAT.mag
# flattens a built diffpair16_4row into FLAT.mag and erases its ring at the lower
# left corner, which leaves the left bar's tap 0.01 um above the bottom bar's

lassign [lrange $argv end-1 end] path flat
addpath leaf
foreach leaf [glob -directory leaf *.mag] {
    load $leaf
}
load $path

# renaming the flat cell to the name of a loaded cell fails, so it is named after its file
flatten [file rootname [file tail $flat]]
load [file rootname [file tail $flat]]
box -185i -1398i -85i -1348i
erase psubdiff,psubdiffcont,locali,viali,metal1
save $flat
quit -noprompt
