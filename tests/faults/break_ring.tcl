# deliberate test bug: deletes one ring strip halfway up the left side of a built
# tile, a gap of 0.45 um, narrower than one leaf pitch; the invariant checker must
# fail its ring rule
# tclsh tests/faults/break_ring.tcl build/tiles/diffpair.mag

set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# strip instances by the offset of their transform, the first one keeps the leaf path
set strips {}
foreach index [lrange [lsearch -all -regexp $lines {^use [np]tap_strip }] 1 end] {
    set transform [lindex $lines [lsearch -start $index -regexp $lines {^transform }]]
    lappend strips [list $index [lindex $transform 3] [lindex $transform 6]]
}
if {[llength $strips] < 8} {
    puts stderr "break_ring: $path holds [llength $strips] ring strips"
    exit 1
}
set left [tcl::mathfunc::min {*}[lmap strip $strips {lindex $strip 1}]]
set side [lsort -integer -index 2 [lsearch -all -inline -index 1 $strips $left]]
set first [lindex $side [expr {[llength $side] / 2}] 0]
set last $first
while {[incr last] < [llength $lines] && ![regexp {^(use |<< )} [lindex $lines $last]]} {}
set lines [lreplace $lines $first [expr {$last - 1}]]

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "removed lines [expr {$first + 1}] to $last of $path"
