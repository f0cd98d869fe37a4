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

# the letters of a primitive's devices, the nets of their units, its ports and matched
# nets, and the symmetry that its routing is drawn with
namespace eval ::tiler {
    variable primitives {
        pair {
            letters {A B} count -units symmetry point
            nets {A {drain da gate ga} B {drain db gate gb}}
            ports {da db ga gb s} matched {{da db} {ga gb}} self {}
        }
        mirror {
            letters {R O} count -ratio symmetry mirror
            nets {R {drain ref gate ref} O {drain out gate ref}}
            ports {ref out s} matched {} self {ref out s}
        }
    }
    variable planning pair
    variable auto_limit 20000
    variable kit_names {}
}

proc ::tiler::refuse {rule text {primitive ""}} {
    variable planning
    if {$primitive eq ""} {
        set primitive $planning
    }
    return -code error -errorcode [list TILER $rule] "tile $primitive: $rule: $text"
}

# a cell named after a leaf would be placed inside itself, and one named after a kit
# model or cell would stand in for the kit's own in every netlist and layout that reads both
proc ::tiler::check_name {primitive name dir} {
    if {[file isfile [file join $dir $name.mag]]} {
        refuse name "-name $name is a leaf in $dir" $primitive
    }
    set names [kit_names $primitive]
    set key [string tolower $name]
    if {[dict exists $names $key]} {
        lassign [dict get $names $key] spelled source
        refuse name "-name $name is the kit's $spelled, $source" $primitive
    }
}

# every .subckt and .model name of the kit's combined models and every cell of its magic
# libraries, with its spelling and source, keyed in lower case because SPICE ignores case.
# the folders hold about 3 MB, so they are read once a session.
proc ::tiler::kit_names {primitive} {
    variable kit_names
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        refuse kit "PDK_ROOT is not set, so the kit's model and cell names cannot be read" $primitive
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    if {[dict exists $kit_names $kit]} {
        return [dict get $kit_names $kit]
    }

    # models and subcircuits
    set combined [file join $kit libs.tech combined]
    if {![file isdirectory $combined]} {
        refuse kit "$combined is not a folder" $primitive
    }
    set names {}
    set found 0
    foreach path [lsort [files_under $combined]] {
        if {[catch {open $path} channel]} {
            refuse kit "$path cannot be read: $channel" $primitive
        }
        fconfigure $channel -encoding iso8859-1
        set text [read $channel]
        close $channel
        foreach {line kind name} [regexp -all -inline -line -nocase {^[ \t]*\.(subckt|model)(?=[ \t]|$)[ \t]*(\S*)} $text] {
            if {$name eq ""} {
                refuse kit "$path has a line \"[string trim $line]\" without a name" $primitive
            }
            set key [string tolower $name]
            if {![dict exists $names $key]} {
                dict set names $key [list $name "a .[string tolower $kind] in $path"]
            }
            incr found
        }
    }
    if {$found == 0} {
        refuse kit "no .subckt or .model line is found under $combined" $primitive
    }

    # magic cells
    set reference [file join $kit libs.ref]
    set folders [lsort [glob -nocomplain -types d -directory $reference */mag */maglef]]
    set found 0
    foreach folder $folders {
        if {![file readable $folder]} {
            refuse kit "$folder cannot be read" $primitive
        }
        foreach path [lsort [glob -nocomplain -types f -directory $folder *.mag]] {
            set cell [file rootname [file tail $path]]
            set key [string tolower $cell]
            if {![dict exists $names $key]} {
                dict set names $key [list $cell "a cell in $folder"]
            }
            incr found
        }
    }
    if {$found == 0} {
        refuse kit "no cell is found in a mag or maglef folder of $reference" $primitive
    }
    dict set kit_names $kit $names
    return $names
}

proc ::tiler::files_under {folder} {
    set found [glob -nocomplain -types f -directory $folder *]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[files_under $child]
    }
    return $found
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

# the options of a call: required ones, one count option and the optional ones
proc ::tiler::read_options {primitive args} {
    variable leafdir
    variable primitives
    set count [dict get $primitives $primitive count]
    if {[llength $args] % 2} {
        refuse option "option [lindex $args end] has no value"
    }
    set options [dict create -leafdir $leafdir]
    set given {}
    foreach {key value} $args {
        if {$key ni [list -name -leaf $count -pattern -leafdir -ring]} {
            refuse option "unknown option \"$key\""
        }
        if {$key in $given} {
            refuse option "option $key given twice"
        }
        lappend given $key
        dict set options $key $value
    }
    foreach key [list -name -leaf $count -pattern] {
        if {$key ni $given} {
            refuse option "missing option $key"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options -name]]} {
        refuse option "-name \"[dict get $options -name]\" is not a cell name"
    }
    return $options
}

# units a letter from -units (the same for both) or -ratio {REF OUT}
proc ::tiler::letter_counts {primitive options} {
    variable primitives
    set letters [dict get $primitives $primitive letters]
    set count [dict get $primitives $primitive count]
    set value [dict get $options $count]
    if {$count eq "-units"} {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            refuse option "-units \"$value\" is not a positive integer"
        }
        set value [list $value $value]
    } elseif {![string is list $value] || [llength $value] != 2 ||
            ![regexp {^[1-9][0-9]*$} [lindex $value 0]] || ![regexp {^[1-9][0-9]*$} [lindex $value 1]]} {
        refuse option "-ratio \"$value\" is not two positive integers"
    }
    set counts {}
    foreach letter $letters units $value {
        dict set counts $letter $units
    }
    return $counts
}

# the leaf and its dummy and strip, with the device type that the name gives
proc ::tiler::read_leaf {primitive name options} {
    variable device_types
    set dir [dict get $options -leafdir]
    set leaf [dict get $options -leaf]
    if {![file isdirectory $dir]} {
        refuse leaf "-leafdir $dir is not a folder"
    }
    check_name $primitive $name $dir
    set size [leaf_size $leaf]
    if {$size eq ""} {
        refuse leaf "\"$leaf\" is not of the form nfet_unit_w<W>_l<L> or pfet_unit_w<W>_l<L>"
    }
    lassign $size type w l
    set found [dict get $device_types $type]
    set ring [dict get $found ring]
    if {[dict exists $options -ring] && [dict get $options -ring] ne $ring} {
        refuse ring-type "$type leaves need a ring of type $ring, not [dict get $options -ring]"
    }
    regsub {_unit_} $leaf _dummy_ dummy
    foreach cell [list $leaf $dummy [dict get $found strip]] {
        if {![file isfile [file join $dir $cell.mag]]} {
            refuse leaf "$cell.mag is missing from $dir"
        }
    }
    dict merge $found [dict create leafdir [file normalize $dir] leaf $leaf dummy $dummy type $type w $w l $l]
}

# rows of equal length in the primitive's letters
proc ::tiler::check_rows {pattern letters} {
    if {![string is list $pattern]} {
        refuse pattern "the pattern is not a Tcl list"
    }
    if {[llength $pattern] == 0} {
        refuse pattern "the pattern is empty"
    }
    set width [string length [lindex $pattern 0]]
    set r 0
    foreach row $pattern {
        if {$row eq ""} {
            refuse pattern "row $r is empty"
        }
        if {![regexp "^\[[join $letters ""]\]+\$" $row]} {
            refuse pattern "row $r \"$row\" holds a letter other than [join $letters { or }]"
        }
        if {[string length $row] != $width} {
            refuse pattern "row $r has [string length $row] units, row 0 has $width"
        }
        incr r
    }
}

proc ::tiler::check_counts {pattern counts count_option} {
    dict for {letter units} $counts {
        set found [regexp -all $letter [join $pattern ""]]
        if {$found != $units} {
            set given [expr {$count_option eq "-units" ? "-units is $units" : "-ratio gives $units"}]
            refuse units "device $letter has $found units in the pattern, $given"
        }
    }
    dict for {letter units} $counts {
        if {$units % 4} {
            set text [expr {$count_option eq "-units" ? "-units $units" : "-ratio {[dict values $counts]}: $units"}]
            refuse multiple-of-4 "$text is not a multiple of 4"
        }
    }
    if {[llength $pattern] % 2} {
        refuse even-rows "the pattern has [llength $pattern] rows"
    }
    if {[string length [lindex $pattern 0]] % 2} {
        refuse even-columns "each row holds [string length [lindex $pattern 0]] units"
    }
}

# quadrant counts and centroid offsets of each letter, in unit pitches: {quadrants centroid}
proc ::tiler::quadrants {pattern counts} {
    set nrows [llength $pattern]
    set width [string length [lindex $pattern 0]]
    dict for {letter units} $counts {
        dict set quadrants $letter {q1 0 q2 0 q3 0 q4 0}
        set xsum($letter) 0
        set ysum($letter) 0
    }
    set r 0
    foreach row $pattern {
        for {set k 0} {$k < $width} {incr k} {
            set letter [string index $row $k]
            set upper [expr {2 * $r < $nrows}]
            set right [expr {2 * $k >= $width}]
            set q [lindex {q3 q4 q2 q1} [expr {2 * $upper + $right}]]
            dict set quadrants $letter $q [expr {[dict get $quadrants $letter $q] + 1}]
            incr xsum($letter) [expr {2 * $k + 1 - $width}]
            incr ysum($letter) [expr {$nrows - 2 * $r - 1}]
        }
        incr r
    }

    set wrong {}
    dict for {letter units} $counts {
        set quota [expr {$units / 4}]
        if {[lsort -unique [dict values [dict get $quadrants $letter]]] ne $quota} {
            lappend wrong "device $letter has [dict get $quadrants $letter]"
            lappend quotas $quota
        }
    }
    if {[llength $wrong]} {
        set quotas [lsort -unique $quotas]
        set text [expr {[llength $quotas] == 1 ? "every quadrant must hold $quotas" : "every quadrant must hold a quarter of each device"}]
        refuse quadrant-count "[join $wrong {, }], $text"
    }

    set wrong {}
    dict for {letter units} $counts {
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
    list $quadrants $centroid
}

# units k and k + 1 (k odd) share a drain column, so they must be one device
proc ::tiler::check_shared_drains {pattern} {
    set width [string length [lindex $pattern 0]]
    set r 0
    foreach row $pattern {
        for {set k 1} {$k + 1 < $width} {incr k 2} {
            set left [string index $row $k]
            set right [string index $row $k+1]
            if {$left ne $right} {
                refuse shared-drain "row $r units $k ($left) and [expr {$k + 1}] ($right) share drain column [expr {$k + 1}], which would need a diffusion break"
            }
        }
        incr r
    }
}

# the routing of a pair is drawn as point images with a and b exchanged, and each
# net of a mirror as its own image about both centre lines
proc ::tiler::check_image {pattern symmetry letters} {
    set width [string length [lindex $pattern 0]]
    set text [join $pattern ""]
    if {$symmetry eq "point"} {
        lassign $letters first second
        set image [string map [list $first $second $second $first] [string reverse $text]]
        if {$image ne $text} {
            set image_rows [regexp -all -inline ".{$width}" $image]
            refuse point-image "turned by 180 degrees with $first and $second exchanged the pattern reads {$image_rows}, not itself"
        }
        return
    }
    set mirrored [lmap row $pattern {string reverse $row}]
    if {$mirrored ne $pattern || [lreverse $pattern] ne $pattern} {
        refuse mirror-image "the pattern {$pattern} is not its own image about both centre lines"
    }
}

# the net of every column of every row, and the dummies on the end columns
proc ::tiler::columns {pattern nets} {
    set width [string length [lindex $pattern 0]]
    set columns {}
    set dummies {}
    set r 0
    foreach row $pattern {
        set row_nets {}
        for {set c 0} {$c <= $width} {incr c} {
            if {$c % 2} {
                lappend row_nets s
            } else {
                lappend row_nets [dict get $nets [string index $row [expr {min($c, $width - 1)}]] drain]
            }
        }
        lappend columns $row_nets
        lappend dummies [dict create row $r side left net [lindex $row_nets 0]]
        lappend dummies [dict create row $r side right net [lindex $row_nets end]]
        incr r
    }
    list $columns $dummies
}

# a mirror pattern for -pattern auto: the fewest rows that admit one, a quarter of the
# units placed in the upper left quadrant and mirrored into the others, and of those the
# placement with the reference nearest the centre
proc ::tiler::auto_pattern {counts letters} {
    variable auto_limit
    lassign $letters reference output
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set quarter [expr {[dict get $counts $reference] / 4}]
    for {set nrows 2} {$nrows <= $total / 2} {incr nrows 2} {
        if {$total % $nrows || ($total / $nrows) % 2} {
            continue
        }
        set width [expr {$total / $nrows}]
        set half_rows [expr {$nrows / 2}]
        set half_width [expr {$width / 2}]
        set places {}
        for {set r 0} {$r < $half_rows} {incr r} {
            for {set k 0} {$k < $half_width} {incr k} {
                lappend places [list $r $k]
            }
        }
        set ways 1
        for {set i 0} {$i < $quarter} {incr i} {
            set ways [expr {$ways * ([llength $places] - $i) / ($i + 1)}]
        }
        if {$ways > $auto_limit} {
            refuse auto "$ways placements to try on $nrows rows, more than $auto_limit, so the pattern must be given"
        }
        set best ""
        foreach chosen [choose $places $quarter] {
            set rows [lrepeat $nrows [string repeat $output $width]]
            set spread 0
            foreach place $chosen {
                lassign $place r k
                foreach row [list $r [expr {$nrows - 1 - $r}]] {
                    foreach col [list $k [expr {$width - 1 - $k}]] {
                        lset rows $row [string replace [lindex $rows $row] $col $col $reference]
                    }
                }
                set spread [expr {$spread + (2 * $k + 1 - $width) ** 2 + (2 * $r + 1 - $nrows) ** 2}]
            }
            if {[catch {check_shared_drains $rows}]} {
                continue
            }
            if {$best eq "" || $spread < [lindex $best 0]} {
                set best [list $spread $rows]
            }
        }
        if {$best ne ""} {
            return [lindex $best 1]
        }
    }
    refuse auto "no placement of [dict values $counts] units has even rows and columns, a quarter of each device in every quadrant and no two devices on one drain column"
}

# every way to pick count items from a list, in order
proc ::tiler::choose {items count} {
    if {$count == 0} {
        return [list {}]
    }
    set found {}
    for {set i 0} {$i <= [llength $items] - $count} {incr i} {
        foreach rest [choose [lrange $items $i+1 end] [expr {$count - 1}]] {
            lappend found [list [lindex $items $i] {*}$rest]
        }
    }
    return $found
}

proc ::tiler::plan {primitive args} {
    variable primitives
    variable planning
    if {![dict exists $primitives $primitive]} {
        return -code error -errorcode {TILER primitive} \
            "tile $primitive: primitive: no plan for primitive \"$primitive\", only [join [dict keys $primitives] { and }] are planned"
    }
    set planning $primitive
    dict with primitives $primitive {}

    set options [read_options $primitive {*}$args]
    set name [dict get $options -name]
    set counts [letter_counts $primitive $options]
    set leaf [read_leaf $primitive $name $options]

    # pattern, chosen when a mirror asks for auto
    set pattern [dict get $options -pattern]
    set chosen_by ""
    if {$primitive eq "mirror" && $pattern eq "auto"} {
        dict for {letter units} $counts {
            if {$units % 4} {
                refuse multiple-of-4 "-ratio {[dict values $counts]}: $units is not a multiple of 4"
            }
        }
        set pattern [auto_pattern $counts $letters]
        set chosen_by auto
    }
    check_rows $pattern $letters
    check_counts $pattern $counts $count
    lassign [quadrants $pattern $counts] quadrant_counts centroid
    check_shared_drains $pattern
    check_image $pattern $symmetry $letters
    lassign [columns $pattern $nets] column_nets dummies

    set units {}
    set r 0
    foreach row $pattern {
        for {set k 0} {$k < [string length $row]} {incr k} {
            set letter [string index $row $k]
            lappend units [dict create row $r col $k letter $letter \
                drain [dict get $nets $letter drain] gate [dict get $nets $letter gate]]
        }
        incr r
    }

    set call "tile $primitive -name $name -leaf [dict get $leaf leaf] $count {[dict get $options $count]} -pattern {[dict get $options -pattern]}"
    if {$count eq "-units"} {
        set call "tile $primitive -name $name -leaf [dict get $leaf leaf] -units [dict get $options -units] -pattern {$pattern}"
    }
    dict merge $leaf [dict create name $name class $primitive call $call chosen_by $chosen_by \
        counts $counts rows $pattern nunits [string length [lindex $pattern 0]] \
        columns $column_nets units $units dummies $dummies \
        ports [list {*}$ports [dict get $leaf body]] quadrants $quadrant_counts \
        centroid $centroid matched $matched self $self symmetry $symmetry]
}

proc ::tiler::call {plan} {
    dict get $plan call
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
        lappend lines "X$letter${row}_$col $drain $gate s $body $device"
    }

    # each dummy is an off device from its shared end column to the body net
    foreach dummy [dict get $plan dummies] {
        dict with dummy {}
        lappend lines "XD${row}_$side $net $body $body $body $device"
    }
    lappend lines .ends
    write_text $file $lines
}

# centroid offset and quadrant counts of each device or group, for the report
proc ::tiler::centroid_table {plan heading} {
    set lines [list "centroid offset from the array centre in unit pitches, and units per quadrant:"]
    lappend lines [format "  %-7s %6s %6s %4s %4s %4s %4s" $heading dx dy q1 q2 q3 q4]
    dict for {letter offset} [dict get $plan centroid] {
        set counts [dict get $plan quadrants $letter]
        lappend lines [format "  %-7s %6s %6s %4s %4s %4s %4s" $letter \
            [dict get $offset dx] [dict get $offset dy] \
            [dict get $counts q1] [dict get $counts q2] [dict get $counts q3] [dict get $counts q4]]
    }
    return $lines
}

proc ::tiler::write_rules {plan file {extra {}}} {
    variable ring_text
    set body [dict get $plan body]
    set lines [list "generated by tiler/tiler.tcl from the tiles/ call: [call $plan]" ""]
    lappend lines "cell [dict get $plan name], class [dict get $plan class]"
    lappend lines "unit leaf [dict get $plan leaf], dummy leaf [dict get $plan dummy]"
    lappend lines "device [dict get $plan model] w=[dict get $plan w] l=[dict get $plan l]" ""

    set chosen [expr {[dict get $plan chosen_by] eq "auto" ? ", chosen by -pattern auto" : ""}]
    lappend lines "pattern, top row first, with dummies (D)$chosen:"
    foreach row [dict get $plan rows] {
        lappend lines "  D [join [split $row ""] " "] D"
    }
    lappend lines ""

    lappend lines "dummies added: [llength [dict get $plan dummies]], each off, with gate, outer column and body on $body"
    foreach dummy [dict get $plan dummies] {
        lappend lines "  row [dict get $dummy row] [dict get $dummy side]: shared end column on [dict get $dummy net]"
    }
    lappend lines ""

    lappend lines {*}[centroid_table $plan device]
    lappend lines ""

    set ring [dict get $plan ring]
    lappend lines "ring type $ring ([dict get $ring_text $ring] $body)" ""

    lappend lines "matched nets:"
    foreach pair [dict get $plan matched] {
        lappend lines "  [join $pair " and "]: point images about the array centre, equal length, width and via count on every layer"
    }
    foreach net [dict get $plan self] {
        lappend lines "  $net: its own image about both centre lines"
    }
    foreach line $extra {
        lappend lines $line
    }
    write_text $file $lines
}
