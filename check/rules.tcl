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

# true when the diffusion covers the horizontal segment x1..x2 at height y
proc ::invariants::diffusion_covers {layers y x1 x2} {
    variable diffusion_layers
    set spans {}
    foreach layer $diffusion_layers {
        if {![dict exists $layers $layer]} {
            continue
        }
        foreach rect [dict get $layers $layer] {
            lassign $rect rx1 ry1 rx2 ry2
            if {$y >= $ry1 && $y <= $ry2} {
                lappend spans [list $rx1 $rx2]
            }
        }
    }
    set reach $x1
    foreach span [lsort -integer -index 0 $spans] {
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

# the column of a dummy that is not on the body net
proc ::invariants::inner_column {device} {
    set terms [dict get $device terms]
    lindex $terms [expr {1 - [lsearch $terms [dict get $device body]]}]
}

# an end of a run must be off, on the body net, and share its other column
proc ::invariants::dummy_fault {end neighbour} {
    set body [dict get $end body]
    if {[dict get $end gate] ne $body} {
        return "its gate is on [dict get $end gate], not on the body net $body"
    }
    set terms [dict get $end terms]
    if {$body ni $terms} {
        return "no column is on the body net $body ([join $terms {, }])"
    }
    set inner [inner_column $end]
    if {$inner ni [dict get $neighbour terms]} {
        return "its inner column $inner is not a column of its neighbour"
    }
    return ""
}

proc ::invariants::dummy_rule {devices layers} {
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
        foreach side {first last} end [list [lindex $run 0] [lindex $run end]] \
                neighbour [list [lindex $run 1] [lindex $run end-1]] {
            if {[llength $run] < 3} {
                lappend problems "$side device: the run holds [llength $run] devices"
                continue
            }
            set fault [dummy_fault $end $neighbour]
            if {$fault ne ""} {
                lappend problems "$side device: $fault"
            }
        }
        if {[llength $problems]} {
            incr faults
            lappend lines "  $text FAIL, [join $problems {; }]"
        } else {
            set last [lindex $run end]
            lappend lines "  $text pass, both ends off on [dict get $last body], sharing [inner_column [lindex $run 0]] and [inner_column $last]"
        }
    }
    if {$checked == 0} {
        error "no run of matched units was found"
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}

# units classed by gate net and the unordered pair of diffusion nets, counted in the
# quadrants about the centre of all units; doubled coordinates keep the centre exact
proc ::invariants::centroid_rule {devices} {
    set units {}
    foreach device $devices {
        if {[dict get $device role] eq "unit"} {
            lappend units $device
        }
    }
    if {[llength $units] == 0} {
        error "no claimed unit lies on a device"
    }
    set xs {}
    set ys {}
    foreach unit $units {
        lassign [dict get $unit rect] x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set cx [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set cy [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]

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
