# tiles found through the instances of a cell, in plain Tcl on the saved layouts

namespace eval ::invariants {
    variable identity {1 0 0 0 1 0}
}

# transform of the child in the parent's frame followed by the parent's own
proc ::invariants::compose {parent child} {
    lassign $parent pa pb pc pd pe pf
    lassign $child ca cb cc cd ce cf
    list [expr {$pa * $ca + $pb * $cd}] [expr {$pa * $cb + $pb * $ce}] [expr {$pa * $cc + $pb * $cf + $pc}] \
        [expr {$pd * $ca + $pe * $cd}] [expr {$pd * $cb + $pe * $ce}] [expr {$pd * $cc + $pe * $cf + $pf}]
}

proc ::invariants::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# every instance under the top with its path of instance ids and its transform to the top;
# RESOLVE is a command that gives the layout file of a cell
proc ::invariants::instances {top resolve} {
    variable identity
    set found [list [dict create path "" cell $top transform $identity]]
    set pending [list [list "" $top $identity {}]]
    set uses {}
    while {[llength $pending]} {
        set pending [lassign $pending entry]
        lassign $entry path cell transform above
        if {$cell in $above} {
            error "cell $cell contains itself through [join [concat $above $cell] { > }]"
        }
        if {![dict exists $uses $cell]} {
            dict set uses $cell [dict get [read_mag [{*}$resolve $cell] 0] uses]
        }
        foreach use [dict get $uses $cell] {
            set child_path [string trimleft $path/[dict get $use id] /]
            set child_transform [compose $transform [dict get $use transform]]
            lappend found [dict create path $child_path cell [dict get $use cell] transform $child_transform]
            lappend pending [list $child_path [dict get $use cell] $child_transform [concat $above $cell]]
        }
    }
    return $found
}

# the top, then every instance whose own cell holds a class claim, each with its claims,
# labels and boundary moved into the top's frame
proc ::invariants::tiles {top resolve} {
    set cells {}
    set tiles {}
    foreach instance [instances $top $resolve] {
        set cell [dict get $instance cell]
        if {![dict exists $cells $cell]} {
            dict set cells $cell [read_mag [{*}$resolve $cell] 0]
        }
        set transform [dict get $instance transform]
        set labels [lmap label [dict get $cells $cell labels] {
            lassign $label layer x1 y1 x2 y2 text
            list $layer {*}[transform_rect $transform [list $x1 $y1 $x2 $y2]] $text
        }]
        set claims [claims $labels]
        if {[dict get $instance path] ne "" && ![dict exists $claims class]} {
            continue
        }
        set boundary [dict get $cells $cell boundary]
        if {[dict get $instance path] ne ""} {
            if {$boundary eq ""} {
                error "the tile [dict get $instance path] ($cell) has no FIXED_BBOX boundary"
            }
            set boundary [transform_rect $transform $boundary]
        }
        lappend tiles [dict merge $instance [dict create claims $claims labels $labels boundary $boundary]]
    }
    return $tiles
}

# the parts of each rectangle inside BOX
proc ::invariants::clip {rects box} {
    lassign $box bx1 by1 bx2 by2
    set kept {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend kept [list $x1 $y1 $x2 $y2]
        }
    }
    return $kept
}

# the parts of each rectangle outside BOX, at most four for each
proc ::invariants::cut_out {rects box} {
    lassign $box bx1 by1 bx2 by2
    set kept {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $bx1 || $x1 >= $bx2 || $y2 <= $by1 || $y1 >= $by2} {
            lappend kept $rect
            continue
        }
        if {$y1 < $by1} { lappend kept [list $x1 $y1 $x2 $by1] }
        if {$y2 > $by2} { lappend kept [list $x1 $by2 $x2 $y2] }
        set low [expr {max($y1, $by1)}]
        set high [expr {min($y2, $by2)}]
        if {$x1 < $bx1} { lappend kept [list $x1 $low $bx1 $high] }
        if {$x2 > $bx2} { lappend kept [list $bx2 $low $x2 $high] }
    }
    return $kept
}

# every layer of a dict of layers through clip or cut_out
proc ::invariants::layers_within {layers box {how clip}} {
    set result {}
    dict for {layer rects} $layers {
        set rects [$how $rects $box]
        if {[llength $rects]} {
            dict set result $layer $rects
        }
    }
    return $result
}
