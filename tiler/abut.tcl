# tile abut -name NAME -cell CELL -columns C -rows R : an array of a built tile

namespace eval ::tiler {
    variable body vss
}

proc ::tiler::abut_options {args} {
    if {[llength $args] % 2} {
        refuse option "option [lindex $args end] has no value" abut
    }
    set options {}
    foreach {key value} $args {
        if {$key ni {-name -cell -columns -rows}} {
            refuse option "unknown option \"$key\"" abut
        }
        if {[dict exists $options $key]} {
            refuse option "option $key given twice" abut
        }
        dict set options $key $value
    }
    foreach key {-name -cell -columns -rows} {
        if {![dict exists $options $key]} {
            refuse option "missing option $key" abut
        }
    }
    foreach key {-name -cell} {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options $key]]} {
            refuse option "$key \"[dict get $options $key]\" is not a cell name" abut
        }
    }
    foreach key {-columns -rows} {
        if {![regexp {^[1-9][0-9]*$} [dict get $options $key]]} {
            refuse option "$key \"[dict get $options $key]\" is not a positive integer" abut
        }
    }
    if {[dict get $options -columns] == 1 && [dict get $options -rows] == 1} {
        refuse shape "a 1 x 1 array has no neighbours to abut" abut
    }
    return $options
}

proc ::tiler::abut_call {options} {
    set words {tile abut}
    foreach key {-name -cell -columns -rows} {
        lappend words $key [dict get $options $key]
    }
    return [join $words]
}

# ports and the subcircuit of the cell's schematic: {ports lines}
proc ::tiler::abut_schematic {cell} {
    variable outdir
    set file [file join $outdir $cell.spice]
    if {![file isfile $file]} {
        refuse cell "$cell is not built, $file is missing" abut
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # continuation lines are joined before the header is read
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    set last [lsearch -start [expr {max($first, 0)}] -regexp -nocase $lines {^\.ends\M}]
    if {$first < 0 || $last < 0} {
        refuse cell "$file holds no complete .subckt $cell" abut
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    list $ports [lrange $lines $first $last]
}

# the cell must have been written to the output folder, by an earlier run or by
# an earlier call of this one, and a copy already loaded must be that file
proc ::tiler::abut_load {cell} {
    variable outdir
    set file [file join $outdir $cell.mag]
    if {![file isfile $file]} {
        refuse cell "$cell is not built, $file is missing" abut
    }
    if {$cell in [cellname list allcells]} {
        # finish_cell saves from inside the output folder, so magic keeps a cell
        # written in this run under its bare name
        set folder [file dirname [cellname list filepath $cell]]
        if {$folder ne "." && [file normalize $folder] ne [file normalize $outdir]} {
            refuse cell "$cell is already loaded from [file normalize $folder], not from $outdir" abut
        }
        load $cell
    } else {
        load [file join $outdir $cell]
    }
    # magic's port and label commands work from the box, which a load leaves unset
    box 0 0 0 0
}

# {x1 y1 x2 y2} of the loaded cell, its FIXED_BBOX when set
proc ::tiler::abut_boundary {cell} {
    set boundary [property FIXED_BBOX]
    if {$boundary eq ""} {
        select top cell
        set boundary [lmap value [box values] {string trimright $value i}]
    }
    if {[llength $boundary] != 4 || [llength [lsearch -all -not -regexp $boundary {^-?[0-9]+$}]]} {
        refuse cell "the boundary of $cell, \"$boundary\", is not four integers" abut
    }
    lassign $boundary x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        refuse cell "the boundary of $cell, \"$boundary\", is empty" abut
    }
    return $boundary
}

# ports of the loaded cell by index: {net layer x1 y1 x2 y2 use class}
proc ::tiler::abut_ports {cell} {
    set ports {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        set net [port $index name]
        findlabel $net
        set rect [lmap value [box values] {string trimright $value i}]

        # the selection also holds labels of the instances below, which name their use
        select clear
        select area label
        set layer ""
        foreach label [lindex [what -list] 1] {
            lassign $label text label_layer use
            if {$text eq $net && $use eq ""} {
                set layer $label_layer
                break
            }
        }
        select clear

        if {![regexp {^metal[1-5]$} $layer]} {
            refuse port "port $net of $cell is labelled on \"$layer\", not on metal" abut
        }
        lappend ports [list $net $layer {*}$rect [port $index use] [port $index class]]
    }
    if {[llength $ports] == 0} {
        refuse port "$cell has no ports" abut
    }
    return $ports
}

proc ::tiler::tile_abut {args} {
    variable outdir
    variable leafdir
    variable body
    variable boundary_margin

    set options [abut_options {*}$args]
    set name [dict get $options -name]
    set cell [dict get $options -cell]
    set columns [dict get $options -columns]
    set rows [dict get $options -rows]
    set count [expr {$columns * $rows}]
    if {$name eq $cell} {
        refuse name "-name and -cell are both $name" abut
    }
    check_name abut $name $leafdir
    check_loaded abut $name

    # sub-cell
    snap internal
    abut_load $cell
    set fixed [expr {[property FIXED_BBOX] ne ""}]
    lassign [abut_boundary $cell] x1 y1 x2 y2
    set ports [abut_ports $cell]
    lassign [abut_schematic $cell] subckt_ports subckt
    set nets [lmap port $ports {lindex $port 0}]
    if {[lsort $nets] ne [lsort $subckt_ports]} {
        refuse port "the layout of $cell has ports {$nets}, its schematic {$subckt_ports}" abut
    }
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]

    # instance i sits in column i % C of row i / C, row 0 at the top
    start_cell $name $leafdir
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        set dx [expr {($i % $columns) * $width}]
        set dy [expr {-($i / $columns) * $height}]
        box 0 0 0 0
        getcell $cell child 0 0 parent ${dx}i ${dy}i
        lappend offsets [list $dx $dy]
    }

    # every port of every instance comes up as NET_I, except the body net, which is
    # one port labelled on each instance's metal and given the last index
    set top_ports {}
    for {set i 0} {$i < $count} {incr i} {
        foreach net $nets {
            if {$net ne $body} {
                lappend top_ports ${net}_$i
            }
        }
    }
    if {$body in $nets} {
        lappend top_ports $body
    }
    set i 0
    foreach offset $offsets {
        lassign $offset dx dy
        foreach port $ports {
            lassign $port net layer px1 py1 px2 py2 use class
            set label [expr {$net eq $body ? $body : "${net}_$i"}]
            box [expr {$px1 + $dx}]i [expr {$py1 + $dy}]i [expr {$px2 + $dx}]i [expr {$py2 + $dy}]i
            paint $layer
            label $label c $layer
            port make [expr {[lsearch -exact $top_ports $label] + 1}]
            port use $use
            port class $class
        }
        incr i
    }

    # claims for the invariant checker, which checks each instance as its own tile
    lassign [lindex $offsets end] last_x last_y
    comment "lmt:class:abut" [expr {($x1 + $x2 + $last_x) / 2}] [expr {($y1 + $y2 + $last_y) / 2}]
    comment "lmt:cell:$cell" [expr {($x1 + $x2 + $last_x) / 2}] [expr {($y1 + $y2 + $last_y) / 2}]

    # finish_cell sets the boundary a margin outside the ring that it is given, and
    # an array has no ring of its own, so it is given the array's boundary less that margin
    set boundary [list $x1 [expr {$y1 - ($rows - 1) * $height}] [expr {$x2 + ($columns - 1) * $width}] $y2]
    set inside [lmap value $boundary sign {1 1 -1 -1} {expr {$value + $sign * $boundary_margin}}]
    finish_cell $name $inside

    # schematic
    set lines [list "* generated by tiler/abut.tcl from the tiles/ call: [abut_call $options]"]
    lappend lines ".subckt $name [join $top_ports]"
    for {set i 0} {$i < $count} {incr i} {
        set instance_nets [lmap net $subckt_ports {expr {$net eq $body ? $body : "${net}_$i"}}]
        lappend lines "X$i [join $instance_nets] $cell"
    }
    lappend lines .ends "" "* $cell as read from [file join $outdir $cell.spice]" {*}$subckt
    write_text [file join $outdir $name.spice] $lines

    # report
    set um [lmap value [list $width $height \
        [expr {[lindex $boundary 2] - [lindex $boundary 0]}] \
        [expr {[lindex $boundary 3] - [lindex $boundary 1]}]] {format %g [expr {$value / 200.0}]}]
    set lines [list "generated by tiler/abut.tcl from the tiles/ call: [abut_call $options]" ""]
    lappend lines "cell $name, class abut, an array of $cell"
    lappend lines "$columns columns by $rows rows, instance 0 at the upper left, numbered along each row"
    lappend lines "pitch [lindex $um 0] um across and [lindex $um 1] um down, taken from the\
        [expr {$fixed ? "FIXED_BBOX" : "bounding box"}] of $cell"
    lappend lines "boundary [lindex $um 2] um by [lindex $um 3] um" ""
    set ways [lmap {count way} [list $columns "side by side" $rows stacked] {
        if {$count == 1} continue
        set way
    }]
    lappend lines "neighbouring instances abut at their boundaries, [join $ways " and "]"
    lappend lines "ports: NET_I for every port NET of instance I, and $body shared by every instance"
    write_text [file join $outdir $name.rules.txt] $lines
    return $top_ports
}
