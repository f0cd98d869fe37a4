package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl

# one schematic run of each stand-in at tt, kept for the tests that read it again
set runs {}
proc run {case} {
    global runs
    if {![dict exists $runs $case]} {
        dict set runs $case [simulate tests/cases/$case.toml track_hold --corner tt --schematic]
    }
    dict get $runs $case
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# supply current
test track_hold-1.1 {2 pF switched to vdd once a period draws C V f = 36 uA} -body {
    near [value [run track_hold_switched_cap] idd] 36.0018 0.02
} -result 1

test track_hold-1.2 {a stand-in that switches no capacitor draws only its 1 gohm} -body {
    within [value [run track_hold_offset_in_hold] idd] 0.0018 0.0005
} -result 1

# read in hold
test track_hold-2.1 {the held values carry the 200 mV that the stand-in adds in hold only} -body {
    within [value [run track_hold_offset_in_hold] offset] 200 1
} -result 1

test track_hold-2.2 {the held values swing 1.6 V at the tone} -body {
    within [value [run track_hold_offset_in_hold] amplitude] 1.6 0.001
} -result 1

# known distortion, hand value 49.813 dB
test track_hold-3.1 {sfdr_db of a cubic output is the hand value} -body {
    within [value [run track_hold_cubic] sfdr] 49.813 0.05
} -result 1

test track_hold-3.2 {sfdr_spice_db of a cubic output is the hand value} -body {
    within [value [run track_hold_cubic] sfdr_spice] 49.813 0.05
} -result 1

test track_hold-3.3 {the post script and the ngspice fft agree within 0.5 dB} -body {
    set values [run track_hold_cubic]
    within [value $values sfdr] [value $values sfdr_spice] 0.5
} -result 1

test track_hold-3.4 {the tone of a cubic output is 1.58464 V} -body {
    within [value [run track_hold_cubic] amplitude] 1.58464 0.001
} -result 1

# inputs
test track_hold-4.1 {a case configuration naming a missing deck fails} -body {
    run track_hold_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/track_hold_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
