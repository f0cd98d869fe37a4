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
        dict set runs $case [simulate tests/cases/$case.toml pedestal --corner tt --schematic]
    }
    dict get $runs $case
}

# a run that prints no differential figure fails, and its values file still holds both sides
proc refused {case} {
    if {![catch {run $case} message]} {
        return "pedestal_diff_mv was printed"
    }
    if {![string match "*no line 'pedestal_diff*_mv = number' was printed*" $message]} {
        return $message
    }
    set values [read_values build/signoff/$case.sim.pedestal/spec/values.csv]
    list [value $values p] [value $values n]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# held figures of a case, each against Q / C within 2 %, and a side without charge within 0.1 uV
proc matches {value expected} {
    if {$expected == 0} {
        return [within $value 0 1e-4]
    }
    near $value $expected 0.02
}

proc reads {case p n difference} {
    set values [run $case]
    list [matches [value $values p] $p] [matches [value $values n] $n] \
        [matches [value $values diff] $difference] [matches [value $values diff_abs] [expr {abs($difference)}]]
}

# charge put onto one output in hold, on each side
test pedestal-1.1 {2 fC onto outp reads 1 mV on the p side and a difference of 1 mV} -body {
    reads pedestal_charge_p 1.0 0.0 1.0
} -result {1 1 1 1}

test pedestal-1.2 {2 fC onto outn reads 1 mV on the n side and a difference of -1 mV} -body {
    reads pedestal_charge_n 0.0 1.0 -1.0
} -result {1 1 1 1}

# unequal charges taken from both outputs, in both orders
test pedestal-1.3 {3 fC from outp and 1.2 fC from outn read a difference of -0.9 mV} -body {
    reads pedestal_removed_more_p -1.5 -0.6 -0.9
} -result {1 1 1 1}

test pedestal-1.4 {1.2 fC from outp and 3 fC from outn read a difference of 0.9 mV} -body {
    reads pedestal_removed_more_n -0.6 -1.5 0.9
} -result {1 1 1 1}

test pedestal-1.5 {switches that inject no charge read zero} -body {
    set values [run pedestal_none]
    list [within [value $values diff] 0 1e-4] [within [value $values p] 0 1e-4] [within [value $values n] 0 1e-4]
} -result {1 1 1}

# the held common mode against 0.9 V, on both sides of the 50 mV window
test pedestal-2.1 {a switch that never drives its outputs prints no differential figure} -body {
    lmap side [refused pedestal_dead] {within $side -900 0.001}
} -result {1 1}

test pedestal-2.2 {a common mode 51 mV over 0.9 V prints no differential figure} -body {
    lmap side [refused pedestal_cm_over51] expected {57 45} {within $side $expected 0.001}
} -result {1 1}

test pedestal-2.3 {a common mode 49 mV over 0.9 V reads a difference of 12 mV} -body {
    set values [run pedestal_cm_over49]
    list [within [value $values diff] 12 0.001] [within [value $values diff_abs] 12 0.001]
} -result {1 1}

test pedestal-2.4 {a common mode 51 mV under 0.9 V prints no differential figure} -body {
    lmap side [refused pedestal_cm_under51] expected {-45 -57} {within $side $expected 0.001}
} -result {1 1}

test pedestal-2.5 {a common mode 49 mV under 0.9 V reads a difference of 12 mV} -body {
    set values [run pedestal_cm_under49]
    list [within [value $values diff] 12 0.001] [within [value $values diff_abs] 12 0.001]
} -result {1 1}

# inputs
test pedestal-3.1 {a case configuration naming a missing deck fails} -body {
    run pedestal_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/pedestal_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
