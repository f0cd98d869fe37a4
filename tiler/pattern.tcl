namespace eval ::tiler {
    variable leafdir [file join [file dirname [file dirname [file normalize [info script]]]] leaf]

    # device type of a leaf, its kit model, its ring and strip, and the body net
    variable device_types {
        nfet {model sky130_fd_pr__nfet_01v8 ring p strip ptap_strip body vss}
        pfet {model sky130_fd_pr__pfet_01v8 ring n strip ntap_strip body vdd}
    }
    variable ring_text {
        p "substrate tap on"
        n "n+ tap in n-well on"
    }
}

proc ::tiler::refuse {rule text {primitive pair}} {
    return -code error -errorcode [list TILER $rule] "tile $primitive: $rule: $text"
}

# a cell named after a leaf would be placed inside itself
proc ::tiler::check_name {primitive name dir} {
    if {[file isfile [file join $dir $name.mag]]} {
        refuse name "-name $name is a leaf in $dir" $primitive
    }
}

# size token of a leaf name, "" when garbled
proc ::tiler::size {token} {
    if {[regexp {^0([0-9]+)$} $token -> digits]} {
        set value 0.$digits
    } elseif {[regexp {^[1-9][0-9]*(p[0-9]+)?$} $token]} {
        set value [string map {p .} $token]
    } else {
        return ""
    }
    if {$value <= 0} {
        return ""
    }
    return $value
}

# {type w l} of a unit leaf, with w and l in um, "" when the name is not of the form
proc ::tiler::leaf_size {leaf} {
    if {![regexp {^([np]fet)_unit_w([0-9p]+)_l([0-9p]+)$} $leaf -> type wtoken ltoken]} {
        return ""
    }
    set w [size $wtoken]
    set l [size $ltoken]
    if {$w eq "" || $l eq ""} {
        return ""
    }
    return [list $type $w $l]
}

# offset sum in half pitches to pitches, kept exact when whole
proc ::tiler::pitches {sum count} {
    if {$sum % $count == 0} {
        return [expr {$sum / $count}]
    }
    return [expr {double($sum) / $count}]
}

proc ::tiler::plan {primitive args} {
    variable leafdir
    variable device_types

    if {$primitive ne "pair"} {
        return -code error -errorcode {TILER primitive} \
            "tile $primitive: primitive: no plan for primitive \"$primitive\", only pair is planned"
    }

    # options
    if {[llength $args] % 2} {
        refuse option "option [lindex $args end] has no value"
    }
    set options [dict create -leafdir $leafdir]
    set given {}
    foreach {key value} $args {
        if {$key ni {-name -leaf -units -pattern -leafdir -ring}} {
            refuse option "unknown option \"$key\""
        }
        if {$key in $given} {
            refuse option "option $key given twice"
        }
        lappend given $key
        dict set options $key $value
    }
    foreach key {-name -leaf -units -pattern} {
        if {$key ni $given} {
            refuse option "missing option $key"
        }
    }
    set name [dict get $options -name]
    set leaf [dict get $options -leaf]
    set units [dict get $options -units]
    set pattern [dict get $options -pattern]
    set dir [dict get $options -leafdir]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        refuse option "-name \"$name\" is not a cell name"
    }
    if {![regexp {^[1-9][0-9]*$} $units]} {
        refuse option "-units \"$units\" is not a positive integer"
    }

    # leaves
    if {![file isdirectory $dir]} {
        refuse leaf "-leafdir $dir is not a folder"
    }
    check_name pair $name $dir
    set size [leaf_size $leaf]
    if {$size eq ""} {
        refuse leaf "\"$leaf\" is not of the form nfet_unit_w<W>_l<L> or pfet_unit_w<W>_l<L>"
    }
    lassign $size type w l
    dict with device_types $type {}
    if {[dict exists $options -ring] && [dict get $options -ring] ne $ring} {
        refuse ring-type "$type leaves need a ring of type $ring, not [dict get $options -ring]"
    }
    regsub {_unit_} $leaf _dummy_ dummy
    foreach cell [list $leaf $dummy $strip] {
        if {![file isfile [file join $dir $cell.mag]]} {
            refuse leaf "$cell.mag is missing from $dir"
        }
    }

    # pattern
    if {![string is list $pattern]} {
        refuse pattern "the pattern is not a Tcl list"
    }
    if {[llength $pattern] == 0} {
        refuse pattern "the pattern is empty"
    }
    set nrows [llength $pattern]
    set nunits [string length [lindex $pattern 0]]
    set r 0
    foreach row $pattern {
        if {$row eq ""} {
            refuse pattern "row $r is empty"
        }
        if {![regexp {^[AB]+$} $row]} {
            refuse pattern "row $r \"$row\" holds a letter other than A or B"
        }
        if {[string length $row] != $nunits} {
            refuse pattern "row $r has [string length $row] units, row 0 has $nunits"
        }
        incr r
    }

    # counts and array shape
    foreach letter {A B} {
        set count [regexp -all $letter [join $pattern ""]]
        if {$count != $units} {
            refuse units "device $letter has $count units in the pattern, -units is $units"
        }
    }
    if {$units % 4} {
        refuse multiple-of-4 "-units $units is not a multiple of 4"
    }
    if {$nrows % 2} {
        refuse even-rows "the pattern has $nrows rows"
    }
    if {$nunits % 2} {
        refuse even-columns "each row holds $nunits units"
    }

    # units, quadrants and centroid sums
    set unitlist {}
    foreach letter {A B} {
        dict set quadrants $letter {q1 0 q2 0 q3 0 q4 0}
        set xsum($letter) 0
        set ysum($letter) 0
    }
    set r 0
    foreach row $pattern {
        for {set k 0} {$k < $nunits} {incr k} {
            set letter [string index $row $k]
            set upper [expr {2 * $r < $nrows}]
            set right [expr {2 * $k >= $nunits}]
            set q [lindex {q3 q4 q2 q1} [expr {2 * $upper + $right}]]
            dict set quadrants $letter $q [expr {[dict get $quadrants $letter $q] + 1}]
            incr xsum($letter) [expr {2 * $k + 1 - $nunits}]
            incr ysum($letter) [expr {$nrows - 2 * $r - 1}]
            lappend unitlist [dict create row $r col $k letter $letter drain_left [expr {$k % 2 == 0}]]
        }
        incr r
    }

    set quota [expr {$units / 4}]
    set wrong {}
    foreach letter {A B} {
        set counts [dict get $quadrants $letter]
        if {[lsort -unique [dict values $counts]] ne $quota} {
            lappend wrong "device $letter has $counts"
        }
    }
    if {[llength $wrong]} {
        refuse quadrant-count "[join $wrong {, }], every quadrant must hold $quota"
    }

    set wrong {}
    foreach letter {A B} {
        set dx [pitches $xsum($letter) [expr {2 * $units}]]
        set dy [pitches $ysum($letter) [expr {2 * $units}]]
        dict set centroid $letter [list dx $dx dy $dy]
        if {$xsum($letter) != 0 || $ysum($letter) != 0} {
            lappend wrong "device $letter at dx $dx dy $dy"
        }
    }
    if {[llength $wrong]} {
        refuse centroid "centroid off the array centre in unit pitches, [join $wrong {, }]"
    }

    # shared drains
    set r 0
    foreach row $pattern {
        for {set k 1} {$k + 1 < $nunits} {incr k 2} {
            set left [string index $row $k]
            set right [string index $row $k+1]
            if {$left ne $right} {
                refuse shared-drain "row $r units $k ($left) and [expr {$k + 1}] ($right) share drain column [expr {$k + 1}], which would need a diffusion break"
            }
        }
        incr r
    }

    # the tracks and connectors are drawn as point images with a and b exchanged,
    # so the pattern must be its own point image with the letters exchanged
    set image [string map {A B B A} [string reverse [join $pattern ""]]]
    if {$image ne [join $pattern ""]} {
        set image_rows [regexp -all -inline ".{$nunits}" $image]
        refuse point-image "turned by 180 degrees with A and B exchanged the pattern reads {$image_rows}, not itself"
    }

    # column nets and dummies
    set columns {}
    set dummies {}
    set r 0
    foreach row $pattern {
        set nets {}
        for {set c 0} {$c <= $nunits} {incr c} {
            if {$c % 2} {
                lappend nets s
            } else {
                lappend nets d[string tolower [string index $row [expr {min($c, $nunits - 1)}]]]
            }
        }
        lappend columns $nets
        lappend dummies [dict create row $r side left net [lindex $nets 0]]
        lappend dummies [dict create row $r side right net [lindex $nets end]]
        incr r
    }

    return [dict create name $name class pair leafdir [file normalize $dir] \
        leaf $leaf dummy $dummy type $type model $model ring $ring strip $strip body $body \
        w $w l $l rows $pattern nunits $nunits columns $columns units $unitlist \
        dummies $dummies ports [list da db ga gb s $body] quadrants $quadrants \
        centroid $centroid matched {{da db} {ga gb}}]
}

proc ::tiler::call {plan} {
    set units [expr {[llength [dict get $plan units]] / 2}]
    return "tile [dict get $plan class] -name [dict get $plan name] -leaf [dict get $plan leaf] -units $units -pattern {[dict get $plan rows]}"
}

proc ::tiler::write_text {file lines} {
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::tiler::write_netlist {plan file} {
    set device "[dict get $plan model] w=[dict get $plan w] l=[dict get $plan l]"
    set body [dict get $plan body]
    set lines [list "* generated by tiler/tiler.tcl from the tiles/ call: [call $plan]"]
    lappend lines ".subckt [dict get $plan name] [dict get $plan ports]"
    foreach unit [dict get $plan units] {
        dict with unit {}
        set device_net [string tolower $letter]
        lappend lines "X$letter${row}_$col d$device_net g$device_net s $body $device"
    }

    # each dummy is an off device from its shared end column to the body net
    foreach dummy [dict get $plan dummies] {
        dict with dummy {}
        lappend lines "XD${row}_$side $net $body $body $body $device"
    }
    lappend lines .ends
    write_text $file $lines
}

proc ::tiler::write_rules {plan file {extra {}}} {
    variable ring_text
    set body [dict get $plan body]
    set lines [list "generated by tiler/tiler.tcl from the tiles/ call: [call $plan]" ""]
    lappend lines "cell [dict get $plan name], class [dict get $plan class]"
    lappend lines "unit leaf [dict get $plan leaf], dummy leaf [dict get $plan dummy]"
    lappend lines "device [dict get $plan model] w=[dict get $plan w] l=[dict get $plan l]" ""

    lappend lines "pattern, top row first, with dummies (D):"
    foreach row [dict get $plan rows] {
        lappend lines "  D [join [split $row ""] " "] D"
    }
    lappend lines ""

    lappend lines "dummies added: [llength [dict get $plan dummies]], each off, with gate, outer column and body on $body"
    foreach dummy [dict get $plan dummies] {
        lappend lines "  row [dict get $dummy row] [dict get $dummy side]: shared end column on [dict get $dummy net]"
    }
    lappend lines ""

    lappend lines "centroid offset from the array centre in unit pitches, and units per quadrant:"
    lappend lines [format "  %-7s %6s %6s %4s %4s %4s %4s" device dx dy q1 q2 q3 q4]
    dict for {letter offset} [dict get $plan centroid] {
        set counts [dict get $plan quadrants $letter]
        lappend lines [format "  %-7s %6s %6s %4s %4s %4s %4s" $letter \
            [dict get $offset dx] [dict get $offset dy] \
            [dict get $counts q1] [dict get $counts q2] [dict get $counts q3] [dict get $counts q4]]
    }
    lappend lines ""

    set ring [dict get $plan ring]
    lappend lines "ring type $ring ([dict get $ring_text $ring] $body)" ""

    lappend lines "matched nets:"
    foreach pair [dict get $plan matched] {
        lappend lines "  [join $pair " and "]: point images about the array centre, equal length, width and via count on every layer"
    }
    foreach line $extra {
        lappend lines $line
    }
    write_text $file $lines
}
