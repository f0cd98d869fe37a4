# deliberate test bug: exchanges two units of different groups that stand one above
# the other across the horizontal centre line of a built capacitor array, each leaf
# moving with the stubs that tie it to its tracks and with its unit claim; both groups
# keep their count, but the two quadrants on that side then hold three units of one
# group and one of the other, so the invariant checker must fail its centroid rule
# tclsh tests/faults/caparray_unequal_quadrants.tcl build/tiles/caparray.mag

proc refuse {text} {
    puts stderr "caparray_unequal_quadrants: $text"
    exit 1
}

set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

# top-cell stubs and tracks, unit claims and placed leaves
set layer ""
set rects {}
set units {}
set uses {}
set index -1
foreach line $lines {
    incr index
    if {[regexp {^<< (\S+) >>$} $line -> layer]} {
        continue
    }
    if {$layer in {metal2 metal4} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
        lappend rects [list $index $layer $x1 $y1 $x2 $y2]
    } elseif {[regexp {^rlabel comment (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ lmt:unit:(\S+)$} $line -> x1 y1 x2 y2 letter]} {
        lappend units [list $index [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $letter]
    } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
        set transform [list $index $a $b $c $d $e $f]
    } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
        lassign $transform at a b c d e f
        set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
        set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
        lappend uses [list $at [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
}
set xs [lsort -integer -unique [lmap unit $units {lindex $unit 1}]]
set ys [lsort -integer -unique [lmap unit $units {lindex $unit 2}]]
if {[llength $xs] < 2 || [llength $ys] < 2 || [llength $ys] % 2} {
    refuse "$path claims no array of units with an even number of rows"
}
set pitch_x [expr {[lindex $xs 1] - [lindex $xs 0]}]
set lower [lindex $ys [expr {[llength $ys] / 2 - 1}]]
set upper [lindex $ys [expr {[llength $ys] / 2}]]
set pitch_y [expr {$upper - $lower}]

proc unit_at {x y} {
    set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $::units $y] $x]
    if {[llength $found] != 1} {
        refuse "[llength $found] unit claims at $x $y"
    }
    lindex $found 0
}

# the one metal 2 and the one metal 4 stub inside a unit's position
proc stubs {x y} {
    set half_x [expr {$::pitch_x / 2}]
    set half_y [expr {$::pitch_y / 2}]
    set found {}
    foreach rect $::rects {
        lassign $rect index layer x1 y1 x2 y2
        if {$x1 >= $x - $half_x && $x2 <= $x + $half_x && $y1 >= $y - $half_y && $y2 <= $y + $half_y} {
            lappend found $rect
        }
    }
    if {[lsort [lmap rect $found {lindex $rect 1}]] ne {metal2 metal4}} {
        refuse "the unit at $x $y has stubs on [join [lmap rect $found {lindex $rect 1}] {, }], not one on metal2 and one on metal4"
    }
    return $found
}

proc leaf_at {x y} {
    set found {}
    foreach use $::uses {
        lassign $use index x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        refuse "[llength $found] leaves hold the unit at $x $y"
    }
    lindex $found 0
}

proc shifted {rect dy} {
    lassign $rect index layer x1 y1 x2 y2
    list $index $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

# a moved stub must end on a track of its own layer, or the unit would float
proc reaches {stub others} {
    lassign $stub -> layer x1 y1 x2 y2
    foreach rect $others {
        lassign $rect -> other ox1 oy1 ox2 oy2
        if {$other eq $layer && ($oy1 == $y2 || $oy2 == $y1) && $ox1 <= $x1 && $ox2 >= $x2} {
            return 1
        }
    }
    return 0
}

# the first column whose two centre units differ and whose tracks reach both moved stubs
set chosen ""
foreach x $xs {
    set above [unit_at $x $upper]
    set below [unit_at $x $lower]
    if {[lindex $above 3] eq [lindex $below 3]} {
        continue
    }
    set moved [concat [lmap rect [stubs $x $upper] {shifted $rect -$pitch_y}] \
        [lmap rect [stubs $x $lower] {shifted $rect $pitch_y}]]
    set indices [lmap rect $moved {lindex $rect 0}]
    set others [lmap rect $rects {expr {[lindex $rect 0] in $indices ? [continue] : $rect}}]
    set ok 1
    foreach stub $moved {
        if {![reaches $stub $others]} {
            set ok 0
        }
    }
    if {$ok} {
        set chosen [list $x $above $below $moved]
        break
    }
}
if {$chosen eq ""} {
    refuse "no column of $path has two centre units of different groups whose tracks reach the other position"
}
lassign $chosen x above below moved

# leaves, stubs and claims change places
foreach {y dy} [list $upper -$pitch_y $lower $pitch_y] {
    set index [leaf_at $x $y]
    lassign [lindex $lines $index] word a b c d e f
    lset lines $index "transform $a $b $c $d $e [expr {$f + $dy}]"
}
foreach stub $moved {
    lassign $stub index -> x1 y1 x2 y2
    lset lines $index "rect $x1 $y1 $x2 $y2"
}
foreach unit [list $above $below] other [list $below $above] {
    set index [lindex $unit 0]
    lset lines $index [regsub {lmt:unit:\S+$} [lindex $lines $index] "lmt:unit:[lindex $other 3]"]
}

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "exchanged the units [lindex $above 3] at $x $upper and [lindex $below 3] at $x $lower of $path"
