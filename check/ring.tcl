# closed-ring rule on flattened rectangles in internal units (5 nm), plain Tcl without Magic

namespace eval ::invariants {
    namespace export ring_check ring_type_for

    # enclosed devices and the ring they need
    variable ring_table {
        nfet p
        pfet n
        mim p
    }

    # tap layers of each ring type
    variable ring_taps {
        p {psubdiff psubdiffcont}
        n {nsubdiff nsubdiffcont}
    }
}

proc ::invariants::ring_type_for {device} {
    variable ring_table
    if {![dict exists $ring_table $device]} {
        error "ring table has no row for device type \"$device\" (known: [join [dict keys $ring_table] {, }])"
    }
    dict get $ring_table $device
}

# four decimal integers with x1 < x2 and y1 < y2
proc ::invariants::rectangle {rect what} {
    if {![string is list $rect] || [llength $rect] != 4} {
        error "$what \"$rect\" is not four integers"
    }
    foreach value $rect {
        if {![regexp {^-?[0-9]+$} $value]} {
            error "$what \"$rect\" is not four integers"
        }
    }
    # scan reads 010 as ten where expr would read it as octal
    lassign [lmap value $rect {scan $value %d}] x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$what \"$rect\" is empty or reversed"
    }
    list $x1 $y1 $x2 $y2
}

proc ::invariants::ring_check {shapes devices type} {
    set inputs [ring_inputs $shapes $devices $type]
    set gates [dict get $inputs gates]
    set plane [ring_grid [dict get $inputs taps] $gates]
    lassign [ring_flood [dict get $plane grid] [dict get $plane width]] grid mask
    dict set plane grid $grid
    set reached [ring_reached $plane $gates]
    ring_verdict $type [dict get $inputs bits] $mask $reached [llength $gates] \
        [dict get $plane cells]
}

# tap rectangles tagged with the bits of their ring types, and the gates
proc ::invariants::ring_inputs {shapes devices type} {
    variable ring_taps
    if {![dict exists $ring_taps $type]} {
        error "ring type \"$type\" is not one of [join [dict keys $ring_taps] {, }]"
    }
    if {![string is list $shapes] || [llength $shapes] % 2} {
        error "shapes are not a dict of layer and rectangles"
    }

    # one bit for each ring type
    set bits {}
    set bit 1
    foreach ring [dict keys $ring_taps] {
        dict set bits $ring $bit
        set bit [expr {$bit * 2}]
    }

    # every rectangle is read, so a garbled shape on any layer fails
    set taps {}
    dict for {layer rects} $shapes {
        if {![string is list $rects]} {
            error "layer $layer does not hold a list of rectangles"
        }
        set layer_bits 0
        dict for {ring layers} $ring_taps {
            if {$layer in $layers} {
                set layer_bits [expr {$layer_bits | [dict get $bits $ring]}]
            }
        }
        foreach rect $rects {
            set rect [rectangle $rect "$layer rectangle"]
            if {$layer_bits} {
                lappend taps [list $layer_bits {*}$rect]
            }
        }
    }
    if {[llength $taps] == 0} {
        set names [concat {*}[dict values $ring_taps]]
        error "no tap shape on any of [join $names {, }], so no ring can be judged"
    }

    # gates
    if {![string is list $devices] || [llength $devices] == 0} {
        error "no device to enclose"
    }
    set gates {}
    foreach device $devices {
        if {![string is list $device] || [llength $device] != 5} {
            error "device \"$device\" is not a type and four integers"
        }
        set kind [lindex $device 0]
        ring_type_for $kind
        lappend gates [rectangle [lrange $device 1 end] "$kind gate"]
    }
    dict create bits $bits taps $taps gates $gates
}

# The cell edges are the distinct edges of every tap, so each cell lies wholly
# inside or outside each tap, and a gap of one internal unit is a column of free
# cells. A free frame one unit wide surrounds the taps and gates, and a wall of
# cells (-2) around that spares the flood a bounds check.
proc ::invariants::ring_grid {taps gates} {
    set xs {}
    set ys {}
    foreach tap $taps {
        lassign $tap tap_bits x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set left [tcl::mathfunc::min {*}$xs {*}[lmap gate $gates {lindex $gate 0}]]
    set bottom [tcl::mathfunc::min {*}$ys {*}[lmap gate $gates {lindex $gate 1}]]
    set right [tcl::mathfunc::max {*}$xs {*}[lmap gate $gates {lindex $gate 2}]]
    set top [tcl::mathfunc::max {*}$ys {*}[lmap gate $gates {lindex $gate 3}]]
    set xs [lsort -integer -unique [list [expr {$left - 1}] {*}$xs [expr {$right + 1}]]]
    set ys [lsort -integer -unique [list [expr {$bottom - 1}] {*}$ys [expr {$top + 1}]]]

    # column c spans xs(c-1) to xs(c), and likewise row r
    set width [expr {[llength $xs] + 1}]
    set height [expr {[llength $ys] + 1}]
    set grid [lrepeat [expr {$width * $height}] 0]
    set last_row [expr {($height - 1) * $width}]
    for {set c 0} {$c < $width} {incr c} {
        lset grid $c -2
        lset grid [expr {$last_row + $c}] -2
    }
    for {set r 1} {$r < $height - 1} {incr r} {
        lset grid [expr {$r * $width}] -2
        lset grid [expr {$r * $width + $width - 1}] -2
    }
    set plane [dict create xs $xs ys $ys width $width \
        cells [expr {([llength $xs] - 1) * ([llength $ys] - 1)}]]

    # taps mark their cells with their bits
    foreach tap $taps {
        lassign $tap tap_bits x1 y1 x2 y2
        lassign [cell_span $plane $x1 $y1 $x2 $y2] c1 r1 c2 r2
        for {set r $r1} {$r <= $r2} {incr r} {
            set base [expr {$r * $width}]
            for {set i [expr {$base + $c1}]} {$i <= $base + $c2} {incr i} {
                lset grid $i [expr {[lindex $grid $i] | $tap_bits}]
            }
        }
    }
    dict set plane grid $grid
}

# first and last column and row of the cells that share area with a rectangle,
# found from the cells holding its lower left and upper right unit squares
proc ::invariants::cell_span {plane x1 y1 x2 y2} {
    set xs [dict get $plane xs]
    set ys [dict get $plane ys]
    list [expr {[lsearch -sorted -integer -bisect $xs $x1] + 1}] \
         [expr {[lsearch -sorted -integer -bisect $ys $y1] + 1}] \
         [expr {[lsearch -sorted -integer -bisect $xs [expr {$x2 - 1}]] + 1}] \
         [expr {[lsearch -sorted -integer -bisect $ys [expr {$y2 - 1}]] + 1}]
}

# 4-connected flood from the frame: free cells met become -1, and taps met add
# their bits to the mask; {grid mask}
proc ::invariants::ring_flood {grid width} {
    set start [expr {$width + 1}]
    lset grid $start -1
    set queue [list $start]
    set mask 0
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        incr head
        foreach j [list [expr {$i - 1}] [expr {$i + 1}] [expr {$i - $width}] [expr {$i + $width}]] {
            set value [lindex $grid $j]
            if {$value == 0} {
                lset grid $j -1
                lappend queue $j
            } elseif {$value > 0} {
                set mask [expr {$mask | $value}]
            }
        }
    }
    list $grid $mask
}

# Gates draw no cell edges, so a gate is reached when a flooded cell shares area
# with it. Cells are wholly free or wholly tap, so such a cell holds a free point of
# the gate joined to the outside, and a gate wholly under tap is not reached.
proc ::invariants::ring_reached {plane gates} {
    set grid [dict get $plane grid]
    set width [dict get $plane width]
    set reached {}
    set index 0
    foreach gate $gates {
        lassign [cell_span $plane {*}$gate] c1 r1 c2 r2
        set hit 0
        for {set r $r1} {$r <= $r2 && !$hit} {incr r} {
            set base [expr {$r * $width}]
            for {set i [expr {$base + $c1}]} {$i <= $base + $c2} {incr i} {
                if {[lindex $grid $i] == -1} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend reached $index
        }
        incr index
    }
    return $reached
}

# verdict from the reached gates and the taps that bound the flood
proc ::invariants::ring_verdict {type bits mask reached count cells} {
    set found {}
    dict for {ring ring_bit} $bits {
        if {$mask & $ring_bit} {
            lappend found $ring
        }
    }
    switch [llength $found] {
        0 {set found_type none}
        1 {set found_type $found}
        default {set found_type mixed}
    }

    set tally "exact flood, [llength $reached] of $count devices reached"
    if {[llength $reached]} {
        set verdict open
        set text "open ring, $type expected, $tally"
    } elseif {$found_type ne $type} {
        set verdict wrong_type
        set text "wrong_type: $found_type ring where $type is expected, $tally"
    } else {
        set verdict closed
        set text "closed $type ring, $tally"
    }
    dict create verdict $verdict raster exact reached [llength $reached] \
        reached_devices $reached devices $count found_type $found_type \
        expected $type samples $cells text $text
}
