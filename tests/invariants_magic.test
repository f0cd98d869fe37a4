package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# run the checker on a layout: {exit-code report}
proc check {path} {
    set code 0
    if {[catch {exec {*}$::magic check/invariants.tcl $path $::scratch 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set report [file join $::scratch [file rootname [file tail $path]].txt]
    set text ""
    if {[file exists $report]} {
        set channel [open $report]
        set text [string trim [read $channel]]
        close $channel
    }
    list $code $text
}

# a copy of a built pair, changed by a script or a text substitution
proc damaged {name {script ""} {map {}} {tile diffpair}} {
    set copy [file join $::scratch $name.mag]
    file copy -force build/tiles/$tile.mag $copy
    if {$script ne ""} {
        exec [info nameofexecutable] $script $copy
    }
    if {[llength $map]} {
        set channel [open $copy]
        set text [string map $map [read $channel]]
        close $channel
        set channel [open $copy w]
        puts -nonewline $channel $text
        close $channel
    }
    return $copy
}

# a flat copy of a built tile, written by a Magic script from the tile
proc flattened {name script tile} {
    set copy [file join $::scratch $name.mag]
    exec {*}$::magic $script build/tiles/$tile.mag $copy 2>@1
    return $copy
}

proc verdicts {text} {
    regexp -all -inline -line {^rule \S+ \S+$|^verdict: .*$} $text
}

test invariants-magic-1 {the built pair passes every rule} -body {
    lassign [check build/tiles/diffpair.mag] code text
    list $code [verdicts $text]
} -result {0 {{rule dummies: pass} {rule centroid: pass} {rule ring: pass} {rule symmetry: pass} {verdict: pass}}}

test invariants-magic-2 {a removed outer dummy fails the dummy rule} -body {
    lassign [check [damaged no_dummy tests/faults/remove_dummy.tcl]] code text
    list $code [lindex [verdicts $text] 0] [regexp {DABBA: FAIL, last device} $text]
} -result {1 {rule dummies: fail} 1}

test invariants-magic-3 {a ring cut narrower than a leaf pitch fails the ring rule} -body {
    lassign [check [damaged open_ring tests/faults/break_ring.tcl]] code text
    list $code [lindex [verdicts $text] 2] [regexp {open ring, p expected} $text]
} -result {1 {rule ring: fail} 1}

test invariants-magic-4 {a claimed net without a label fails} -body {
    check [damaged wrong_claim "" {lmt:match:da:db lmt:match:da:dq}]
} -result {1 {invariants of wrong_claim, measured on */wrong_claim.mag
error: claimed net dq has no label in wrong_claim_flat

verdict: FAIL, the cell could not be checked}} -match glob

test invariants-magic-5 {a cell without a class claim fails} -body {
    lindex [split [lindex [check [damaged no_class "" {lmt:class:pair lmt:note:pair}]] 1] \n] 1
} -result {error: the cell holds no class claim}

test invariants-magic-6 {a class with no known rules fails} -body {
    lindex [split [lindex [check [damaged odd_class "" {lmt:class:pair lmt:class:nokit}]] 1] \n] 1
} -result {error: no rules are known for class nokit}

test invariants-magic-7 {a missing layout fails} -body {
    lassign [check [file join $scratch absent.mag]] code text
    list $code [lindex [split $text \n] 1]
} -match glob -result {1 {error: layout */absent.mag is missing}}

test invariants-magic-8 {a garbled layout fails} -body {
    lassign [check tests/cases/invariants/garbled_rect.mag] code text
    list $code [lindex [split $text \n] 1]
} -match glob -result {1 {error: *"0 0 90" is not a rectangle}}

test invariants-magic-9 {an array of abutted tiles has no rule of its own, and each of its tiles passes every rule} -body {
    lassign [check build/tiles/diffpair_abut.mag] code text
    list $code [llength [regexp -all -inline -line {^rule \S+ not applicable, an array of abutted tiles} $text]] \
        [regexp -all -inline -line {^tile diffpair_[0-3] \(diffpair\)} $text] \
        [llength [regexp -all -inline -line {^rule \S+ pass$} $text]]
} -result {0 4 {{tile diffpair_0 (diffpair)} {tile diffpair_1 (diffpair)} {tile diffpair_2 (diffpair)} {tile diffpair_3 (diffpair)}} 16}

# pfet side
test invariants-magic-10 {the built pfet pair passes every rule} -body {
    lassign [check build/tiles/pdiffpair.mag] code text
    list $code [verdicts $text] [regexp {both ends off on vdd} $text]
} -result {0 {{rule dummies: pass} {rule centroid: pass} {rule ring: pass} {rule symmetry: pass} {verdict: pass}} 1}

test invariants-magic-11 {a p ring around pfets fails as the wrong type} -body {
    lassign [check [damaged p_ring_pfet "" {ntap_strip ptap_strip "<< nsubdiff >>" "<< psubdiff >>"} pdiffpair]] code text
    list $code [lindex [verdicts $text] 2] [regexp {wrong_type|wrong type} $text]
} -result {1 {rule ring: fail} 1}

test invariants-magic-12 {an n ring cut narrower than a leaf pitch fails} -body {
    lassign [check [damaged open_n_ring tests/faults/break_ring.tcl {} pdiffpair]] code text
    list $code [lindex [verdicts $text] 2] [regexp {open ring, n expected} $text]
} -result {1 {rule ring: fail} 1}

# the lower left dummy loses its strap to the ring and its column is labelled vss
test invariants-magic-13 {a pfet dummy tied to vss fails} -body {
    lassign [check [damaged pfet_dummy_vss "" {"rect -90 1 -26 399\n" "" "<< labels >>\n" "<< labels >>\nrlabel metal1 -26 1 26 399 0 vss\n"} pdiffpair]] code text
    list $code [lindex [verdicts $text] 0] [regexp {first device: its gate is on vss, not on the body net vdd} $text]
} -result {1 {rule dummies: fail} 1}

# mirror: each net is its own image about both centre lines
test invariants-magic-14 {the built mirror passes every rule, its nets compared with themselves} -body {
    lassign [check build/tiles/mirror9.mag] code text
    list $code [verdicts $text] [regexp -all -line {^  (ref|out|s) about the (vertical|horizontal) centre line:$} $text]
} -result {0 {{rule dummies: pass} {rule centroid: pass} {rule ring: pass} {rule symmetry: pass} {verdict: pass}} 6}

# a metal 2 jog hangs below the lower row's out track at its left end only: 0.3 by 0.24 um,
# so 0.072 um2 unmatched on each side of the centre line, 0.144 um2 in all
test invariants-magic-15 {one extra jog on a self-symmetric net fails} -body {
    lassign [check [damaged mirror_jog "" {"<< metal2 >>\n" "<< metal2 >>\nrect 100 120 160 168\n"} mirror9]] code text
    list $code [lindex [verdicts $text] 3] [regexp {out about the vertical centre line:\n    transform mirror_x, unmatched 0.1440 um2\n[^\n]*\n[^\n]*\n    metal2 [^\n]* unmatched shape at 0.500 0.600 0.800 0.840 fail} $text]
} -result {1 {rule symmetry: fail} 1}

# the ring erased at the lower left corner of the flat diffpair16_4row, which leaves
# the tap bars 0.01 um apart there
test invariants-magic-16 {an opening of 0.01 um at a ring corner fails the ring rule} -body {
    lassign [check [flattened corner_gap tests/cases/ring/corner_gap.tcl diffpair16_4row]] code text
    list $code [lindex [verdicts $text] 2] [regexp {open ring, p expected, exact flood, 40 of 40 devices reached} $text]
} -result {1 {rule ring: fail} 1}

# the gate of the lower left dummy of a flattened mirror10 painted over as diffusion:
# ref is shorted to vss, so the diode-connected end unit reads as off
test invariants-magic-17 {an erased dummy gate fails the dummy rule} -body {
    set copy [file join $scratch mirror_erased.mag]
    exec {*}$magic tests/cases/invariants/erase_dummy_gate.tcl build/tiles/mirror10.mag $copy 2>@1
    lassign [check $copy] code text
    list $code [lindex [verdicts $text] 0] \
        [regexp {ROOOOOOOOOOOOOOOOOOOORD: FAIL, first device: it is claimed as unit R, where a dummy must be; its diffusion runs 8.725 um past its gate} $text] \
        [regexp {dummy claim at 4.200 1.000: FAIL, it lies on no gate} $text]
} -result {1 {rule dummies: fail} 1 1}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
