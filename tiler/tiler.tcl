# tile PRIMITIVE -name NAME ... : run inside magic from the project root

namespace eval ::tiler {}
set ::tiler::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::tiler::root tiler pattern.tcl]
source [file join $::tiler::root tiler draw.tcl]

namespace eval ::tiler {
    variable outdir build/tiles
}

proc tile {primitive args} {
    switch -- $primitive {
        pair { ::tiler::tile_pair {*}$args }
        ring { ::tiler::tile_ring {*}$args }
        default {
            error "tile $primitive: primitive: unknown primitive, expected pair or ring"
        }
    }
}

proc ::tiler::start_cell {name} {
    variable root
    snap internal
    addpath leaf
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name
    box 0 0 0 0
}

proc ::tiler::finish_cell {name} {
    variable outdir
    file mkdir $outdir
    select top cell
    # magic renames a cell saved under a path, so save from inside the folder
    set here [pwd]
    cd $outdir
    save $name
    cd $here
    gds write [file join $outdir $name.gds]
    lef write [file join $outdir $name.lef]
}

proc ::tiler::tile_pair {args} {
    variable root
    variable outdir

    # refusals come from the planner, before anything is drawn or written
    set plan [plan pair {*}$args -leafdir [file join $root leaf]]
    set name [dict get $plan name]

    start_cell $name
    set core [draw_pair $plan]
    set outer [draw_ring p $core]
    finish_cell $name

    dict set plan ring p
    dict set plan size_um [list [expr {([lindex $outer 2] - [lindex $outer 0]) / 200.0}] \
                                [expr {([lindex $outer 3] - [lindex $outer 1]) / 200.0}]]
    write_netlist $plan [file join $outdir $name.spice]
    write_rules $plan [file join $outdir $name.rules.txt]
    return $plan
}

# tile ring -name NAME -type p -cell CELL : a new cell holding CELL inside a closed ring
proc ::tiler::tile_ring {args} {
    set options [dict create -name "" -type "" -cell ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "tile ring: option: unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} { error "tile ring: option: $key is missing" }
    }
    if {[dict get $options -type] ni {p n}} {
        error "tile ring: type: -type must be p or n"
    }
    set cell [dict get $options -cell]
    set name [dict get $options -name]
    start_cell $name
    place $cell 0 0
    select top cell
    set bounds [lmap value [box values] {string trimright $value i}]
    set outer [draw_ring [dict get $options -type] $bounds]
    finish_cell $name
    return $outer
}
