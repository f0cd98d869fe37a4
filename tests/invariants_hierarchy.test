package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/rules.tcl
source check/hierarchy.tcl
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc resolve {cell} {
    file join tests/cases/hierarchy $cell.mag
}

proc summary {tiles} {
    lmap tile $tiles {
        set claims [dict get $tile claims]
        list [dict get $tile path] [dict get $tile boundary] \
            [expr {[dict exists $claims class] ? [lindex [dict get $claims class] 0] : [dict keys $claims]}]
    }
}

# plain Tcl on hand-written cells

test hierarchy-1 {a shift and a quarter turn move the child's boundary and claims} -body {
    summary [::invariants::tiles top resolve]
} -result {{{} {} ring} {child_0 {100 200 140 220} {pair 120 210}} {child_1 {480 0 500 40} {pair 490 20}}}

test hierarchy-2 {transforms compose down to the grandchild, in the order of the instances} -body {
    lmap instance [::invariants::instances top resolve] {
        list [dict get $instance path] [dict get $instance transform]
    }
} -result {{{} {1 0 0 0 1 0}} {child_0 {1 0 100 0 1 200}} {child_1 {0 -1 500 1 0 0}} {child_0/grandchild_0 {1 0 110 0 1 200}} {child_1/grandchild_0 {0 -1 500 1 0 10}}}

test hierarchy-3 {a cell that holds itself fails} -body {
    ::invariants::instances loop_a resolve
} -returnCodes error -result {cell loop_a contains itself through loop_a > loop_b > loop_a}

test hierarchy-4 {an instance without a transform fails} -body {
    ::invariants::read_mag tests/cases/hierarchy/no_transform.mag 0
} -returnCodes error -match glob -result {*no_transform.mag line 8: the instance child_0 has no transform}

test hierarchy-5 {a garbled transform fails} -body {
    ::invariants::read_mag tests/cases/hierarchy/garbled_transform.mag 0
} -returnCodes error -match glob -result {*line 7: cannot read the transform "transform 1 0 x 0 1 0"}

test hierarchy-6 {an arrayed instance fails} -body {
    ::invariants::read_mag tests/cases/hierarchy/arrayed.mag 0
} -returnCodes error -match glob -result {*line 6: the arrayed instance child_0 cannot be followed}

test hierarchy-6.1 {a use line without an instance id fails} -body {
    ::invariants::read_mag tests/cases/hierarchy/garbled_use.mag 0
} -returnCodes error -match glob -result {*line 5: cannot read the instance "use child"}

test hierarchy-7 {a tile without a boundary below the top fails} -body {
    ::invariants::tiles no_boundary resolve
} -returnCodes error -result {the tile unbounded_0 (unbounded) has no FIXED_BBOX boundary}

test hierarchy-8 {a missing cell fails} -body {
    ::invariants::tiles absent resolve
} -returnCodes error -match glob -result {layout */absent.mag is missing}

test hierarchy-9 {clip keeps the parts inside, cut_out the parts outside, left and right alike} -body {
    list [::invariants::clip {{0 0 10 10} {20 0 30 10} {-5 2 3 4}} {2 0 25 10}] \
        [::invariants::cut_out {{0 0 10 10}} {2 2 8 8}] \
        [::invariants::cut_out {{0 0 10 10}} {-1 -1 5 11}] \
        [::invariants::cut_out {{0 0 10 10}} {5 -1 11 11}]
} -result {{{2 0 10 10} {20 0 25 10} {2 2 3 4}} {{0 0 10 2} {0 8 10 10} {0 2 2 8} {8 2 10 8}} {{5 0 10 10}} {{0 0 5 10}}}

# magic on tiles built into the scratch folder

proc build {case} {
    exec {*}$::magic tiler/build.tcl tests/cases/hierarchy/tile_$case.tcl $::scratch 2>@1
}

proc check {path} {
    set code 0
    if {[catch {exec {*}$::magic check/invariants.tcl $path [file join $::scratch report] 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set report [file join $::scratch report [file rootname [file tail $path]].txt]
    set text ""
    if {[file exists $report]} {
        set channel [open $report]
        set text [string trim [read $channel]]
        close $channel
    }
    list $code $text
}

proc verdicts {text} {
    regexp -all -inline -line {^tile .*$|^rule \S+ \S+$|^rule \S+ not applicable.*$|^verdict: .*$} $text
}

proc edit {path map} {
    set channel [open $path]
    set text [string map $map [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

build ringed_pair
build ringed_abut
file copy [file join $scratch ringed_pair.mag] [file join $scratch ringed_pair.orig]
file copy [file join $scratch ringed_inner.mag] [file join $scratch ringed_inner.orig]
proc restore {} {
    foreach cell {ringed_pair ringed_inner} {
        file copy -force [file join $::scratch $cell.orig] [file join $::scratch $cell.mag]
    }
}

test hierarchy-magic-1 {a ring around a built pair passes its own ring rule and every rule of the pair} -body {
    verdicts [lindex [check [file join $scratch ringed_pair.mag]] 1]
} -match glob -result {{rule ring: pass} {tile ringed_inner_0 (ringed_inner) in * um, class pair} {rule dummies: pass} {rule centroid: pass} {rule ring: pass} {rule symmetry: pass} {verdict: pass}}

test hierarchy-magic-2 {a strip taken out of the outer ring fails it, though the pair's own ring is closed} -body {
    exec [info nameofexecutable] tests/faults/break_ring.tcl [file join $scratch ringed_pair.mag]
    lassign [check [file join $scratch ringed_pair.mag]] code text
    list $code [lrange [verdicts $text] 0 1] [lindex [verdicts $text] 4] [lindex [verdicts $text] end]
} -cleanup restore -result {1 {{rule ring: fail} {tile ringed_inner_0 (ringed_inner) in -1.215 -1.065 6.615 6.915 um, class pair}} {rule ring: pass} {verdict: FAIL, ring}}

# the strap of the lost dummy also leaves the pair's routing unmatched
test hierarchy-magic-3 {a dummy taken out of the pair inside the ring fails the pair's dummy rule} -body {
    exec [info nameofexecutable] tests/faults/remove_dummy.tcl [file join $scratch ringed_inner.mag]
    lassign [check [file join $scratch ringed_pair.mag]] code text
    list $code [lindex [verdicts $text] 2] [lindex [verdicts $text] end]
} -cleanup restore -result {1 {rule dummies: fail} {verdict: FAIL, ringed_inner_0 dummies, ringed_inner_0 symmetry}}

test hierarchy-magic-4 {a tile that magic cannot find fails the check} -body {
    file rename [file join $scratch ringed_inner.mag] [file join $scratch ringed_inner.gone]
    lindex [split [lindex [check [file join $scratch ringed_pair.mag]] 1] \n] 1
} -cleanup {
    file rename [file join $scratch ringed_inner.gone] [file join $scratch ringed_inner.mag]
} -match glob -result {error: cell ringed_inner of the hierarchy could not be read from *}

test hierarchy-magic-5 {a cell without a class or a ring of its own judges only its tiles} -body {
    edit [file join $scratch ringed_pair.mag] {lmt:ring:p lmt:note:p}
    lassign [check [file join $scratch ringed_pair.mag]] code text
    list $code [lindex [verdicts $text] 0] [lindex [verdicts $text] end]
} -cleanup restore -result {0 {rule ring: not applicable, the cell draws no ring of its own} {verdict: pass}}

# a metal 3 stub of 0.5 by 0.2 um drawn by the cell around the pair on the right of the da strap
test hierarchy-magic-5.1 {a shape that the cell around a tile adds to the tile's net fails the tile's symmetry} -body {
    edit [file join $scratch ringed_pair.mag] {"<< labels >>" "<< metal3 >>\nrect 705 900 805 940\n<< labels >>"}
    lassign [check [file join $scratch ringed_pair.mag]] code text
    list $code [lindex [verdicts $text] end] [regexp {da and db:\n    transform point, unmatched 0.1000 um2} $text]
} -cleanup restore -result {1 {verdict: FAIL, ringed_inner_0 symmetry} 1}

test hierarchy-magic-6 {a ring around an abutted array reaches the pairs two levels down} -body {
    lassign [check [file join $scratch nested_ring.mag]] code text
    list $code [regexp -all -line {^tile nested_abut_0/nested_pair_[01] \(nested_pair\)} $text] \
        [llength [regexp -all -inline -line {^rule \S+ pass$} $text]] \
        [llength [regexp -all -inline -line {^rule \S+ not applicable} $text]] [lindex [verdicts $text] end]
} -result {0 2 9 4 {verdict: pass}}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
