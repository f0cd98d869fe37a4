# magic -dnull -noconsole -rcfile RC check/capm10.tcl CELL.mag
# exits 1 when a forbidden layer overlaps a MIM capacitor or the cell cannot be checked

set here [file dirname [file normalize [info script]]]
source [file join $here layout_text.tcl]

namespace eval ::capm10 {
    variable leafdir [file join [file dirname $::here] leaf]
    variable capacitor {mimcap mimcapcontact}

    # magic types of each layer named by capm.10, from the types, contact and aliases
    # sections of the sky130A magic tech file; a contact holds both layers it joins,
    # a transistor holds its diffusion (tap for a varactor) and its poly
    variable forbidden {
        nwell {nwell obswell nbase}
        diffusion {
            ndiff pdiff mvndiff mvpdiff ndiffc pdiffc mvndiffc mvpdiffc
            ndiffres pdiffres mvndiffres mvpdiffres
            ndiode pdiode nndiode ndiodec pdiodec nndiodec
            mvndiode mvpdiode mvndiodec mvpdiodec
            ndiodelvt pdiodelvt pdiodehvt ndiodelvtc pdiodelvtc pdiodehvtc
            fomfill
            nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos
            pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt
        }
        tap {
            psubdiff nsubdiff mvpsubdiff mvnsubdiff
            psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont
            varactor mvvaractor varactorhvt sramnvar srampvar
        }
        poly {
            poly polycont xpolycontact polyfill npolyres ppolyres xpolyres rmp
            nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos
            pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt
            varactor mvvaractor varactorhvt sramnvar srampvar
        }
        li {
            locali corelocali rlocali viali lifill
            polycont xpolycontact ndiffc pdiffc mvndiffc mvpdiffc
            psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont
            ndiodec pdiodec nndiodec mvndiodec mvpdiodec ndiodelvtc pdiodelvtc pdiodehvtc
        }
        metal1 {metal1 rmetal1 viali via1 m1fill}
    }

    # deep n-well, the p-well resistor and the extended drain are left out of both lists
    # because the gds output derives n-well from them; so are the obstruction types of
    # the lower planes, which stand for shapes of those layers in an abstract view
    variable harmless {
        pwell
        metal2 rmetal2 via2 m2fill obsm2
        metal3 rmetal3 via3 m3fill obsm3
        metal4 rmetal4 via4 m4fill obsm4
        mimcap2 mimcap2contact
        rm5 metal5 m5fill obsm5 mrdlcontact metalrdl obsmrdl pi2 ubm
        glass fillblock comment obscomment
        error_p error_s error_ps
    }
}

proc ::capm10::um {rect} {
    join [lmap value $rect {format %.3f [expr {$value * 0.005}]}]
}

# overlaps of positive area between shapes of forbidden layers and capacitor rectangles:
# {{layer type capacitor overlap} ...} in internal units
proc ::capm10::overlaps {layers} {
    variable capacitor
    variable forbidden
    set plates {}
    foreach type $capacitor {
        if {[dict exists $layers $type]} {
            lappend plates {*}[dict get $layers $type]
        }
    }
    set found {}
    dict for {layer types} $forbidden {
        foreach type $types {
            if {![dict exists $layers $type]} {
                continue
            }
            foreach shape [dict get $layers $type] {
                lassign $shape sx1 sy1 sx2 sy2
                foreach plate $plates {
                    lassign $plate px1 py1 px2 py2
                    set x1 [expr {max($sx1, $px1)}]
                    set y1 [expr {max($sy1, $py1)}]
                    set x2 [expr {min($sx2, $px2)}]
                    set y2 [expr {min($sy2, $py2)}]
                    if {$x1 < $x2 && $y1 < $y2} {
                        lappend found [list $layer $type $plate [list $x1 $y1 $x2 $y2]]
                    }
                }
            }
        }
    }
    return $found
}

# the report of a flat layout: {status lines}, status 1 on a fail
proc ::capm10::check_layers {cell layers} {
    variable capacitor
    variable forbidden
    variable harmless
    set known [concat $capacitor $harmless {*}[dict values $forbidden]]
    set unknown [lsort [lmap layer [dict keys $layers] {
        if {$layer in $known} continue
        set layer
    }]]
    if {[llength $unknown]} {
        error "$cell holds layers that are neither forbidden under a capacitor nor known to be harmless: [join $unknown {, }]"
    }

    set plates 0
    foreach type $capacitor {
        if {[dict exists $layers $type]} {
            incr plates [llength [dict get $layers $type]]
        }
    }
    if {$plates == 0} {
        return [list 0 [list "capm.10: no MIM capacitor in $cell"]]
    }

    set shapes 0
    foreach type [lsort -unique [concat {*}[dict values $forbidden]]] {
        if {[dict exists $layers $type]} {
            incr shapes [llength [dict get $layers $type]]
        }
    }
    set found [overlaps $layers]
    set lines [lmap overlap $found {
        lassign $overlap layer type plate area
        format "capm.10: %s (%s) over the capacitor rectangle %s, overlap %s um" \
            $layer $type [um $plate] [um $area]
    }]
    if {[llength $found]} {
        lappend lines "capm.10: fail ([llength $found] [expr {[llength $found] == 1 ? "overlap" : "overlaps"}])"
        return [list 1 $lines]
    }
    lappend lines "capm.10: pass ($plates capacitor rectangles, $shapes shapes of forbidden layers)"
    list 0 $lines
}

proc ::capm10::layout_tech {path} {
    set text [::invariants::read_text $path layout]
    if {![regexp -line {^tech (\S+)$} $text -> tech]} {
        error "$path names no technology"
    }
    if {$tech ne "sky130A"} {
        error "$path is drawn in $tech, not sky130A"
    }
}

# flatten a copy in a scratch folder and read it back
proc ::capm10::flat_layers {path} {
    variable leafdir
    ::invariants::read_mag $path 0
    layout_tech $path
    set path [file normalize $path]
    set cell [file rootname [file tail $path]]

    # a built tile names its leaves by a path relative to where it was built,
    # so the uses are found through the search path
    addpath [file dirname $path]
    addpath $leafdir
    load $path
    flatten ${cell}_flat

    # magic reads a missing or damaged subcell as empty or in part, and only warns
    foreach used [cellname list allcells] {
        if {$used in [list (UNNAMED) $cell ${cell}_flat]} {
            continue
        }
        if {"not-found" in [cellname list flags $used]} {
            error "cell $used, used in $cell, cannot be found"
        }
        set file [cellname list filepath $used].mag
        ::invariants::read_mag $file 0
        layout_tech $file
    }

    close [file tempfile scratch]
    file delete $scratch
    file mkdir $scratch
    set back [pwd]
    try {
        load ${cell}_flat
        cd $scratch
        save ${cell}_flat
        cd $back
        set flat [::invariants::read_mag [file join $scratch ${cell}_flat.mag]]
    } finally {
        cd $back
        file delete -force $scratch
    }
    list $cell [dict get $flat layers]
}

if {[namespace exists ::magic]} {
    set status 1
    if {[catch {
        if {[llength $argv] == 0} {
            error "no layout given"
        }
        lassign [::capm10::check_layers {*}[::capm10::flat_layers [lindex $argv end]]] status lines
    } message]} {
        set lines [list "capm.10: error, $message" "capm.10: fail (the cell could not be checked)"]
    }
    puts [join $lines \n]
    exit $status
}
