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

    # Samples sit at cell centres and a rectangle holds the centres in [x1, x2), so a
    # gap at least one pitch (0.05 um) wide holds a full column of free samples at any
    # alignment. A narrower gap is seen only when a centre falls inside it. The 0.27 um
    # tap spacing (difftap.3) is over five pitches, so every legal cut is found, and a
    # 40 um block stays at 640,000 samples.
    variable raster 10
    variable unit_um 0.005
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

# first and last raster index whose sample centre lies in [low, high), which is
# empty for a shape thinner than the pitch unless a middle sample is asked for
proc ::invariants::sample_span {low high origin {middle 0}} {
    variable raster
    set half [expr {$raster / 2}]
    set first [expr {($low - $origin - $half + $raster - 1) / $raster}]
    set last [expr {($high - $origin - $half + $raster - 1) / $raster - 1}]
    if {$middle && $first > $last} {
        # too thin to hold a centre, so the sample of its middle stands for it
        set first [expr {(($low + $high) / 2 - $origin) / $raster}]
        set last $first
    }
    list $first $last
}

proc ::invariants::ring_check {shapes devices type} {
    variable ring_taps
    variable raster
    variable unit_um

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

    # taps and bounding box
    set taps {}
    set left {}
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
            lassign [rectangle $rect "$layer rectangle"] x1 y1 x2 y2
            if {$left eq ""} {
                lassign [list $x1 $y1 $x2 $y2] left bottom right top
            }
            set left [expr {min($left, $x1)}]
            set bottom [expr {min($bottom, $y1)}]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
            if {$layer_bits} {
                lappend taps [list $layer_bits $x1 $y1 $x2 $y2]
            }
        }
    }
    if {[llength $taps] == 0} {
        set names [concat {*}[dict values $ring_taps]]
        error "no tap shape on any of [join $names {, }], so no ring can be judged"
    }

    # devices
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
        lassign [rectangle [lrange $device 1 end] "$kind gate"] x1 y1 x2 y2
        lappend gates [list $x1 $y1 $x2 $y2]
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }

    # raster two steps larger than the box on each side
    set x0 [expr {$left - 2 * $raster}]
    set y0 [expr {$bottom - 2 * $raster}]
    set width [expr {($right + 2 * $raster - $x0 + $raster - 1) / $raster}]
    set height [expr {($top + 2 * $raster - $y0 + $raster - 1) / $raster}]
    set grid [lrepeat [expr {$width * $height}] 0]

    # taps block their samples
    foreach tap $taps {
        lassign $tap tap_bits x1 y1 x2 y2
        lassign [sample_span $x1 $x2 $x0] c1 c2
        lassign [sample_span $y1 $y2 $y0] r1 r2
        for {set r $r1} {$r <= $r2} {incr r} {
            set base [expr {$r * $width}]
            for {set i [expr {$base + $c1}]} {$i <= $base + $c2} {incr i} {
                lset grid $i [expr {[lindex $grid $i] | $tap_bits}]
            }
        }
    }

    # the outermost frame is a wall (-2), so neighbours need no bounds check, and
    # the free frame just inside it seeds the flood (-1)
    set last_row [expr {($height - 1) * $width}]
    for {set c 0} {$c < $width} {incr c} {
        lset grid $c -2
        lset grid [expr {$last_row + $c}] -2
    }
    for {set r 1} {$r < $height - 1} {incr r} {
        lset grid [expr {$r * $width}] -2
        lset grid [expr {$r * $width + $width - 1}] -2
    }
    set queue {}
    foreach {r1 r2 c1 c2} [list 1 1 1 [expr {$width - 2}] \
            [expr {$height - 2}] [expr {$height - 2}] 1 [expr {$width - 2}] \
            2 [expr {$height - 3}] 1 1 \
            2 [expr {$height - 3}] [expr {$width - 2}] [expr {$width - 2}]] {
        for {set r $r1} {$r <= $r2} {incr r} {
            for {set c $c1} {$c <= $c2} {incr c} {
                set i [expr {$r * $width + $c}]
                if {[lindex $grid $i] == 0} {
                    lset grid $i -1
                    lappend queue $i
                }
            }
        }
    }

    # 4-connected flood; taps met on the way add their bits to the mask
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

    # devices with a flooded sample
    set reached {}
    set index 0
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        lassign [sample_span $x1 $x2 $x0 1] c1 c2
        lassign [sample_span $y1 $y2 $y0 1] r1 r2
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

    set pitch [expr {$raster * $unit_um}]
    set count [llength $gates]
    set tally "raster $pitch um, [llength $reached] of $count devices reached"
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
    dict create verdict $verdict raster $pitch reached [llength $reached] \
        reached_devices $reached devices $count found_type $found_type \
        expected $type samples [expr {$width * $height}] text $text
}
