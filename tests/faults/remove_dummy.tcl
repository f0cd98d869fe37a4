# deliberate test bug: deletes one outer dummy from a built tile, so that a row of
# matched units ends on a unit; the invariant checker must fail its dummy rule
# tclsh tests/faults/remove_dummy.tcl build/tiles/diffpair.mag

set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# the second dummy instance, because the first one carries the leaf path for the others
set uses [lsearch -all -regexp $lines {^use nfet_dummy_}]
if {[llength $uses] < 2} {
    puts stderr "remove_dummy: $path holds [llength $uses] dummy instances"
    exit 1
}
set first [lindex $uses 1]
set last $first
while {[incr last] < [llength $lines] && ![regexp {^(use |<< )} [lindex $lines $last]]} {}
set lines [lreplace $lines $first [expr {$last - 1}]]

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "removed lines [expr {$first + 1}] to $last of $path"
