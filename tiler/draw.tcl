# magic drawing for the planned tiles; coordinates are internal units (5 nm)
# the device leaves put their contact columns at x 0 and 180, column metal up to y 399,
# the gate pad metal from 426 to 500 and the abutment box from -60 to 540

namespace eval ::tiler {
    variable pitch 180
    variable track_pitch 120
    variable track_width 60
    variable via 52
    variable strip 90
    variable ring_margin 100
    variable grid 30
}

proc ::tiler::rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]i [expr {min($y1, $y2)}]i \
        [expr {max($x1, $x2)}]i [expr {max($y1, $y2)}]i
    paint $layer
}

proc ::tiler::place {leaf x y {flip 0}} {
    variable grid
    if {$x % $grid || $y % $grid} {
        error "tile: grid: $leaf placed at $x $y, off the placement grid of $grid internal units"
    }
    box 0 0 0 0
    if {$flip} {
        getcell $leaf v child 0 0 parent ${x}i ${y}i
    } else {
        getcell $leaf child 0 0 parent ${x}i ${y}i
    }
}

proc ::tiler::on_grid {value} {
    variable grid
    expr {int(floor($value / $grid)) * $grid}
}

proc ::tiler::via1 {x y} {
    variable via
    set h [expr {$via / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc ::tiler::comment {text x y} {
    box [expr {$x - 2}]i [expr {$y - 2}]i [expr {$x + 2}]i [expr {$y + 2}]i
    paint comment
    label $text c comment
}

proc ::tiler::port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    port make $index
    port use signal
    port class inout
}

# track order from each row outward; the bottom order is the point image of the top
proc ::tiler::pair_tracks {} {
    return [dict create \
        top {s da db ga gb} bottom {s db da gb ga} \
        left {s da ga} right {s db gb}]
}

proc ::tiler::draw_pair {plan} {
    variable pitch
    variable track_pitch
    variable track_width

    set n [dict get $plan nunits]
    set rows [dict get $plan rows]
    set bands [expr {[llength $rows] / 2}]
    set tracks [pair_tracks]
    set band_pitch [expr {21 * $track_pitch}]
    set half_track [expr {$track_width / 2}]

    # leaf rows, top row of each band as drawn and the bottom one flipped
    set unit_at {}
    foreach unit [dict get $plan units] {
        dict set unit_at [dict get $unit row],[dict get $unit col] [dict get $unit letter]
    }
    for {set b 0} {$b < $bands} {incr b} {
        set base [expr {-$b * $band_pitch}]
        foreach flip {0 1} {
            set y [expr {$flip ? $base - 120 : $base}]
            place [dict get $plan dummy] 0 $y $flip
            for {set k 0} {$k < $n} {incr k} {
                place [dict get $plan leaf] [expr {($k + 1) * $pitch}] $y $flip
            }
            place [dict get $plan dummy] [expr {($n + 1) * $pitch}] $y $flip
        }
    }

    # side connector positions, mirrored about the array centre
    set left_edge -26
    set right_edge [expr {($n + 1) * $pitch + 206}]
    set connector {}
    foreach net [dict get $tracks left] j {0 1 2} {
        dict lappend connector $net [expr {$left_edge - 86 - $track_pitch * $j}]
    }
    foreach net [dict get $tracks right] j {0 1 2} {
        dict lappend connector $net [expr {$right_edge + 86 + $track_pitch * $j}]
    }
    set xs {}
    dict for {net list} $connector { lappend xs {*}$list }
    set track_x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
    set track_x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]

    # tracks and drops
    set track_ys {}
    for {set b 0} {$b < $bands} {incr b} {
        set base [expr {-$b * $band_pitch}]
        set top_columns [lindex [dict get $plan columns] [expr {2 * $b}]]
        set bottom_columns [lindex [dict get $plan columns] [expr {2 * $b + 1}]]
        set ty {}
        foreach net [dict get $tracks top] k {0 1 2 3 4} {
            set y [expr {$base + 620 + $track_pitch * $k}]
            dict set ty top,$net $y
            dict lappend track_ys $net $y
            rect metal2 $track_x1 [expr {$y - $half_track}] $track_x2 [expr {$y + $half_track}]
        }
        foreach net [dict get $tracks bottom] k {0 1 2 3 4} {
            set y [expr {$base - 740 - $track_pitch * $k}]
            dict set ty bottom,$net $y
            dict lappend track_ys $net $y
            rect metal2 $track_x1 [expr {$y - $half_track}] $track_x2 [expr {$y + $half_track}]
        }
        for {set c 0} {$c <= $n} {incr c} {
            set x [expr {($c + 1) * $pitch}]
            set y [dict get $ty top,[lindex $top_columns $c]]
            rect metal1 [expr {$x - 26}] [expr {$base + 399}] [expr {$x + 26}] [expr {$y + 32}]
            via1 $x $y
            set y [dict get $ty bottom,[lindex $bottom_columns $c]]
            rect metal1 [expr {$x - 26}] [expr {$base - 519}] [expr {$x + 26}] [expr {$y - 32}]
            via1 $x $y
        }
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {($k + 1) * $pitch + 90}]
            set gate g[string tolower [dict get $unit_at [expr {2 * $b}],$k]]
            set y [dict get $ty top,$gate]
            rect metal1 [expr {$x - 26}] [expr {$base + 426}] [expr {$x + 26}] [expr {$y + 32}]
            via1 $x $y
            set gate g[string tolower [dict get $unit_at [expr {2 * $b + 1}],$k]]
            set y [dict get $ty bottom,$gate]
            rect metal1 [expr {$x - 26}] [expr {$base - 546}] [expr {$x + 26}] [expr {$y - 32}]
            via1 $x $y
        }
    }

    # side connectors joining every track of a net
    dict for {net list} $connector {
        set ys [dict get $track_ys $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 40}]
        foreach x $list {
            rect metal1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
            foreach y $ys { via1 $x $y }
        }
    }

    # ports at the left ends of the first band's upper tracks and, for the b nets,
    # at the point images of those places on the last band's lower tracks
    set last [expr {-($bands - 1) * $band_pitch}]
    set top_y [expr {620 + $track_pitch * 4 + $half_track}]
    set bottom_y [expr {$last - 740 - $track_pitch * 4 - $half_track}]
    foreach net {da db ga gb s} index {1 2 3 4 5} {
        if {$net in {db gb}} {
            set y [expr {$last - 740 - $track_pitch * [lsearch [dict get $tracks bottom] $net]}]
            set x [expr {$track_x2 - 60}]
        } else {
            set y [expr {620 + $track_pitch * [lsearch [dict get $tracks top] $net]}]
            set x $track_x1
        }
        port_label $net metal2 $x [expr {$y - $half_track}] \
            [expr {$x + 60}] [expr {$y + $half_track}] $index
    }

    # claims for the invariant checker
    set centre_x [expr {($n + 2) * $pitch / 2}]
    set centre_y [expr {-60 - ($bands - 1) * $band_pitch / 2}]
    comment "lmt:class:pair" $centre_x $centre_y
    foreach pair [dict get $plan matched] {
        comment "lmt:match:[join $pair :]" $centre_x $centre_y
    }
    foreach unit [dict get $plan units] {
        set r [dict get $unit row]
        set b [expr {$r / 2}]
        set y [expr {-$b * $band_pitch + ($r % 2 ? -320 : 200)}]
        comment "lmt:unit:[dict get $unit letter]" \
            [expr {([dict get $unit col] + 1) * $pitch + 90}] $y
    }
    foreach dummy [dict get $plan dummies] {
        set r [dict get $dummy row]
        set b [expr {$r / 2}]
        set y [expr {-$b * $band_pitch + ($r % 2 ? -320 : 200)}]
        set x [expr {[dict get $dummy side] eq "left" ? 90 : ($n + 1) * $pitch + 90}]
        comment "lmt:dummy" $x $y
    }

    return [list $track_x1 $bottom_y $track_x2 $top_y]
}

# closed ring of tap strips around a box, centred on it
proc ::tiler::draw_ring {type bounds} {
    variable strip
    variable ring_margin
    if {$type ne "p"} {
        error "tile ring: type: only -type p is drawn at this release"
    }
    lassign $bounds x1 y1 x2 y2
    set step [expr {2 * $strip}]
    set width [expr {int(ceil(double($x2 - $x1 + 2 * $ring_margin) / $step)) * $step}]
    set height [expr {int(ceil(double($y2 - $y1 + 2 * $ring_margin) / $step)) * $step}]
    set left [on_grid [expr {($x1 + $x2 - $width) / 2.0}]]
    set bottom [on_grid [expr {($y1 + $y2 - $height) / 2.0}]]
    set right [expr {$left + $width}]
    set top [expr {$bottom + $height}]
    for {set x [expr {$left - $strip}]} {$x <= $right} {incr x $strip} {
        place ptap_strip $x [expr {$bottom - $strip}]
        place ptap_strip $x $top
    }
    for {set y $bottom} {$y < $top} {incr y $strip} {
        place ptap_strip [expr {$left - $strip}] $y
        place ptap_strip $right $y
    }
    comment "lmt:ring:$type" [expr {$right + $strip / 2}] [expr {$top + $strip / 2}]

    # body port on a piece of top-level metal over the first strip
    set x [expr {$left - $strip}]
    rect metal1 $x $top [expr {$x + $strip}] [expr {$top + $strip}]
    port_label vss metal1 $x $top [expr {$x + $strip}] [expr {$top + $strip}] 6
    return [list [expr {$left - $strip}] [expr {$bottom - $strip}] \
                 [expr {$right + $strip}] [expr {$top + $strip}]]
}
