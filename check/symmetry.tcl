# shapes are dicts of Magic layer -> rectangles {x1 y1 x2 y2} in internal units

namespace eval ::invariants {
    # cut layers, judged by their count of separate pieces
    variable cut_layers {ndiffc pdiffc psubdiffcont nsubdiffcont polycont viali via1 via2 via3 via4 mimcapcontact}

    variable transform_names {point mirror_x mirror_y}

    # limit on every relative difference, in percent
    variable limit 1

    # internal unit in um
    variable unit 0.005

    # an unmatched piece at least this many internal units wide and tall is a shape that
    # has no image, whatever the totals say; thinner slivers come from a centre on the
    # half unit
    variable piece_limit 2
}

# layer -> rectangles, with repeated layers merged and empty layers dropped
proc ::invariants::read_shapes {shapes which} {
    if {[catch {llength $shapes} size] || $size % 2} {
        error "net $which is not a list of layers and rectangles"
    }
    set result {}
    foreach {layer rectangles} $shapes {
        if {[catch {llength $rectangles}]} {
            error "net $which layer $layer: rectangles are not a list"
        }
        foreach rectangle $rectangles {
            set numbers {}
            if {![catch {llength $rectangle} count] && $count == 4} {
                foreach value $rectangle {
                    if {![regexp {^-?[0-9]+$} $value]} {
                        break
                    }
                    # leading zeros would read as octal
                    lappend numbers [regsub {^(-?)0+(?=[0-9])} $value {\1}]
                }
            }
            if {[llength $numbers] != 4} {
                error "net $which layer $layer: rectangle \"$rectangle\" is not four integers x1 y1 x2 y2"
            }
            lassign $numbers x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "net $which layer $layer: rectangle \"$rectangle\" needs x1 < x2 and y1 < y2"
            }
            dict lappend result $layer $numbers
        }
    }
    if {[dict size $result] == 0} {
        error "net $which has no shapes"
    }
    return $result
}

# centre given in half units, returned doubled as two integers
proc ::invariants::read_centre {centre} {
    if {[catch {llength $centre} count] || $count != 2} {
        error "centre \"$centre\" is not two coordinates"
    }
    set doubled {}
    foreach value $centre {
        if {![regexp {^(-?)0*([0-9]+)(?:\.(5|0)0*)?$} $value -> sign whole half]} {
            error "centre \"$centre\" is not two coordinates on the half-unit grid"
        }
        set twice [expr {2 * $whole + ($half eq "5")}]
        lappend doubled [expr {$sign eq "-" ? -$twice : $twice}]
    }
    return $doubled
}

# image of rectangles; the doubled centre keeps every image coordinate an integer
proc ::invariants::image {rectangles transform cx2 cy2} {
    set result {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        switch -- $transform {
            point {
                lappend result [list [expr {$cx2 - $x2}] [expr {$cy2 - $y2}] [expr {$cx2 - $x1}] [expr {$cy2 - $y1}]]
            }
            mirror_x {
                lappend result [list [expr {$cx2 - $x2}] $y1 [expr {$cx2 - $x1}] $y2]
            }
            mirror_y {
                lappend result [list $x1 [expr {$cy2 - $y2}] $x2 [expr {$cy2 - $y1}]]
            }
        }
    }
    return $result
}

# Bands between the sorted unique y edges of all sets, and for each set the union
# of its rectangles in every band as sorted runs {x1 x2}. Overlapping and
# abutting rectangles merge into one run, so no measure sums rectangles.
proc ::invariants::bands {sets} {
    set ys {}
    foreach rectangles $sets {
        foreach rectangle $rectangles {
            lappend ys [lindex $rectangle 1] [lindex $rectangle 3]
        }
    }
    set ys [lsort -integer -unique $ys]
    set row {}
    set index 0
    foreach y $ys {
        dict set row $y $index
        incr index
    }
    set heights {}
    foreach y [lrange $ys 0 end-1] next [lrange $ys 1 end] {
        lappend heights [expr {$next - $y}]
    }

    set result [list $heights]
    foreach rectangles $sets {
        set spans [lrepeat [llength $heights] {}]
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            set last [dict get $row $y2]
            for {set j [dict get $row $y1]} {$j < $last} {incr j} {
                lset spans $j end+1 [list $x1 $x2]
            }
        }
        set runs {}
        foreach band $spans {
            set merged {}
            foreach span [lsort -integer -index 0 $band] {
                lassign $span x1 x2
                if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
                    if {$x2 > [lindex $merged end 1]} {
                        lset merged end 1 $x2
                    }
                } else {
                    lappend merged $span
                }
            }
            lappend runs $merged
        }
        lappend result $runs
    }
    return $result
}

proc ::invariants::run_length {runs} {
    set length 0
    foreach run $runs {
        incr length [expr {[lindex $run 1] - [lindex $run 0]}]
    }
    return $length
}

# pairs of indices of runs that share a length, and that length in total
proc ::invariants::overlaps {first second} {
    set pairs {}
    set total 0
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] a1 a2
        lassign [lindex $second $j] b1 b2
        set shared [expr {min($a2, $b2) - max($a1, $b1)}]
        if {$shared > 0} {
            lappend pairs $i $j
            incr total $shared
        }
        if {$a2 < $b2} {
            incr i
        } else {
            incr j
        }
    }
    return [list $pairs $total]
}

proc ::invariants::root {parent k} {
    while {[lindex $parent $k] != $k} {
        set k [lindex $parent $k]
    }
    return $k
}

# Area, perimeter and 4-connected pieces of the union of one set.
# Holes add to the perimeter, and pieces touching only at a corner stay apart.
proc ::invariants::measure {rectangles} {
    lassign [bands [list $rectangles]] heights runs
    set area 0
    set perimeter 0
    set parent {}
    set previous {}
    set previous_ids {}
    foreach height $heights band $runs {
        set length [run_length $band]
        incr area [expr {$length * $height}]

        # sides of the runs, then the edge between this band and the one below
        lassign [overlaps $band $previous] pairs shared
        incr perimeter [expr {2 * [llength $band] * $height}]
        incr perimeter [expr {$length + [run_length $previous] - 2 * $shared}]

        # pieces
        set ids {}
        foreach run $band {
            lappend ids [llength $parent]
            lappend parent [llength $parent]
        }
        foreach {i j} $pairs {
            set upper [root $parent [lindex $ids $i]]
            set lower [root $parent [lindex $previous_ids $j]]
            if {$upper != $lower} {
                lset parent $upper $lower
            }
        }
        set previous $band
        set previous_ids $ids
    }
    incr perimeter [run_length $previous]

    set pieces 0
    set k 0
    foreach up $parent {
        if {$up == $k} {
            incr pieces
        }
        incr k
    }
    return [list $area $perimeter $pieces]
}

# area covered by exactly one of the two sets
proc ::invariants::unmatched_area {first second} {
    lassign [bands [list $first $second]] heights runs_first runs_second
    set area 0
    foreach height $heights one $runs_first other $runs_second {
        set shared [lindex [overlaps $one $other] 1]
        incr area [expr {([run_length $one] + [run_length $other] - 2 * $shared) * $height}]
    }
    return $area
}

# runs covered by exactly one of two sorted run lists
proc ::invariants::exclusive_runs {one other} {
    set edges {}
    foreach run [concat $one $other] {
        lassign $run x1 x2
        lappend edges [list $x1 1] [list $x2 -1]
    }
    set runs {}
    set depth 0
    set start ""
    foreach edge [lsort -integer -index 0 $edges] {
        lassign $edge x step
        if {$depth == 1 && $start ne "" && $x > $start} {
            if {[llength $runs] && [lindex $runs end 1] == $start} {
                lset runs end 1 $x
            } else {
                lappend runs [list $start $x]
            }
        }
        incr depth $step
        set start $x
    }
    return $runs
}

# the bounding boxes of the 4-connected pieces of the area covered by exactly one set
proc ::invariants::unmatched_pieces {first second} {
    lassign [bands [list $first $second]] heights runs_first runs_second
    set ys {}
    foreach rectangle [concat $first $second] {
        lappend ys [lindex $rectangle 1] [lindex $rectangle 3]
    }
    set ys [lsort -integer -unique $ys]
    set parent {}
    set boxes {}
    set previous {}
    set previous_ids {}
    foreach height $heights one $runs_first other $runs_second y [lrange $ys 0 end-1] {
        set band [exclusive_runs $one $other]
        set ids {}
        foreach run $band {
            lappend ids [llength $parent]
            lappend parent [llength $parent]
            lappend boxes [list [lindex $run 0] $y [lindex $run 1] [expr {$y + $height}]]
        }
        foreach {i j} [lindex [overlaps $band $previous] 0] {
            set upper [root $parent [lindex $ids $i]]
            set lower [root $parent [lindex $previous_ids $j]]
            if {$upper != $lower} {
                lset parent $upper $lower
                lassign [lindex $boxes $upper] ax1 ay1 ax2 ay2
                lassign [lindex $boxes $lower] bx1 by1 bx2 by2
                lset boxes $lower [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                    [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
            }
        }
        set previous $band
        set previous_ids $ids
    }
    set pieces {}
    set k 0
    foreach up $parent {
        if {$up == $k} {
            lappend pieces [lindex $boxes $k]
        }
        incr k
    }
    return $pieces
}

# the widest of the pieces that are at least piece_limit in both directions, or ""
proc ::invariants::largest_piece {pieces} {
    variable piece_limit
    set largest ""
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        set size [expr {min($x2 - $x1, $y2 - $y1)}]
        if {$size >= $piece_limit && ($largest eq "" || $size > [lindex $largest 0])} {
            set largest [list $size $piece]
        }
    }
    return [lindex $largest 1]
}

proc ::invariants::on_layer {shapes layer} {
    if {[dict exists $shapes $layer]} {
        return [dict get $shapes $layer]
    }
    return {}
}

proc ::invariants::percent {difference larger} {
    if {$larger == 0} {
        return 0.0
    }
    return [expr {100.0 * $difference / $larger}]
}

proc ::invariants::symmetry_compare {shapes_a shapes_b centre {transforms {point mirror_x mirror_y}}} {
    variable cut_layers
    variable limit
    variable unit

    set a [read_shapes $shapes_a A]
    set b [read_shapes $shapes_b B]
    lassign [read_centre $centre] cx2 cy2
    if {[catch {llength $transforms} count] || $count == 0} {
        error "no transform given"
    }
    foreach transform $transforms {
        if {$transform ni $::invariants::transform_names} {
            error "unknown transform \"$transform\", expected one of [join $::invariants::transform_names {, }]"
        }
    }
    set layers [lsort -unique [concat [dict keys $a] [dict keys $b]]]

    # measures that no transform changes
    set measured {}
    foreach layer $layers {
        foreach net {a b} {
            set rectangles [on_layer [set $net] $layer]
            if {[llength $rectangles]} {
                dict set measured $layer $net [measure $rectangles]
            } else {
                dict set measured $layer $net {0 0 0}
            }
        }
    }

    # least unmatched area over the transforms, the first listed on a tie
    set best ""
    set tried {}
    foreach transform $transforms {
        set total 0
        set unmatched {}
        set images {}
        foreach layer $layers {
            set first [image [on_layer $a $layer] $transform $cx2 $cy2]
            set area [unmatched_area $first [on_layer $b $layer]]
            dict set unmatched $layer $area
            dict set images $layer $first
            incr total $area
        }
        dict set tried $transform $total
        if {$best eq "" || $total < [dict get $tried $best]} {
            set best $transform
            set best_unmatched $unmatched
            set best_images $images
        }
    }

    # verdict a layer
    set report {}
    set pass 1
    set worst_layer ""
    set worst_percent -1
    foreach layer $layers {
        lassign [dict get $measured $layer a] area_a perimeter_a count_a
        lassign [dict get $measured $layer b] area_b perimeter_b count_b
        set unmatched [dict get $best_unmatched $layer]
        set larger_area [expr {max($area_a, $area_b)}]
        set larger_perimeter [expr {max($perimeter_a, $perimeter_b)}]
        set area_difference [expr {abs($area_a - $area_b)}]
        set perimeter_difference [expr {abs($perimeter_a - $perimeter_b)}]
        set cut [expr {$layer in $cut_layers}]
        set piece ""
        if {$unmatched > 0} {
            set piece [largest_piece [unmatched_pieces [dict get $best_images $layer] [on_layer $b $layer]]]
        }

        # integer limits, so a value exactly at the limit passes
        set ok [expr {100 * $area_difference <= $limit * $larger_area
            && 100 * $perimeter_difference <= $limit * $larger_perimeter
            && 100 * $unmatched <= $limit * $larger_area
            && (!$cut || $count_a == $count_b) && $piece eq ""}]
        set asymmetry [expr {max([percent $area_difference $larger_area],
            [percent $perimeter_difference $larger_perimeter],
            [percent $unmatched $larger_area])}]
        if {$cut} {
            set asymmetry [expr {max($asymmetry, [percent [expr {abs($count_a - $count_b)}] [expr {max($count_a, $count_b)}]])}]
        }

        # length is half the perimeter of the union, holes included
        dict set report $layer [dict create \
            area_a $area_a area_b $area_b \
            length_a [expr {$perimeter_a / 2}] length_b [expr {$perimeter_b / 2}] \
            unmatched $unmatched count_a $count_a count_b $count_b piece $piece \
            asymmetry $asymmetry verdict [expr {$ok ? "pass" : "fail"}]]
        if {!$ok} {
            set pass 0
        }
        if {$asymmetry > $worst_percent} {
            set worst_layer $layer
            set worst_percent $asymmetry
        }
    }

    # report lines, in um and um2
    set square [expr {$unit * $unit}]
    set others [lmap transform $transforms {
        if {$transform eq $best} continue
        format "%s %.4f" $transform [expr {[dict get $tried $transform] * $square}]
    }]
    set text [format "transform %s, unmatched %.4f um2" $best [expr {[dict get $tried $best] * $square}]]
    if {[llength $others]} {
        append text " (" [join $others ", "] ")"
    }
    append text \n
    dict for {layer values} $report {
        set area [lmap key {area_a area_b} {expr {[dict get $values $key] * $square}}]
        set length [lmap key {length_a length_b} {expr {[dict get $values $key] * $unit}}]
        append text [format "%-12s area %.4f/%.4f length %.3f/%.3f unmatched %.4f" $layer \
            {*}$area {*}$length [expr {[dict get $values unmatched] * $square}]]
        if {$layer in $cut_layers} {
            append text " count [dict get $values count_a]/[dict get $values count_b]"
        }
        if {[dict get $values piece] ne ""} {
            append text " unmatched shape at [lmap value [dict get $values piece] {format %.3f [expr {$value * $unit}]}]"
        }
        append text " [dict get $values verdict]\n"
    }
    append text [format "worst %s %.3f %%, %s" $worst_layer $worst_percent [expr {$pass ? "pass" : "fail"}]]

    return [dict create transform $best pass $pass layers $report \
        worst [list $worst_layer $worst_percent] text $text]
}
