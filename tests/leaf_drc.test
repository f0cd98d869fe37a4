package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# run the leaf drc script, return {exit-code {cell {count rules}} ...}
proc drc {args} {
    set code 0
    if {[catch {exec {*}$::magic check/leaf_drc.tcl {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set result {}
    foreach line [split $output \n] {
        if {[string match "drc *" $line]} {
            dict set result [lindex $line 1] [lrange $line 2 end]
        }
    }
    return [list $code $result]
}

proc rule_names {rules} {
    lmap rule $rules { regexp -inline {\([^()]*\)$} [lindex $rule 0] }
}

# a lone device leaf has no tap, so only the latch-up tap distance rule may fire
test leaf-drc-1 {every leaf is clean on its own but for the tap distance} -body {
    lassign [drc {*}[glob leaf/*.mag]] code result
    set found {}
    dict for {cell value} $result {
        lassign $value count rules
        set other [lsearch -all -inline -not -exact [rule_names $rules] (LU.2)]
        lappend found $cell [llength $other]
    }
    list $code [lsort -stride 2 $found]
} -result [list 0 [lsort -stride 2 [concat {*}[lmap path [glob leaf/*.mag] {
    list [file rootname [file tail $path]] 0
}]]]]

test leaf-drc-2 {the tap strip alone has no violation} -body {
    lindex [drc leaf/ptap_strip.mag] 1
} -result {ptap_strip {0 {}}}

test leaf-drc-3 {dummies and units abut in a row with a tap and stay clean} -body {
    lindex [drc tests/cases/leaf_row_with_tap.mag] 1
} -result {leaf_row_with_tap {0 {}}}

test leaf-drc-4 {metal 1 at its minimum spacing passes} -body {
    lindex [drc tests/cases/met1_space_28.mag] 1
} -result {met1_space_28 {0 {}}}

test leaf-drc-5 {metal 1 one grid step under its spacing fails} -body {
    lassign [lindex [drc tests/cases/met1_space_27.mag] 1 1] count rules
    list [expr {$count > 0}] [rule_names $rules]
} -result {1 (met1.2)}

test leaf-drc-6 {a missing leaf fails the run} -body {
    lassign [drc tests/cases/no_such_leaf.mag] code result
    list $code [string match missing* [dict get $result no_such_leaf]]
} -result {1 1}

test leaf-drc-7 {a garbled leaf fails the run} -body {
    lassign [drc tests/cases/garbled_rect.mag] code result
    list $code [string match unreadable* [dict get $result garbled_rect]]
} -result {1 1}

test leaf-drc-8 {no cell named fails the run} -body {
    lindex [drc] 0
} -result 1

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
