# magic -dnull -noconsole -rcfile RC check/invariants.tcl CELL.mag OUTDIR
# writes OUTDIR/CELL.txt and exits 1 when a rule fails or the cell cannot be checked

set here [file dirname [file normalize [info script]]]
foreach part {layout_text rules ring symmetry hierarchy} {
    source [file join $here $part.tcl]
}

# rules that apply to each claimed class, and why the others do not
namespace eval ::invariants {
    variable applies {
        pair {dummies centroid ring symmetry}
        mirror {dummies centroid ring symmetry}
        caparray {dummies centroid ring symmetry}
    }
    variable not_applicable {
        abut "an array of abutted tiles, each of which is checked in place below"
    }
    variable leafdir leaf
}

# the layout file that magic read a cell from
proc ::invariants::cell_file {cell} {
    if {"available" ni [cellname list flags $cell]} {
        error "cell $cell of the hierarchy could not be read from [cellname list filepath $cell]"
    }
    set path [cellname list filepath $cell]
    if {[file extension $path] ne ".mag"} {
        append path .mag
    }
    return $path
}

# every net named by a match or self claim
proc ::invariants::claimed_nets {claims} {
    set nets {}
    foreach kind {match self} {
        if {[dict exists $claims $kind]} {
            foreach claim [dict get $claims $kind] {
                lappend nets {*}[split [lindex $claim 0] :]
            }
        }
    }
    lsort -unique $nets
}

# find the tiles, flatten into the work folder, extract, and save the shapes of
# each claimed net of every tile
proc ::invariants::magic_stage {path work} {
    variable leafdir
    set cell [file rootname [file tail $path]]
    if {![file isfile $path]} {
        error "layout $path is missing"
    }
    read_mag $path 0

    # the saved tile names its leaves by a path relative to where it was built,
    # so the leaves are read first and the uses find them by name
    addpath $leafdir
    foreach leaf [glob -nocomplain -directory $leafdir *.mag] {
        load $leaf
    }
    load $path

    # magic reads a subcell only when it is expanded, and leaves a missing one empty
    select top cell
    expand
    set tiles [tiles $cell ::invariants::cell_file]

    flatten ${cell}_flat
    load ${cell}_flat
    file mkdir $work
    set back [pwd]
    cd $work
    save ${cell}_flat
    extract all
    cd $back

    set flat [read_mag [file join $work ${cell}_flat.mag]]
    set index 0
    set tiles [lmap tile $tiles {
        set nets {}
        foreach net [claimed_nets [dict get $tile claims]] {
            dict set nets $net [net_shapes ${cell}_flat [dict get $tile labels] $net $work $index]
        }
        incr index
        dict set tile nets $nets
    }]
    list $flat [read_ext [file join $work ${cell}_flat.ext]] $tiles
}

# magic's findlabel needs a window, so the box is set on the label of the tile
proc ::invariants::net_shapes {cell labels net work index} {
    set found [lsearch -inline -index 5 -exact $labels $net]
    if {$found eq ""} {
        error "claimed net $net has no label in $cell"
    }
    lassign $found layer x1 y1 x2 y2
    load $cell
    box ${x1}i ${y1}i ${x2}i ${y2}i
    select clear
    select net $layer

    # select save writes its file at once, into the current folder
    set back [pwd]
    cd $work
    cellname timestamp __SELECT__ 0
    select save ${cell}_${index}_$net
    cd $back
    dict get [read_mag [file join $work ${cell}_${index}_$net.mag]] layers
}

# every rule of each tile found in the cell, then the ring that a cell without a
# class of its own draws around its tiles: {verdicts lines}
proc ::invariants::check_cell {flat extraction tiles} {
    set top [lindex $tiles 0]
    set inner [lrange $tiles 1 end]
    set classed [dict exists [dict get $top claims] class]
    if {!$classed && [llength $inner] == 0} {
        error "the cell holds no class claim"
    }
    set layers [dict get $flat layers]
    set placed [place_devices $extraction $layers]
    if {$classed} {
        lassign [check_tile [dict get $top claims] $layers $placed [dict get $top nets]] verdicts lines
    } else {
        lassign [outer_ring $layers $placed $top $inner] verdicts lines
    }

    foreach tile $inner {
        set path [dict get $tile path]
        set box [dict get $tile boundary]
        lassign $box bx1 by1 bx2 by2
        set inside [lmap device $placed {
            lassign [dict get $device rect] x1 y1 x2 y2
            if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
                continue
            }
            set device
        }]
        set nets [dict map {net shapes} [dict get $tile nets] {layers_within $shapes $box}]
        lassign [check_tile [dict get $tile claims] [layers_within $layers $box] $inside $nets] tile_verdicts tile_lines
        lappend lines "" "tile $path ([dict get $tile cell]) in [join [lmap value $box {um $value}] { }] um, [lindex $tile_lines 0]"
        lappend lines {*}[lrange $tile_lines 1 end]
        dict for {rule verdict} $tile_verdicts {
            dict set verdicts "$path $rule" $verdict
        }
    }
    list $verdicts $lines
}

# a cell without a class of its own: the ring it draws must enclose every device of its
# tiles without the help of their own rings
proc ::invariants::outer_ring {layers devices top tiles} {
    set count [llength $tiles]
    set lines [list "cell without a class of its own, holding $count [expr {$count == 1 ? "tile" : "tiles"}]"]
    set claims [dict get $top claims]
    if {![dict exists $claims ring]} {
        lappend lines "" "rule ring: not applicable, the cell draws no ring of its own"
        return [list {ring n/a} $lines]
    }
    set type [lindex [dict get $claims ring] 0 0]
    foreach tile $tiles {
        set layers [layers_within $layers [dict get $tile boundary] cut_out]
    }
    set gates [lmap device $devices {list [dict get $device type] {*}[dict get $device rect]}]
    set result [ring_check $layers $gates $type]
    set verdict [expr {[dict get $result verdict] eq "closed" ? "pass" : "fail"}]
    lappend lines "" "rule ring: $verdict" "  the cell's own ring, with every tile's area left out: [dict get $result text]"
    list [dict create ring $verdict] $lines
}

# every rule of the claimed class on one tile's devices and layers: {verdicts lines}
proc ::invariants::check_tile {claims layers placed nets} {
    variable applies
    variable not_applicable
    if {![dict exists $claims class]} {
        error "the cell holds no class claim"
    }
    set class [lindex [dict get $claims class] 0 0]
    set verdicts {}
    set lines [list "class $class"]
    if {[dict exists $not_applicable $class]} {
        foreach rule {dummies centroid ring symmetry} {
            dict set verdicts $rule n/a
            lappend lines "" "rule $rule: not applicable, [dict get $not_applicable $class]"
        }
        return [list $verdicts $lines]
    }
    if {![dict exists $applies $class]} {
        error "no rules are known for class $class"
    }

    set devices [mark_devices $placed $claims]
    if {[llength $devices] == 0} {
        error "the cell holds no device"
    }
    set capacitors {}
    foreach device $devices {
        if {[dict get $device kind] eq "cap"} {
            lappend capacitors $device
        }
    }
    if {$class eq "caparray" && [llength $capacitors] == 0} {
        error "the cell holds no capacitor"
    }
    foreach rule [dict get $applies $class] {
        switch -glob -- $class/$rule {
            caparray/dummies { lassign [cap_dummy_rule $capacitors] verdict text }
            caparray/centroid { lassign [cap_centroid_rule $capacitors $claims] verdict text }
            */dummies { lassign [dummy_rule $devices $layers $claims] verdict text }
            */centroid { lassign [centroid_rule $devices] verdict text }
            */ring { lassign [ring_rule $layers $devices] verdict text }
            */symmetry { lassign [symmetry_rule $nets $devices $claims] verdict text }
        }
        dict set verdicts $rule $verdict
        lappend lines "" "rule $rule: $verdict" {*}$text
    }
    list $verdicts $lines
}

proc ::invariants::ring_rule {layers devices} {
    set types [lsort -unique [lmap device $devices {dict get $device type}]]
    if {[llength $types] != 1} {
        error "devices of types [join $types {, }] share one ring"
    }
    set gates [lmap device $devices {list [dict get $device type] {*}[dict get $device rect]}]
    set result [ring_check $layers $gates [ring_type_for [lindex $types 0]]]
    list [expr {[dict get $result verdict] eq "closed" ? "pass" : "fail"}] \
        [list "  [dict get $result text]"]
}

# matched nets compared as images about the centre of the units, and each net that is
# claimed as its own image compared with itself about both centre lines
proc ::invariants::symmetry_rule {nets devices claims} {
    if {![dict exists $claims match] && ![dict exists $claims self]} {
        error "the cell claims no matched nets"
    }
    set xs {}
    set ys {}
    foreach device $devices {
        if {[dict get $device role] eq "unit"} {
            lassign [dict get $device rect] x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set centre [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
                     [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    set comparisons {}
    if {[dict exists $claims match]} {
        foreach claim [dict get $claims match] {
            lassign [split [lindex $claim 0] :] first second
            lappend comparisons [list "$first and $second" $first $second {point mirror_x mirror_y}]
        }
    }
    if {[dict exists $claims self]} {
        foreach claim [dict get $claims self] {
            set net [lindex $claim 0]
            lappend comparisons [list "$net about the vertical centre line" $net $net mirror_x]
            lappend comparisons [list "$net about the horizontal centre line" $net $net mirror_y]
        }
    }
    set lines {}
    set faults 0
    foreach comparison $comparisons {
        lassign $comparison title first second transforms
        set result [symmetry_compare [dict get $nets $first] [dict get $nets $second] $centre $transforms]
        if {![dict get $result pass]} {
            incr faults
        }
        lappend lines "  $title:"
        foreach line [split [dict get $result text] \n] {
            lappend lines "    $line"
        }
    }
    list [expr {$faults ? "fail" : "pass"}] $lines
}

proc ::invariants::report {path cell source lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "invariants of $cell, measured on $source"
    puts $channel [join $lines \n]
    close $channel
}

set path [lindex $argv end-1]
set outdir [lindex $argv end]
set cell [file rootname [file tail $path]]
set status 1
if {[catch {
    lassign [::invariants::magic_stage $path [file join $outdir work $cell]] flat extraction tiles
    lassign [::invariants::check_cell $flat $extraction $tiles] verdicts lines
    set failed [dict keys [dict filter $verdicts value fail]]
    lappend lines "" "verdict: [expr {[llength $failed] ? "FAIL, [join $failed {, }]" : "pass"}]"
    set status [expr {[llength $failed] > 0}]
} message]} {
    set lines [list "error: $message" "" "verdict: FAIL, the cell could not be checked"]
}
::invariants::report [file join $outdir $cell.txt] $cell $path $lines
puts [join $lines \n]
exit $status
