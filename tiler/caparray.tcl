# tile caparray: two groups of mim units in common centroid inside a ring of dummy units

namespace eval ::tiler {
    variable mim_model sky130_fd_pr__cap_mim_m3_1

    # metal 4 tracks of the top plates and metal 2 tracks of the bottom plates, as offsets
    # from the centre of a gap between unit rows; the upper track of each layer serves
    # the row above the gap, the lower one the row below
    variable cap_routing {
        top {layer metal4 offset 70 half 30 stub 30}
        bot {layer metal2 offset 44 half 23}
    }
}

# {w l} in um of a mim leaf's plate, and its bounding box, plate and bottom plate pad in
# internal units
proc ::tiler::mim_geometry {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        error "tile caparray: leaf: $path has no FIXED_BBOX"
    }
    if {![regexp {<< mimcap >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n<<} $text -> c1 c2 c3 c4]} {
        error "tile caparray: leaf: $path has no single capacitor rectangle"
    }
    if {![regexp {<< metal2 >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n<<} $text -> p1 p2 p3 p4]} {
        error "tile caparray: leaf: $path has no single metal 2 pad"
    }
    dict create size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] \
        plate [list $c1 $c2 $c3 $c4] pad [list $p1 $p2 $p3 $p4] \
        w [format %g [expr {($c3 - $c1) / 200.0}]] l [format %g [expr {($c4 - $c2) / 200.0}]]
}

# -groups {A 8 B 8}: two letters of equal unit counts, a multiple of 4
proc ::tiler::read_groups {value} {
    if {![string is list $value] || [llength $value] != 4} {
        refuse groups "-groups \"$value\" is not two letters with their unit counts"
    }
    lassign $value first count second other
    foreach letter [list $first $second] {
        if {![regexp {^[A-Z]$} $letter]} {
            refuse groups "group name \"$letter\" is not one capital letter"
        }
    }
    if {$first eq $second} {
        refuse groups "both groups are named $first"
    }
    foreach units [list $count $other] {
        if {![regexp {^[1-9][0-9]*$} $units]} {
            refuse groups "unit count \"$units\" is not a positive integer"
        }
    }
    if {$count != $other} {
        refuse groups "groups of $count and $other units cannot be point images of each other"
    }
    if {$count % 4} {
        refuse multiple-of-4 "$count units a group is not a multiple of 4"
    }
    dict create $first $count $second $other
}

# rows of ABBA and BAAB, as near square as the rule of whole quadrants allows
proc ::tiler::cap_pattern {letters units} {
    lassign $letters first second
    set total [expr {2 * $units}]
    set best ""
    for {set width 4} {$width <= $total / 2} {incr width 4} {
        if {$total % $width || ($total / $width) % 2} {
            continue
        }
        set height [expr {$total / $width}]
        set aspect [expr {max($width, $height) / double(min($width, $height))}]
        if {$best eq "" || $aspect < [lindex $best 0] || ($aspect == [lindex $best 0] && $width > [lindex $best 1])} {
            set best [list $aspect $width $height]
        }
    }
    if {$best eq ""} {
        refuse auto "no array of $total units has a width that is a multiple of 4 and an even number of rows"
    }
    lassign $best -> width height
    set block [string repeat "$first$second$second$first" [expr {$width / 4}]]
    set turned [string map [list $first $second $second $first] $block]
    set rows {}
    for {set r 0} {$r < $height} {incr r} {
        lappend rows [expr {$r % 2 ? $turned : $block}]
    }
    return $rows
}

proc ::tiler::plan_caparray {args} {
    variable leafdir
    variable planning caparray
    variable mim_model

    if {[llength $args] % 2} {
        refuse option "option [lindex $args end] has no value"
    }
    set options [dict create -leafdir $leafdir -dummies full -pattern auto]
    set given {}
    foreach {key value} $args {
        if {$key ni {-name -leaf -groups -dummyring -dummies -pattern -leafdir}} {
            refuse option "unknown option \"$key\""
        }
        if {$key in $given} {
            refuse option "option $key given twice"
        }
        lappend given $key
        dict set options $key $value
    }
    foreach key {-name -leaf -groups -dummyring} {
        if {$key ni $given} {
            refuse option "missing option $key"
        }
    }
    set name [dict get $options -name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        refuse option "-name \"$name\" is not a cell name"
    }
    if {[dict get $options -dummyring] ne "1"} {
        refuse dummyring "-dummyring [dict get $options -dummyring]: only a ring of one dummy unit is drawn, and every array needs it"
    }
    set dummies [dict get $options -dummies]
    if {$dummies ni {full strip}} {
        refuse option "-dummies \"$dummies\" must be full or strip"
    }
    set counts [read_groups [dict get $options -groups]]
    set letters [dict keys $counts]
    set units [lindex [dict values $counts] 0]

    # the unit leaf and the dummies that ring it
    set dir [dict get $options -leafdir]
    if {![file isdirectory $dir]} {
        refuse leaf "-leafdir $dir is not a folder"
    }
    check_name caparray $name $dir
    set leaf [dict get $options -leaf]
    if {![regexp {^mim_unit_([0-9p]+)$} $leaf -> token] || [size $token] eq ""} {
        refuse leaf "\"$leaf\" is not of the form mim_unit_<size>"
    }
    if {$dummies eq "full"} {
        set ring_leaves [dict create side mim_dummy_$token end mim_dummy_$token corner mim_dummy_$token]
    } else {
        set ring_leaves [dict create side mim_dummy_${token}_col end mim_dummy_${token}_row corner mim_dummy_${token}_corner]
    }
    set geometry {}
    foreach cell [list $leaf {*}[dict values $ring_leaves]] {
        set path [file join $dir $cell.mag]
        if {![file isfile $path]} {
            refuse leaf "$cell.mag is missing from $dir"
        }
        dict set geometry $cell [mim_geometry $path]
    }

    # pattern, then the invariants that every array must meet
    set pattern [dict get $options -pattern]
    set chosen_by ""
    if {$pattern eq "auto"} {
        set pattern [cap_pattern $letters $units]
        set chosen_by auto
    }
    check_rows $pattern $letters
    foreach letter $letters {
        set found [regexp -all $letter [join $pattern ""]]
        if {$found != $units} {
            refuse units "group $letter has $found units in the pattern, -groups gives $units"
        }
    }
    if {[llength $pattern] % 2} {
        refuse even-rows "the pattern has [llength $pattern] rows"
    }
    if {[string length [lindex $pattern 0]] % 2} {
        refuse even-columns "each row holds [string length [lindex $pattern 0]] units"
    }
    lassign [quadrants $pattern $counts] quadrant_counts centroid
    check_image $pattern point $letters

    # units, rows counted from the top as the pattern is written
    set nets {}
    foreach letter $letters {
        set net [string tolower $letter]
        dict set nets $letter [dict create top ${net}_top bot ${net}_bot]
    }
    set cells {}
    set r 0
    foreach row $pattern {
        for {set k 0} {$k < [string length $row]} {incr k} {
            set letter [string index $row $k]
            lappend cells [dict create row $r col $k letter $letter \
                top [dict get $nets $letter top] bot [dict get $nets $letter bot]]
        }
        incr r
    }

    # the dummy ring, one position outside the array on every side
    set height [llength $pattern]
    set width [string length [lindex $pattern 0]]
    set ring {}
    for {set r -1} {$r <= $height} {incr r} {
        for {set k -1} {$k <= $width} {incr k} {
            set across [expr {$k < 0 || $k >= $width}]
            set along [expr {$r < 0 || $r >= $height}]
            if {!$across && !$along} {
                continue
            }
            set kind [expr {$across && $along ? "corner" : ($across ? "side" : "end")}]
            set cell [dict get $ring_leaves $kind]
            lappend ring [dict create row $r col $k kind $kind leaf $cell \
                w [dict get $geometry $cell w] l [dict get $geometry $cell l]]
        }
    }

    set ports {}
    foreach letter $letters {
        lappend ports [dict get $nets $letter top] [dict get $nets $letter bot]
    }
    set matched [list [list [dict get $nets [lindex $letters 0] top] [dict get $nets [lindex $letters 1] top]] \
        [list [dict get $nets [lindex $letters 0] bot] [dict get $nets [lindex $letters 1] bot]]]
    set call "tile caparray -name $name -leaf $leaf -groups {[dict get $options -groups]} -dummyring 1"
    if {$dummies ne "full"} {
        append call " -dummies $dummies"
    }
    if {$chosen_by eq ""} {
        append call " -pattern {$pattern}"
    }
    dict create name $name class caparray call $call chosen_by $chosen_by \
        leafdir [file normalize $dir] leaf $leaf dummies $dummies ring_leaves $ring_leaves \
        geometry $geometry model $mim_model w [dict get $geometry $leaf w] l [dict get $geometry $leaf l] \
        counts $counts letters $letters nets $nets rows $pattern units $cells ring_units $ring \
        ports [list {*}$ports vss] body vss ring p quadrants $quadrant_counts centroid $centroid \
        matched $matched symmetry point
}

# lower left corner of a ring or array position, with rows counted from the top
proc ::tiler::cap_slot {plan row col} {
    lassign [cap_pitches $plan] pitch_x pitch_y side_x end_y
    set height [llength [dict get $plan rows]]
    set width [string length [lindex [dict get $plan rows] 0]]
    set level [expr {$height - 1 - $row}]
    set x [expr {$col < 0 ? 0 : $side_x + min($col, $width) * $pitch_x}]
    set y [expr {$level < 0 ? 0 : $end_y + min($level, $height) * $pitch_y}]
    list $x $y
}

# unit pitch, and the width of the side dummies and the height of the end dummies
proc ::tiler::cap_pitches {plan} {
    set geometry [dict get $plan geometry]
    lassign [dict get $geometry [dict get $plan leaf] size] pitch_x pitch_y
    set side_x [lindex [dict get $geometry [dict get $plan ring_leaves side] size] 0]
    set end_y [lindex [dict get $geometry [dict get $plan ring_leaves end] size] 1]
    list $pitch_x $pitch_y $side_x $end_y
}

# orientation of a placed leaf, chosen so that the whole array is its own point image and
# every dummy's pad faces the ring: array units of the second group and the upper and right
# dummies are turned by 180 degrees, and strip corners are flipped to keep their plate inward
proc ::tiler::cap_orientation {plan unit} {
    set height [llength [dict get $plan rows]]
    set width [string length [lindex [dict get $plan rows] 0]]
    if {[dict exists $unit letter]} {
        return [expr {[dict get $unit letter] eq [lindex [dict get $plan letters] 1] ? "180" : ""}]
    }
    dict with unit {}
    set upper [expr {$row < 0}]
    if {$kind eq "corner" && [dict get $plan dummies] eq "strip"} {
        set right [expr {$col >= $width}]
        return [lindex {"" h v 180} [expr {2 * $upper + $right}]]
    }
    if {$upper || ($kind eq "side" && $col >= $width)} {
        return 180
    }
    return ""
}

# a rectangle of a leaf placed at x y in an orientation, in the parent's coordinates
proc ::tiler::placed_rect {rect size x y orientation} {
    lassign $rect x1 y1 x2 y2
    lassign $size width height
    switch -- $orientation {
        "" { }
        h { lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2 }
        v { lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2 }
        180 {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
            lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc ::tiler::place_turned {leaf size x y orientation} {
    lassign $size width height
    set corner [dict get {"" {0 0} h {1 0} v {0 1} 180 {1 1}} $orientation]
    set child_x [expr {[lindex $corner 0] * $width}]
    set child_y [expr {[lindex $corner 1] * $height}]
    variable grid
    if {$x % $grid || $y % $grid} {
        error "tile: grid: $leaf placed at $x $y, off the placement grid of $grid internal units"
    }
    box 0 0 0 0
    getcell $leaf {*}$orientation child ${child_x}i ${child_y}i parent ${x}i ${y}i
}

# a drawn rectangle of a net, kept for the report
proc ::tiler::cap_rect {net layer x1 y1 x2 y2} {
    variable cap_drawn
    rect $layer $x1 $y1 $x2 $y2
    dict lappend cap_drawn $net [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc ::tiler::draw_caparray {plan} {
    variable cap_routing
    variable cap_drawn {}
    variable via1
    variable strip
    variable boundary_margin

    set geometry [dict get $plan geometry]
    set leaf [dict get $plan leaf]
    lassign [cap_pitches $plan] pitch_x pitch_y side_x end_y
    lassign [dict get $geometry $leaf plate] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [dict get $geometry $leaf pad] pad_x1 pad_y1 pad_x2 pad_y2
    set height [llength [dict get $plan rows]]
    set width [string length [lindex [dict get $plan rows] 0]]
    set total_x [expr {2 * $side_x + $width * $pitch_x}]
    set total_y [expr {2 * $end_y + $height * $pitch_y}]
    lassign [dict get $plan letters] first second

    # leaves
    foreach unit [list {*}[dict get $plan units] {*}[dict get $plan ring_units]] {
        set cell [expr {[dict exists $unit leaf] ? [dict get $unit leaf] : $leaf}]
        lassign [cap_slot $plan [dict get $unit row] [dict get $unit col]] x y
        place_turned $cell [dict get $geometry $cell size] $x $y [cap_orientation $plan $unit]
    }

    # gap centres between unit rows, level 0 below the lowest array row
    set gap_y [expr {$pitch_y - ($plate_y2 - $plate_y1)}]
    set gap_x [expr {$pitch_x - ($plate_x2 - $plate_x1)}]
    for {set level 0} {$level <= $height} {incr level} {
        lappend gaps [expr {$end_y + $level * $pitch_y + $plate_y1 - $gap_y / 2}]
    }
    set left [expr {$side_x + $plate_x1 - $gap_x / 2}]
    set right [expr {$total_x - $left}]

    # each unit's plates onto the tracks of its gaps: the first group's top plates go up and
    # bottom plates down, the second group's the other way, so no two tracks cross
    set top_half [dict get $cap_routing top half]
    set top_offset [dict get $cap_routing top offset]
    set stub_half [dict get $cap_routing top stub]
    set bot_half [dict get $cap_routing bot half]
    set bot_offset [dict get $cap_routing bot offset]
    set reach {}
    foreach unit [dict get $plan units] {
        dict with unit {}
        set level [expr {$height - 1 - $row}]
        lassign [cap_slot $plan $row $col] x y
        set centre [expr {$x + $pitch_x / 2}]
        lassign [placed_rect [list $pad_x1 $pad_y1 $pad_x2 $pad_y2] [list $pitch_x $pitch_y] $x $y \
            [cap_orientation $plan $unit]] px1 py1 px2 py2
        if {$letter eq $first} {
            set up [expr {[lindex $gaps [expr {$level + 1}]] - $top_offset}]
            cap_rect $top metal4 [expr {$centre - $stub_half}] [expr {$y + $plate_y2}] [expr {$centre + $stub_half}] $up
            set down [expr {[lindex $gaps $level] + $bot_offset}]
            cap_rect $bot metal2 $px1 $down $px2 $py1
            dict lappend reach $top $up $centre
            dict lappend reach $bot $down $centre
        } else {
            set down [expr {[lindex $gaps $level] + $top_offset}]
            cap_rect $top metal4 [expr {$centre - $stub_half}] $down [expr {$centre + $stub_half}] [expr {$y + $plate_y1}]
            set up [expr {[lindex $gaps [expr {$level + 1}]] - $bot_offset}]
            cap_rect $bot metal2 $px1 $py2 $px2 $up
            dict lappend reach $top $down $centre
            dict lappend reach $bot $up $centre
        }
    }

    # tracks from the collector of their group to the farthest unit in the gap, and the
    # collectors from the last track out over the ring to the boundary
    set edge_top [expr {$total_y + $strip + $boundary_margin}]
    set ends {metal4 30 metal2 14}
    set index 0
    foreach letter [list $first $second] {
        set sign [expr {$letter eq $first ? 1 : -1}]
        set collector [expr {$letter eq $first ? $left : $right}]
        foreach kind {top bot} {
            set net [dict get $plan nets $letter $kind]
            set layer [dict get $cap_routing $kind layer]
            set half [dict get $cap_routing $kind half]
            set far {}
            foreach {y x} [dict get $reach $net] {
                dict lappend far $y $x
            }
            set ys {}
            dict for {y xs} $far {
                set stub [expr {$kind eq "top" ? $stub_half : ($pad_x2 - $pad_x1) / 2}]
                if {$sign > 0} {
                    cap_rect $net $layer [expr {$collector - $half}] [expr {$y - $half}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + $stub}] [expr {$y + $half}]
                } else {
                    cap_rect $net $layer [expr {[tcl::mathfunc::min {*}$xs] - $stub}] [expr {$y - $half}] \
                        [expr {$collector + $half}] [expr {$y + $half}]
                }
                lappend ys $y
            }
            set end [expr {[dict get $ends $layer]}]
            if {$sign > 0} {
                set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
                set y2 [expr {$edge_top - $end}]
            } else {
                set y1 [expr {$total_y - $edge_top + $end}]
                set y2 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
            }
            cap_rect $net $layer [expr {$collector - $half}] $y1 [expr {$collector + $half}] $y2
            port_label $net $layer [expr {$collector - $half}] $y1 [expr {$collector + $half}] $y2 [incr index]
        }
    }

    # each dummy's pad to the ring beside it, where a via1 lands on the ring's metal 1
    set ring_centre [expr {$strip / 2}]
    set via_half [expr {$via1 / 2}]
    set enclosure 6
    foreach unit [dict get $plan ring_units] {
        dict with unit {}
        set size [dict get $geometry $leaf size]
        lassign [cap_slot $plan $row $col] x y
        lassign [placed_rect [dict get $geometry $leaf pad] $size $x $y [cap_orientation $plan $unit]] px1 py1 px2 py2
        if {$kind eq "side"} {
            set py [expr {($py1 + $py2) / 2}]
            if {$col < 0} {
                set vx [expr {-$ring_centre}]
                rect metal2 [expr {$vx - $via_half - $enclosure}] $py1 $px2 $py2
            } else {
                set vx [expr {$total_x + $ring_centre}]
                rect metal2 $px1 $py1 [expr {$vx + $via_half + $enclosure}] $py2
            }
            via via1 $via1 $vx $py
        } else {
            set px [expr {($px1 + $px2) / 2}]
            if {$row >= 0} {
                set vy [expr {-$ring_centre}]
                rect metal2 $px1 [expr {$vy - $via_half - $enclosure}] $px2 $py2
            } else {
                set vy [expr {$total_y + $ring_centre}]
                rect metal2 $px1 $py1 $px2 [expr {$vy + $via_half + $enclosure}]
            }
            via via1 $via1 $px $vy
        }
    }

    # claims for the invariant checker
    set centre_x [expr {$total_x / 2}]
    set centre_y [expr {$total_y / 2}]
    comment "lmt:class:caparray" $centre_x $centre_y
    foreach pair [dict get $plan matched] {
        comment "lmt:match:[join $pair :]" $centre_x $centre_y
    }
    foreach unit [dict get $plan units] {
        lassign [cap_slot $plan [dict get $unit row] [dict get $unit col]] x y
        comment "lmt:unit:[dict get $unit letter]" [expr {$x + $pitch_x / 2}] [expr {$y + $pitch_y / 2}]
    }
    foreach unit [dict get $plan ring_units] {
        lassign [cap_slot $plan [dict get $unit row] [dict get $unit col]] x y
        lassign [dict get $geometry [dict get $unit leaf] size] size_x size_y
        comment "lmt:dummy" [expr {$x + $size_x / 2}] [expr {$y + $size_y / 2}]
    }

    list 0 0 $total_x $total_y
}

proc ::tiler::tile_caparray {args} {
    variable outdir
    variable cap_drawn
    set plan [plan_caparray {*}$args]
    set name [dict get $plan name]
    check_loaded caparray $name
    check_built caparray $name
    set leaves [list [dict get $plan leaf] {*}[lsort -unique [dict values [dict get $plan ring_leaves]]]]
    check_leaves caparray [dict create leafdir [dict get $plan leafdir] leaf [dict get $plan leaf] \
        dummy [lindex $leaves end] strip ptap_strip]

    start_cell $name [dict get $plan leafdir]
    set inner [draw_caparray $plan]
    set boundary [draw_ring p $inner vss]
    lassign [finish_cell $name $boundary] x1 y1 x2 y2

    dict set plan size_um [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    dict set plan drawn $cap_drawn
    write_cap_netlist $plan [file join $outdir $name.spice]
    write_cap_rules $plan [file join $outdir $name.rules.txt]
    return $plan
}

proc ::tiler::write_cap_netlist {plan file} {
    set model [dict get $plan model]
    set lines [list "* generated by tiler/tiler.tcl from the tiles/ call: [call $plan]"]
    lappend lines ".subckt [dict get $plan name] [dict get $plan ports]"
    foreach unit [dict get $plan units] {
        dict with unit {}
        lappend lines "X$letter${row}_$col $top $bot $model w=[dict get $plan w] l=[dict get $plan l]"
    }

    # a dummy has both plates on the ring's net
    foreach unit [dict get $plan ring_units] {
        dict with unit {}
        set r [expr {$row < 0 ? "t" : $row}]
        set c [expr {$col < 0 ? "l" : $col}]
        lappend lines "XD${r}_$c vss vss $model w=$w l=$l"
    }
    lappend lines .ends
    write_text $file $lines
}

# drawn length of each net's routing on each layer, in um, and its rectangle count
proc ::tiler::cap_wiring {plan net} {
    set found {}
    foreach item [dict get $plan drawn $net] {
        lassign $item layer x1 y1 x2 y2
        set length [expr {max($x2 - $x1, $y2 - $y1) / 200.0}]
        if {![dict exists $found $layer]} {
            dict set found $layer 0.0
        }
        dict set found $layer [expr {[dict get $found $layer] + $length}]
    }
    return $found
}

proc ::tiler::write_cap_rules {plan file} {
    set lines [list "generated by tiler/tiler.tcl from the tiles/ call: [call $plan]" ""]
    lappend lines "cell [dict get $plan name], class caparray"
    lappend lines "unit leaf [dict get $plan leaf], ring leaves [join [lsort -unique [dict values [dict get $plan ring_leaves]]] {, }]"
    lappend lines "device [dict get $plan model] w=[dict get $plan w] l=[dict get $plan l], top plate first" ""

    set chosen [expr {[dict get $plan chosen_by] eq "auto" ? ", chosen by the tiler" : ""}]
    lappend lines "pattern, top row first, with dummies (D)$chosen:"
    set width [string length [lindex [dict get $plan rows] 0]]
    set ends "  [join [lrepeat [expr {$width + 2}] D] " "]"
    lappend lines $ends
    foreach row [dict get $plan rows] {
        lappend lines "  D [join [split $row ""] " "] D"
    }
    lappend lines $ends ""

    set kinds {}
    foreach unit [dict get $plan ring_units] {
        dict incr kinds "[dict get $unit leaf] [dict get $unit w] x [dict get $unit l] um"
    }
    lappend lines "dummies added: [llength [dict get $plan ring_units]], each with both plates on vss"
    dict for {kind count} $kinds {
        lappend lines "  $count of $kind"
    }
    lappend lines ""

    lappend lines {*}[centroid_table $plan group]
    lappend lines ""
    lappend lines "ring type p (substrate tap on vss around the dummies)" ""

    lappend lines "matched nets:"
    foreach pair [dict get $plan matched] {
        lappend lines "  [join $pair " and "]: point images about the array centre"
    }
    lappend lines "" "routing drawn by the tiler outside the leaves, length in um:"
    foreach letter [dict get $plan letters] {
        foreach kind {top bot} {
            set net [dict get $plan nets $letter $kind]
            set text {}
            dict for {layer length} [cap_wiring $plan $net] {
                lappend text [format "%s %.2f" $layer $length]
            }
            lappend lines "  $net: [join $text {, }]"
        }
    }
    write_text $file $lines
}
