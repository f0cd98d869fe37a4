# magic drawing for the planned tiles; coordinates are internal units (5 nm)

namespace eval ::tiler {
    variable grid 30                ;# placement grid of every leaf, 0.15 um
    variable column_half 26         ;# half width of a contact column's metal 1
    variable via1 52                ;# via1 contact with its metal enclosure
    variable via2 56                ;# via2 contact with its metal enclosure
    variable track_half 28          ;# half width of a metal 2 track, wide enough for via2
    variable strap_half 35          ;# half width of a metal 3 strap
    variable strap_pitch 130        ;# metal 3 strap to strap, 0.3 um apart
    variable strap_end 34           ;# strap end beyond a via2 centre, for met3.4
    variable band_height 1170       ;# two facing rows and their gate channel
    variable band_gap 120           ;# field between the diffusions of neighbouring bands
    variable strip 90               ;# ring width, one ptap_strip
    variable ring_side 90           ;# dummy outer column centre to ring, keeps diff/tap.3
    variable ring_end 60            ;# row diffusion edge to ring, keeps diff/tap.3
    variable boundary_margin 63     ;# p ring tap to boundary: psdm grows 0.125 um, plus half of psd.1
    variable well_enclosure 36      ;# n-well beyond an n ring's tap, diff/tap.10
    variable well_margin 163        ;# n ring tap to boundary: the n-well, plus half of nwell.2a
}

# what each ring type is drawn with
namespace eval ::tiler {
    variable rings {
        p {strip ptap_strip tap psubdiff}
        n {strip ntap_strip tap nsubdiff}
    }
}

# source and drain tracks over each row and gate tracks over its pads, as centres in
# leaf y for a row placed as drawn (up) and for its flipped partner (down), and the
# strap slots of each net; a pair's flipped row is the point image with a and b
# exchanged, and a mirror's rows are mirror images of each other
namespace eval ::tiler {
    variable routing {
        pair {
            up {s 364 da 280 db 196} gate_up {ga 452 gb 536}
            down {s 364 db 280 da 196} gate_down {gb 452 ga 536}
            straps {da 1 db -1 ga 2 gb -2 s 0}
        }
        mirror {
            up {s 364 ref 280 out 196} gate_up {ref 452}
            down {s 364 ref 280 out 196} gate_down {ref 452}
            straps {ref {1 -1} out {2 -2} s 0}
        }
    }
}

# pitch and gate centre of a unit leaf, read from its file
proc ::tiler::leaf_geometry {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $text -> x1 x2]} {
        error "tile: leaf: $path has no FIXED_BBOX"
    }
    if {![regexp {<< [np]mos >>\nrect (-?\d+) -?\d+ (-?\d+) -?\d+\n<<} $text -> gate1 gate2]} {
        error "tile: leaf: $path has no single gate rectangle"
    }
    list [expr {$x2 - $x1}] [expr {($gate1 + $gate2) / 2}]
}

proc ::tiler::rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]i [expr {min($y1, $y2)}]i \
        [expr {max($x1, $x2)}]i [expr {max($y1, $y2)}]i
    paint $layer
}

proc ::tiler::place {leaf x y {orientation ""}} {
    variable grid
    if {$x % $grid || $y % $grid} {
        error "tile: grid: $leaf placed at $x $y, off the placement grid of $grid internal units"
    }
    box 0 0 0 0
    getcell $leaf {*}$orientation child 0 0 parent ${x}i ${y}i
}

proc ::tiler::on_grid {value rounding} {
    variable grid
    set steps [expr {double($value) / $grid}]
    expr {int($rounding eq "up" ? ceil($steps) : floor($steps)) * $grid}
}

proc ::tiler::via {layer size x y} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# parent y of a leaf y in row r: even rows are flipped, odd rows are drawn as is
proc ::tiler::row_y {r leaf_y} {
    variable band_height
    variable band_gap
    set base [expr {-($r / 2) * ($band_height + $band_gap)}]
    if {$r % 2} {
        return [expr {$base + $leaf_y}]
    }
    return [expr {$base + $band_height - $leaf_y}]
}

# kind is "" for a source or drain track, gate_ for a gate track
proc ::tiler::track_y {tracks r net {kind ""}} {
    set table [dict get $tracks $kind[expr {$r % 2 ? "up" : "down"}]]
    row_y $r [dict get $table $net]
}

proc ::tiler::draw_array {plan} {
    variable column_half
    variable routing
    variable via1
    variable via2
    variable track_half
    variable strap_half
    variable strap_pitch
    variable strap_end
    variable ring_side
    variable ring_end

    set tracks [dict get $routing [dict get $plan class]]
    lassign [leaf_geometry [file join [dict get $plan leafdir] [dict get $plan leaf].mag]] pitch gate_x
    set n [dict get $plan nunits]
    set nrows [llength [dict get $plan rows]]
    set last [expr {($n + 2) * $pitch}]
    set centre_x [expr {$last / 2}]

    # leaves, right dummies mirrored so that their strapped column is outside
    for {set r 0} {$r < $nrows} {incr r} {
        set y [row_y $r 0]
        set flip [expr {$r % 2 ? "" : "v"}]
        place [dict get $plan dummy] 0 $y $flip
        for {set k 0} {$k < $n} {incr k} {
            place [dict get $plan leaf] [expr {($k + 1) * $pitch}] $y $flip
        }
        place [dict get $plan dummy] $last $y [expr {$r % 2 ? "h" : "180"}]
    }

    # metal 2 tracks, one set a row, all of one length
    set x1 [expr {-$track_half}]
    set x2 [expr {$last + $track_half}]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach kind {"" gate_} {
            foreach net [dict keys [dict get $tracks ${kind}up]] {
                set y [track_y $tracks $r $net $kind]
                rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
                dict lappend track_ys $net $y
            }
        }
    }

    # contact columns onto their tracks
    set columns [dict get $plan columns]
    for {set r 0} {$r < $nrows} {incr r} {
        set x $pitch
        foreach net [lindex $columns $r] {
            via via1 $via1 $x [track_y $tracks $r $net]
            incr x $pitch
        }
    }

    # gate pads onto the gate track of their device
    foreach unit [dict get $plan units] {
        set x [expr {([dict get $unit col] + 1) * $pitch + $gate_x}]
        via via1 $via1 $x [track_y $tracks [dict get $unit row] [dict get $unit gate] gate_]
    }

    # dummy outer columns to the ring
    for {set r 0} {$r < $nrows} {incr r} {
        set y1 [row_y $r 1]
        set y2 [row_y $r 399]
        rect metal1 [expr {-$ring_side}] $y1 [expr {-$column_half}] $y2
        rect metal1 [expr {$last + $column_half}] $y1 [expr {$last + $ring_side}] $y2
    }

    # metal 3 straps joining the tracks of each net, the port on its first strap
    set index 0
    dict for {net slots} [dict get $tracks straps] {
        set ys [lsort -unique -integer [dict get $track_ys $net]]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $strap_end}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $strap_end}]
        foreach slot $slots {
            set x [expr {$centre_x + $slot * $strap_pitch}]
            rect metal3 [expr {$x - $strap_half}] $y1 [expr {$x + $strap_half}] $y2
            foreach y $ys {
                via via2 $via2 $x $y
            }
        }
        set x [expr {$centre_x + [lindex $slots 0] * $strap_pitch}]
        port_label $net metal3 [expr {$x - $strap_half}] $y1 [expr {$x + $strap_half}] $y2 [incr index]
    }

    # claims for the invariant checker
    set top [row_y 0 0]
    set bottom [row_y [expr {$nrows - 1}] 0]
    set centre_y [expr {($top + $bottom) / 2}]
    comment "lmt:class:[dict get $plan class]" $centre_x $centre_y
    foreach pair [dict get $plan matched] {
        comment "lmt:match:[join $pair :]" $centre_x $centre_y
    }
    foreach net [dict get $plan self] {
        comment "lmt:self:$net" $centre_x $centre_y
    }
    foreach unit [dict get $plan units] {
        comment "lmt:unit:[dict get $unit letter]" \
            [expr {([dict get $unit col] + 1) * $pitch + $pitch / 2}] [row_y [dict get $unit row] 200]
    }
    foreach dummy [dict get $plan dummies] {
        set x [expr {[dict get $dummy side] eq "left" ? $pitch / 2 : $last - $pitch / 2}]
        comment "lmt:dummy" $x [row_y [dict get $dummy row] 200]
    }

    # inside edge of the ring
    list [expr {-$ring_side}] [expr {$bottom - $ring_end}] \
         [expr {$last + $ring_side}] [expr {$top + $ring_end}]
}

# a strip-wide band of tap from x1 to x2 (or y), whole strips first, then a filler
# without contact, which the strips' contacts serve
proc ::tiler::ring_side {type axis from to at} {
    variable strip
    variable rings
    set leaf [dict get $rings $type strip]
    set position $from
    while {$position + $strip <= $to} {
        if {$axis eq "x"} {
            place $leaf $position $at
        } else {
            place $leaf $at $position
        }
        incr position $strip
    }
    if {$position < $to} {
        foreach layer [list [dict get $rings $type tap] locali metal1] {
            if {$axis eq "x"} {
                rect $layer $position $at $to [expr {$at + $strip}]
            } else {
                rect $layer $at $position [expr {$at + $strip}] $to
            }
        }
    }
}

# closed ring of tap outside an inner box on the placement grid, on the body net; an n
# ring lies in an n-well that covers everything inside it; returns the boundary that
# lets two tiles abut
proc ::tiler::draw_ring {type inner body} {
    variable strip
    variable boundary_margin
    variable well_enclosure
    variable well_margin
    lassign $inner left bottom right top
    ring_side $type x [expr {$left - $strip}] [expr {$right + $strip}] [expr {$bottom - $strip}]
    ring_side $type x [expr {$left - $strip}] [expr {$right + $strip}] $top
    ring_side $type y $bottom $top [expr {$left - $strip}]
    ring_side $type y $bottom $top $right
    comment "lmt:ring:$type" [expr {$right + $strip / 2}] [expr {$top + $strip / 2}]
    set outer [list [expr {$left - $strip}] [expr {$bottom - $strip}] \
         [expr {$right + $strip}] [expr {$top + $strip}]]
    if {$type eq "n"} {
        lassign $outer x1 y1 x2 y2
        rect nwell [expr {$x1 - $well_enclosure}] [expr {$y1 - $well_enclosure}] \
            [expr {$x2 + $well_enclosure}] [expr {$y2 + $well_enclosure}]
    }

    # body port on a piece of top-level metal over the upper left corner
    set x [expr {$left - $strip}]
    rect metal1 $x $top [expr {$x + $strip}] [expr {$top + $strip}]
    port_label $body metal1 $x $top [expr {$x + $strip}] [expr {$top + $strip}] 6
    set margin [expr {$type eq "n" ? $well_margin : $boundary_margin}]
    lmap value $outer sign {-1 -1 1 1} {expr {$value + $sign * $margin}}
}
