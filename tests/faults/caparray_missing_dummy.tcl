# deliberate test bug: deletes one dummy from the ring of a built capacitor array,
# so that one outer position is empty; the invariant checker must fail its dummy rule
# tclsh tests/faults/caparray_missing_dummy.tcl build/tiles/caparray.mag

set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# the second instance of a dummy leaf, because the first one carries the leaf path
set uses [lsearch -all -regexp $lines {^use mim_dummy_}]
set seen {}
set first ""
foreach index $uses {
    set leaf [lindex [lindex $lines $index] 1]
    if {$leaf in $seen} {
        set first $index
        break
    }
    lappend seen $leaf
}
if {$first eq ""} {
    puts stderr "caparray_missing_dummy: $path holds [llength $uses] dummy instances, none a second of its leaf"
    exit 1
}
set last $first
while {[incr last] < [llength $lines] && ![regexp {^(use |<< )} [lindex $lines $last]]} {}
set lines [lreplace $lines $first [expr {$last - 1}]]

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "removed lines [expr {$first + 1}] to $last of $path"
