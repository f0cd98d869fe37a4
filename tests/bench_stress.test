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
        dict set runs $case [simulate tests/cases/$case.toml stress --corner tt --schematic]
    }
    dict get $runs $case
}

proc reads {row expected} {
    expr {abs([value [run stress_pairs] $row] - $expected) <= 0.001 * max(1, abs($expected))}
}

# offsets set by hand in the stand-in, different on each side
test stress-1.1 {the p side reads its four offsets} -body {
    list [reads bot_in_p 0.31] [reads ctl_bot_p -0.52] [reads top_ctl_p 1.23] [reads gate_out_p 1.44]
} -result {1 1 1 1}

test stress-1.2 {the n side reads its four offsets} -body {
    list [reads bot_in_n 0.37] [reads ctl_bot_n 0.58] [reads top_ctl_n 1.29] [reads gate_out_n 1.47]
} -result {1 1 1 1}

# a 300 ps pulse, and on the n side a larger offset of the other sense outside it
test stress-2.1 {bot - in is the largest value over the run in its own sense} -body {
    list [reads bot_in_p 0.31] [reads bot_in_n 0.37] [reads bot_in_n 0.5]
} -result {1 1 0}

test stress-2.2 {ctl - bot keeps its sign, so top - ctl and ctl - bot are not exchanged} -body {
    list [reads ctl_bot_p -0.52] [reads ctl_bot_p 0.52]
} -result {1 0}

# 10 to 90 % of the supply on a pulse with 120 ps fall and 80 ps rise
test stress-2.3 {the kick edges read 96 ps falling and 64 ps rising} -body {
    list [reads kick_fall 96] [reads kick_rise 64]
} -result {1 1}

test stress-3.1 {a case configuration naming a missing deck fails} -body {
    run stress_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/stress_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
