# the dummy and centroid rules, on placed devices and the flat layers

namespace eval ::invariants {
    variable diffusion_layers {ndiff ndiffc pdiff pdiffc}
}

proc ::invariants::um {units} {
    format %.3f [expr {$units / 200.0}]
}

# claims written by the tiler as comment labels "lmt:KIND:VALUE"
proc ::invariants::claims {labels} {
    set claims {}
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text
        if {$layer eq "comment" && [regexp {^lmt:([a-z]+)(?::(.*))?$} $text -> kind value]} {
            dict lappend claims $kind [list $value [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    return $claims
}

# mark each device unit, dummy or none from the claim points inside its gate
proc ::invariants::mark_devices {devices claims} {
    set marked {}
    foreach device $devices {
        lassign [dict get $device rect] x1 y1 x2 y2
        set role none
        set letter ""
        foreach kind {unit dummy} {
            if {![dict exists $claims $kind]} {
                continue
            }
            foreach claim [dict get $claims $kind] {
                lassign $claim value x y
                if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                    set role $kind
                    set letter $value
                }
            }
        }
        lappend marked [dict merge $device [dict create role $role letter $letter]]
    }
    return $marked
}

# x spans of the rectangles of the named layers that reach height y
proc ::invariants::spans_at {layers names y} {
    set spans {}
    foreach layer $names {
        if {![dict exists $layers $layer]} {
            continue
        }
        foreach rect [dict get $layers $layer] {
            lassign $rect x1 y1 x2 y2
            if {$y >= $y1 && $y <= $y2} {
                lappend spans [list $x1 $x2]
            }
        }
    }
    return $spans
}

# true when the diffusion covers the horizontal segment x1..x2 at height y
proc ::invariants::diffusion_covers {layers y x1 x2} {
    variable diffusion_layers
    set reach $x1
    foreach span [lsort -integer -index 0 [spans_at $layers $diffusion_layers $y]] {
        lassign $span from to
        if {$from > $reach} {
            break
        }
        set reach [expr {max($reach, $to)}]
    }
    expr {$reach >= $x2}
}

# maximal runs of devices on one diffusion, each sorted left to right
proc ::invariants::runs {devices layers} {
    set rows {}
    foreach device $devices {
        lassign [dict get $device rect] x1 y1 x2 y2
        dict lappend rows "$y1 $y2" $device
    }
    set runs {}
    dict for {span row} $rows {
        lassign $span y1 y2
        set y [expr {($y1 + $y2) / 2}]
        set run {}
        foreach device [lsort -integer -index 1 [lmap device $row {list $device [lindex [dict get $device rect] 0]}]] {
            set device [lindex $device 0]
            if {[llength $run]} {
                set left [lindex [dict get [lindex $run end] rect] 2]
                set right [lindex [dict get $device rect] 0]
                if {![diffusion_covers $layers $y $left $right]} {
                    lappend runs $run
                    set run {}
                }
            }
            lappend run $device
        }
        lappend runs $run
    }
    return $runs
}

# the far edge of the diffusion that continues outward from x at height y; the gate
# layers count as diffusion, so an erased or partial gate does not end the column
proc ::invariants::diffusion_end {layers y x direction} {
    variable diffusion_layers
    set spans [spans_at $layers [list {*}$diffusion_layers nmos pmos] $y]
    set reach $x
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $spans {
            lassign $span from to
            if {$direction < 0 && $from < $reach && $to >= $reach} {
                set reach $from
                set moved 1
            } elseif {$direction > 0 && $to > $reach && $from <= $reach} {
                set reach $to
                set moved 1
            }
        }
    }
    return $reach
}

# nets of the columns of a run from left to right: each device holds the column that
# it shares with its left neighbour and one other, so the nets follow from the first
# device's two choices; {columns ""} or {"" reason}
proc ::invariants::run_columns {run} {
    set terms [lmap device $run {dict get $device terms}]
    set found {}
    set broken 0
    foreach start [lsort -unique [lindex $terms 0]] {
        set columns [list $start]
        set index 0
        foreach pair $terms {
            set at [lsearch -exact $pair [lindex $columns end]]
            if {$at < 0} {
                break
            }
            lappend columns [lindex $pair [expr {1 - $at}]]
            incr index
        }
        if {$index == [llength $terms]} {
            lappend found $columns
        } else {
            set broken [expr {max($broken, $index)}]
        }
    }
    if {[llength $found] == 1} {
        return [list [lindex $found 0] ""]
    }
    if {[llength $found] > 1} {
        return [list "" "the column nets alternate between [join [lindex $terms 0] { and }] along the whole run, so the outer columns cannot be placed"]
    }
    set left [lindex $terms [expr {$broken - 1}]]
    set right [lindex $terms $broken]
    list "" "devices $broken and [expr {$broken + 1}] from the left share no column net ([join $left {, }] against [join $right {, }])"
}

# faults of one end of a run: its claim, the diffusion past its gate, its gate and its
# outer column; side is -1 for the left end and 1 for the right end
proc ::invariants::end_faults {end neighbour side outer layers} {
    set faults {}
    switch -- [dict get $end role] {
        dummy {}
        unit { lappend faults "it is claimed as unit [dict get $end letter], where a dummy must be" }
        default { lappend faults "it carries no dummy claim" }
    }

    lassign [dict get $end rect] x1 y1 x2 y2
    lassign [dict get $neighbour rect] nx1 ny1 nx2 ny2
    set y [expr {($y1 + $y2) / 2}]
    if {$side < 0} {
        set shared [expr {$nx1 - $x2}]
        set length [expr {$x1 - [diffusion_end $layers $y $x1 -1]}]
    } else {
        set shared [expr {$x1 - $nx2}]
        set length [expr {[diffusion_end $layers $y $x2 1] - $x2}]
    }
    if {$length > $shared} {
        lappend faults "its diffusion runs [um $length] um past its gate, longer than the [um $shared] um column that it shares with its neighbour"
    }

    set body [dict get $end body]
    if {[dict get $end gate] ne $body} {
        lappend faults "its gate is on [dict get $end gate], not on the body net $body"
    }
    if {$outer ne "" && $outer ne $body} {
        lappend faults "its outer column is on $outer, not on the body net $body"
    }
    return $faults
}

# claim points that lie inside no device's gate
proc ::invariants::stray_claims {devices claims kind} {
    if {![dict exists $claims $kind]} {
        return {}
    }
    set stray {}
    foreach claim [dict get $claims $kind] {
        lassign $claim value x y
        set hit 0
        foreach device $devices {
            lassign [dict get $device rect] x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend stray [list $x $y]
        }
    }
    return $stray
}

proc ::invariants::checked_device {device} {
    set name [expr {[dict exists $device name] ? [dict get $device name] : "a device"}]
    foreach key {rect gate body terms role} {
        if {![dict exists $device $key]} {
            error "$name has no $key"
        }
    }
    checked_rect [dict get $device rect] $name
    if {[llength [dict get $device terms]] != 2} {
        error "$name has [llength [dict get $device terms]] diffusion terminals, not two"
    }
    return $device
}

# Every run of devices on one diffusion that holds a unit must end, at both ends, in a
# claimed dummy whose gate and outer column are on the body net, and its diffusion must
# stop within one column of that gate. check_cell passes no claims, so without them
# the claims that mark_devices last read are used.
proc ::invariants::dummy_rule {devices layers claims} {
    foreach device $devices {
        checked_device $device
    }

    set lines {}
    set faults 0
    set checked 0
    foreach run [runs $devices $layers] {
        set roles [lmap device $run {dict get $device role}]
        if {"unit" ni $roles} {
            continue
        }
        set letters [join [lmap device $run role $roles {
            switch -- $role unit {dict get $device letter} dummy {string cat D} default {string cat ?}
        }] ""]
        incr checked
        lassign [dict get [lindex $run 0] rect] x1 y1
        set text "run at y [um $y1], $letters:"
        set problems {}
        if {[llength $run] < 3} {
            foreach side {first last} {
                lappend problems "$side device: the run holds [llength $run] devices"
            }
        } else {
            lassign [run_columns $run] columns reason
            if {$reason ne ""} {
                lappend problems $reason
            }
            foreach side {first last} direction {-1 1} end [list [lindex $run 0] [lindex $run end]] \
                    neighbour [list [lindex $run 1] [lindex $run end-1]] \
                    outer [list [lindex $columns 0] [lindex $columns end]] {
                set found [end_faults $end $neighbour $direction $outer $layers]
                if {[llength $found]} {
                    lappend problems "$side device: [join $found {; }]"
                }
            }
        }
        if {[llength $problems]} {
            incr faults
            lappend lines "  $text FAIL, [join $problems {; }]"
        } else {
            lappend lines "  $text pass, both ends off on [dict get [lindex $run end] body], sharing [lindex $columns 1] and [lindex $columns end-1]"
        }
    }
    if {$checked == 0} {
        error "no run of matched units was found"
    }

    foreach point [stray_claims $devices $claims dummy] {
        lassign $point x y
        incr faults
        lappend lines "  dummy claim at [um $x] [um $y]: FAIL, it lies on no gate"
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}

# centre of the box over all units, doubled so that it stays an integer
proc ::invariants::doubled_array_centre {units} {
    set xs {}
    set ys {}
    foreach unit $units {
        lassign [dict get $unit rect] x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    list [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}] \
        [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]
}

# units classed by gate net and the unordered pair of diffusion nets, counted in the
# quadrants about the centre of all units; doubled coordinates keep the centre exact
proc ::invariants::centroid_rule {devices} {
    set units [claimed_units $devices device]
    lassign [doubled_array_centre $units] cx cy

    set classes {}
    foreach unit $units {
        lassign [dict get $unit rect] x1 y1 x2 y2
        set unit_dx [expr {$x1 + $x2 - $cx}]
        set unit_dy [expr {$y1 + $y2 - $cy}]
        if {$unit_dx == 0 || $unit_dy == 0} {
            error "the unit at [um $x1] [um $y1] lies on a centre line, so the array does not split into quadrants"
        }
        set class "[dict get $unit gate] [lsort [dict get $unit terms]]"
        set quadrant [expr {$unit_dx > 0 ? ($unit_dy > 0 ? "q1" : "q4") : ($unit_dy > 0 ? "q2" : "q3")}]
        if {![dict exists $classes $class]} {
            dict set classes $class {q1 0 q2 0 q3 0 q4 0 dx 0 dy 0 count 0}
        }
        dict with classes $class {
            incr $quadrant
            incr dx $unit_dx
            incr dy $unit_dy
            incr count
        }
    }

    set lines [list [format "  %-6s %-10s %3s %3s %3s %3s %9s %9s" gate diffusion q1 q2 q3 q4 dx_um dy_um]]
    set faults 0
    dict for {class counts} $classes {
        dict with counts {}
        set offset_x [expr {$dx / (2.0 * $count * 200)}]
        set offset_y [expr {$dy / (2.0 * $count * 200)}]
        set equal [expr {$q1 == $q2 && $q2 == $q3 && $q3 == $q4}]
        set verdict [expr {$equal && $dx == 0 && $dy == 0 ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            incr faults
        }
        lappend lines [format "  %-6s %-10s %3d %3d %3d %3d %9.3f %9.3f  %s" [lindex $class 0] \
            [join [lrange $class 1 end] ,] $q1 $q2 $q3 $q4 $offset_x $offset_y $verdict]
    }
    if {[dict size $classes] < 2} {
        incr faults
        lappend lines "  only [dict size $classes] device class, a matched array needs two"
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}

# capacitor arrays

# centre of a device's shape, doubled so that it stays an integer
proc ::invariants::doubled_centre {device} {
    lassign [dict get $device rect] x1 y1 x2 y2
    list [expr {$x1 + $x2}] [expr {$y1 + $y2}]
}

proc ::invariants::claimed_units {devices {kind capacitor}} {
    set units {}
    foreach device $devices {
        if {[dict get $device role] eq "unit"} {
            lappend units $device
        }
    }
    if {[llength $units] == 0} {
        error "no claimed unit lies on a $kind"
    }
    return $units
}

# first doubled centre, count and doubled pitch of the unit centres along one axis
proc ::invariants::unit_pitch {centres lines} {
    set values [lsort -integer -unique $centres]
    if {[llength $values] < 2} {
        error "the units stand in one of the array's $lines, so the array has no pitch"
    }
    set steps [lsort -integer -unique [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {$high - $low}
    }]]
    if {[llength $steps] != 1} {
        set text [join [lmap step $steps {format %.3f [expr {$step / 400.0}]}] {, }]
        error "the unit $lines are not on one pitch (steps of $text um)"
    }
    list [lindex $values 0] [llength $values] [lindex $steps 0]
}

# D for a dummy, the claimed letter of a unit, ? for an unclaimed unit, - for an
# empty position and * for a crowded one
proc ::invariants::position_letter {found} {
    switch [llength $found] {
        0 { return - }
        1 { }
        default { return * }
    }
    set device [lindex $found 0]
    lassign [dict get $device plates] top bottom
    if {$top eq $bottom} {
        return D
    }
    if {[dict get $device role] eq "unit"} {
        return [dict get $device letter]
    }
    return ?
}

proc ::invariants::outer_fault {found} {
    if {[llength $found] == 0} {
        return "no dummy"
    }
    if {[llength $found] > 1} {
        return "[llength $found] capacitors, not one dummy"
    }
    lassign [dict get [lindex $found 0] plates] top bottom
    if {$top ne $bottom} {
        return "a capacitor with plates on $top and $bottom, not a dummy"
    }
    return ""
}

# Positions are counted on the unit pitch from the lowest and leftmost unit, so
# column -1 and row -1 are the ring. A strip dummy is narrower than a unit, and its
# plate centre still falls inside its ring position.
proc ::invariants::cap_dummy_rule {devices} {
    set units [claimed_units $devices]
    lassign [unit_pitch [lmap unit $units {lindex [doubled_centre $unit] 0}] columns] x0 columns pitch_x
    lassign [unit_pitch [lmap unit $units {lindex [doubled_centre $unit] 1}] rows] y0 rows pitch_y

    set slots {}
    foreach device $devices {
        lassign [doubled_centre $device] x y
        set column [expr {($x - $x0 + $pitch_x / 2) / $pitch_x}]
        set row [expr {($y - $y0 + $pitch_y / 2) / $pitch_y}]
        dict lappend slots "$column $row" $device
    }

    # rows top first, columns left first, then the corners
    set checks {}
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set positions {}
        for {set column -1} {$column <= $columns} {incr column} {
            lappend positions [list $column $row]
        }
        set y [format %.3f [expr {($y0 + $row * $pitch_y) / 400.0}]]
        lappend checks "row at y $y" $positions [list "left end" [lindex $positions 0] "right end" [lindex $positions end]]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set positions {}
        for {set row $rows} {$row >= -1} {incr row -1} {
            lappend positions [list $column $row]
        }
        set x [format %.3f [expr {($x0 + $column * $pitch_x) / 400.0}]]
        lappend checks "column at x $x" $positions [list "top end" [lindex $positions 0] "bottom end" [lindex $positions end]]
    }
    set corners [list "upper left" [list -1 $rows] "upper right" [list $columns $rows] \
        "lower left" {-1 -1} "lower right" [list $columns -1]]
    lappend checks corners [dict values $corners] $corners

    set lines {}
    set faults 0
    foreach {title positions ends} $checks {
        set letters [join [lmap position $positions {
            position_letter [expr {[dict exists $slots $position] ? [dict get $slots $position] : {}}]
        }] ""]
        set problems {}
        set nets {}
        foreach {end position} $ends {
            set found [expr {[dict exists $slots $position] ? [dict get $slots $position] : {}}]
            set fault [outer_fault $found]
            if {$fault ne ""} {
                lappend problems "$end: $fault"
            } else {
                lappend nets [lindex [dict get [lindex $found 0] plates] 0]
            }
        }
        if {[llength $problems]} {
            incr faults
            lappend lines "  $title, $letters: FAIL, [join $problems {; }]"
        } else {
            lappend lines "  $title, $letters: pass, dummies on [join [lsort -unique $nets] {, }]"
        }
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}

# the two groups that the match claims name, the first net of every claim and the second
proc ::invariants::claimed_groups {claims} {
    if {![dict exists $claims match]} {
        error "the cell claims no matched nets, so its groups are unknown"
    }
    set first {}
    set second {}
    foreach claim [dict get $claims match] {
        lassign [split [lindex $claim 0] :] one other
        lappend first $one
        lappend second $other
    }
    set groups [list [lsort $first] [lsort $second]]
    set nets [concat {*}$groups]
    if {[llength $first] != 2 || [llength [lsort -unique $nets]] != 4} {
        error "the match claims name the groups {[join [lindex $groups 0] {, }]} and {[join [lindex $groups 1] {, }]}, not two pairs of plate nets"
    }
    return $groups
}

# units classed by the unordered pair of their extracted plate nets; the claimed
# letters only show which group each is meant to be
proc ::invariants::cap_centroid_rule {devices claims} {
    set groups [claimed_groups $claims]
    set units [claimed_units $devices]
    lassign [doubled_array_centre $units] cx cy

    set tallies [lrepeat 2 {q1 0 q2 0 q3 0 q4 0 dx 0 dy 0 count 0 letters {}}]
    set unclassified {}
    foreach unit $units {
        lassign [doubled_centre $unit] x y
        set unit_dx [expr {$x - $cx}]
        set unit_dy [expr {$y - $cy}]
        lassign [dict get $unit rect] x1 y1
        if {$unit_dx == 0 || $unit_dy == 0} {
            error "the unit at [um $x1] [um $y1] lies on a centre line, so the array does not split into quadrants"
        }
        set plates [dict get $unit plates]
        set index [lsearch -exact $groups [lsort $plates]]
        if {$index < 0} {
            lappend unclassified "  unit [dict get $unit letter] at [um $x1] [um $y1]: plates on [join $plates { and }] match neither group, unclassified"
            continue
        }
        set quadrant [expr {$unit_dx > 0 ? ($unit_dy > 0 ? "q1" : "q4") : ($unit_dy > 0 ? "q2" : "q3")}]
        set tally [lindex $tallies $index]
        dict with tally {
            incr $quadrant
            incr dx $unit_dx
            incr dy $unit_dy
            incr count
            lappend letters [dict get $unit letter]
        }
        lset tallies $index $tally
    }

    set lines [list [format "  %-16s %-7s %3s %3s %3s %3s %9s %9s" plates claimed q1 q2 q3 q4 dx_um dy_um]]
    set faults 0
    set claimed [lmap tally $tallies {lsort -unique [dict get $tally letters]}]
    foreach group $groups tally $tallies named $claimed other [lreverse $claimed] {
        dict with tally {}
        if {$count == 0} {
            incr faults
            lappend lines [format "  %-16s no claimed unit  FAIL" [join $group ,]]
            continue
        }
        set offset_x [expr {$dx / (2.0 * $count * 200)}]
        set offset_y [expr {$dy / (2.0 * $count * 200)}]
        set equal [expr {$q1 == $q2 && $q2 == $q3 && $q3 == $q4}]
        set distinct [expr {[llength $named] == 1 && [lindex $named 0] ni $other}]
        set verdict [expr {$equal && $dx == 0 && $dy == 0 && $distinct ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {
            incr faults
        }
        lappend lines [format "  %-16s %-7s %3d %3d %3d %3d %9.3f %9.3f  %s" [join $group ,] \
            [join $named ,] $q1 $q2 $q3 $q4 $offset_x $offset_y $verdict]
    }
    if {[llength $unclassified]} {
        incr faults
        lappend lines {*}$unclassified
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}
