# tile abut -name NAME -cell CELLS -columns C -rows R : an array of built tiles, with
# CELLS one cell, one a column or one an instance

# only the substrate net is shared by the instances, because every p ring taps it.
# an n-well net (vdd of a pfet tile) stays one net an instance, because the wells of
# abutted tiles are separate pockets.
namespace eval ::tiler {
    variable substrate vss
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
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options -name]]} {
        refuse option "-name \"[dict get $options -name]\" is not a cell name" abut
    }
    set cells [dict get $options -cell]
    if {![string is list $cells]} {
        refuse option "-cell \"$cells\" is not a list of cell names" abut
    }
    if {[llength $cells] == 0} {
        refuse option "-cell \"$cells\" is not a cell name" abut
    }
    foreach cell $cells {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
            refuse option "-cell \"$cell\" is not a cell name" abut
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
    set columns [dict get $options -columns]
    set count [expr {$columns * [dict get $options -rows]}]
    if {[llength $cells] ni [list 1 $columns $count]} {
        refuse shape "-cell lists [llength $cells] cells, not 1, $columns (one a column) or $count (one an instance)" abut
    }
    return $options
}

proc ::tiler::abut_call {options} {
    set words {tile abut}
    foreach key {-name -cell -columns -rows} {
        lappend words $key [dict get $options $key]
    }
    return $words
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

# one built cell as an array reads it: {boundary fixed ports nets subckt_ports subckt}
proc ::tiler::abut_cell {cell} {
    abut_load $cell
    set fixed [expr {[property FIXED_BBOX] ne ""}]
    set boundary [abut_boundary $cell]
    set ports [abut_ports $cell]
    lassign [abut_schematic $cell] subckt_ports subckt
    set nets [lmap port $ports {lindex $port 0}]
    if {[lsort $nets] ne [lsort $subckt_ports]} {
        refuse port "the layout of $cell has ports {$nets}, its schematic {$subckt_ports}" abut
    }
    dict create boundary $boundary fixed $fixed ports $ports nets $nets \
        subckt_ports $subckt_ports subckt $subckt
}

proc ::tiler::abut_um {value} {
    format %g [expr {$value / 200.0}]
}

proc ::tiler::tile_abut {args} {
    variable outdir
    variable leafdir
    variable substrate

    set options [abut_options {*}$args]
    set name [dict get $options -name]
    set listed [dict get $options -cell]
    set columns [dict get $options -columns]
    set rows [dict get $options -rows]
    set count [expr {$columns * $rows}]
    if {$name in $listed} {
        if {[llength $listed] == 1} {
            refuse name "-name and -cell are both $name" abut
        }
        refuse name "-cell lists the array's own name $name" abut
    }
    check_name abut $name $leafdir
    check_loaded abut $name
    check_built abut $name

    # cell of each instance, instance i in column i % C of row i / C, row 0 at the top
    set placed {}
    set numbers {}
    set cells {}
    for {set i 0} {$i < $count} {incr i} {
        set index [expr {[llength $listed] == 1 ? 0 : [llength $listed] == $columns ? $i % $columns : $i}]
        set cell [lindex $listed $index]
        lappend placed $cell
        lappend numbers $i
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }

    # sub-cells
    snap internal
    set read {}
    foreach cell $cells {
        dict set read $cell [abut_cell $cell]
    }

    # stacked rows must each be of one height, because a shorter instance would leave a
    # gap against the next row. rows of unequal width are accepted.
    if {$rows > 1} {
        for {set row 0} {$row < $rows} {incr row} {
            set first [lindex $placed [expr {$row * $columns}]]
            lassign [dict get $read $first boundary] -> y1 -> y2
            for {set column 1} {$column < $columns} {incr column} {
                set other [lindex $placed [expr {$row * $columns + $column}]]
                lassign [dict get $read $other boundary] -> other_y1 -> other_y2
                if {$other_y2 - $other_y1 != $y2 - $y1} {
                    refuse shape "row $row holds boundaries [abut_um [expr {$y2 - $y1}]] um ($first) and\
                        [abut_um [expr {$other_y2 - $other_y1}]] um ($other) tall, and stacked rows must\
                        each be of one height" abut
                }
            }
        }
    }

    # instances of a row are placed left to right at their upper edges, and rows are
    # stacked at their left edges, from the upper left corner of instance 0
    start_cell $name $leafdir
    lassign [dict get $read [lindex $placed 0] boundary] origin_x -> -> origin_y
    set offsets {}
    set top $origin_y
    set widest 0
    for {set row 0} {$row < $rows} {incr row} {
        set left $origin_x
        set tallest 0
        for {set column 0} {$column < $columns} {incr column} {
            set cell [lindex $placed [expr {$row * $columns + $column}]]
            lassign [dict get $read $cell boundary] x1 y1 x2 y2
            set dx [expr {$left - $x1}]
            set dy [expr {$top - $y2}]
            box 0 0 0 0
            getcell $cell child 0 0 parent ${dx}i ${dy}i
            lappend offsets [list $dx $dy]
            set left [expr {$left + $x2 - $x1}]
            set tallest [expr {max($tallest, $y2 - $y1)}]
        }
        set widest [expr {max($widest, $left - $origin_x)}]
        set top [expr {$top - $tallest}]
    }
    set boundary [list $origin_x $top [expr {$origin_x + $widest}] $origin_y]

    # every port of every instance comes up as NET_I, except the substrate, which is
    # one port labelled on each instance's metal and given the last index
    set top_ports {}
    set shared 0
    foreach cell $placed i $numbers {
        foreach net [dict get $read $cell nets] {
            if {$net eq $substrate} {
                set shared 1
            } else {
                lappend top_ports ${net}_$i
            }
        }
    }
    if {$shared} {
        lappend top_ports $substrate
    }
    foreach cell $placed offset $offsets i $numbers {
        lassign $offset dx dy
        foreach port [dict get $read $cell ports] {
            lassign $port net layer px1 py1 px2 py2 use class
            set label [expr {$net eq $substrate ? $substrate : "${net}_$i"}]
            box [expr {$px1 + $dx}]i [expr {$py1 + $dy}]i [expr {$px2 + $dx}]i [expr {$py2 + $dy}]i
            paint $layer
            label $label c $layer
            port make [expr {[lsearch -exact $top_ports $label] + 1}]
            port use $use
            port class $class
        }
    }

    # claims for the invariant checker, which checks each instance as its own tile
    lassign $boundary x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    comment "lmt:class:abut" $x $y
    foreach cell $cells {
        comment "lmt:cell:$cell" $x $y
    }

    finish_cell $name $boundary

    # schematic
    set lines [list "* generated by tiler/abut.tcl from the tiles/ call: [abut_call $options]"]
    lappend lines ".subckt $name [join $top_ports]"
    foreach cell $placed i $numbers {
        set instance_nets [lmap net [dict get $read $cell subckt_ports] {
            expr {$net eq $substrate ? $substrate : "${net}_$i"}
        }]
        lappend lines "X$i [join $instance_nets] $cell"
    }
    lappend lines .ends
    foreach cell $cells {
        lappend lines "" "* $cell as read from [file join $outdir $cell.spice]" {*}[dict get $read $cell subckt]
    }
    write_text [file join $outdir $name.spice] $lines

    # report
    set size "[abut_um [expr {$x2 - $x1}]] um by [abut_um [expr {$y2 - $y1}]] um"
    set lines [list "generated by tiler/abut.tcl from the tiles/ call: [abut_call $options]" ""]
    lappend lines "cell $name, class abut, an array of [join $cells { and }]"
    lappend lines "$columns columns by $rows rows, instance 0 at the upper left, numbered along each row"
    if {[llength $cells] == 1} {
        set cell [lindex $cells 0]
        lassign [dict get $read $cell boundary] x1 y1 x2 y2
        lappend lines "pitch [abut_um [expr {$x2 - $x1}]] um across and [abut_um [expr {$y2 - $y1}]] um down,\
            taken from the [expr {[dict get $read $cell fixed] ? "FIXED_BBOX" : "bounding box"}] of $cell"
    } else {
        lappend lines "instances: [join [lmap cell $placed i $numbers {string cat $i " " $cell}] {, }]"
        foreach cell $cells {
            lassign [dict get $read $cell boundary] x1 y1 x2 y2
            lappend lines "$cell: [abut_um [expr {$x2 - $x1}]] um by [abut_um [expr {$y2 - $y1}]] um,\
                taken from its [expr {[dict get $read $cell fixed] ? "FIXED_BBOX" : "bounding box"}]"
        }
    }
    lappend lines "boundary $size" ""
    set ways [lmap {number way} [list $columns "side by side" $rows stacked] {
        if {$number == 1} continue
        set way
    }]
    lappend lines "neighbouring instances abut at their boundaries, [join $ways " and "]"
    if {[llength $cells] > 1} {
        lappend lines "the instances of a row are aligned at their upper edges, the rows at their left edges"
    }
    set holders [lmap cell $cells {
        if {$substrate ni [dict get $read $cell nets]} continue
        set cell
    }]
    set text "ports: NET_I for every port NET of instance I"
    if {$holders eq $cells} {
        append text ", and $substrate shared by every instance"
    } elseif {[llength $holders]} {
        append text ", and $substrate shared by every instance of [join $holders { and }]"
    }
    lappend lines $text
    write_text [file join $outdir $name.rules.txt] $lines
    return $top_ports
}
