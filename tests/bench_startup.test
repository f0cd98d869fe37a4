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
        dict set runs $case [simulate tests/cases/$case.toml startup --corner tt --schematic]
    }
    dict get $runs $case
}

# a run that prints no settle_cycles fails, and its values file still holds held_error
proc refused {case} {
    if {![catch {run $case} message]} {
        return "settle_cycles was printed"
    }
    if {![string match "*no line 'settle_cycles = number' was printed*" $message]} {
        return $message
    }
    value [read_values build/signoff/$case.sim.startup/spec/values.csv] held_error
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# settling through 2 pF, counted by hand in each stand-in
test startup-1.1 {a 20 ns time constant settles in cycle 3} -body {
    list [value [run startup_rc] settle] [within [value [run startup_rc] held_error] 0 0.001]
} -result {3.0 1}

test startup-1.2 {0.903 mV left in cycle 3 is inside the 1 mV band} -body {
    value [run startup_rc_10k7] settle
} -result 3.0

test startup-1.3 {1.111 mV left in cycle 3 is outside the 1 mV band} -body {
    value [run startup_rc_11k1] settle
} -result 4.0

# the last held difference against 0.4 V, on both sides of the 5 mV window
test startup-2.1 {a switch that never drives its outputs prints no settle_cycles} -body {
    within [refused startup_dead] -400 0.001
} -result 1

test startup-2.2 {a held difference 6 mV over 0.4 V prints no settle_cycles} -body {
    within [refused startup_over6] 6 0.001
} -result 1

test startup-2.3 {a held difference 4 mV over 0.4 V settles in cycle 1} -body {
    list [value [run startup_over4] settle] [within [value [run startup_over4] held_error] 4 0.001]
} -result {1.0 1}

test startup-2.4 {a held difference 6 mV under 0.4 V prints no settle_cycles} -body {
    within [refused startup_under6] -6 0.001
} -result 1

test startup-2.5 {a held difference 4 mV under 0.4 V settles in cycle 1} -body {
    list [value [run startup_under4] settle] [within [value [run startup_under4] held_error] -4 0.001]
} -result {1.0 1}

# inputs
test startup-3.1 {a case configuration naming a missing deck fails} -body {
    run startup_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/startup_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
