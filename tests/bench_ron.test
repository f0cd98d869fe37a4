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
        dict set runs $case [simulate tests/cases/$case.toml ron --corner tt --schematic]
    }
    dict get $runs $case
}

proc reads {case row expected} {
    near [value [run $case] $row] $expected 0.001
}

# resistors conduct in track and hold alike
test ron-1.1 {100 ohm on each side reads ron_max_ohm 100 within 0.1 %} -body {
    reads ron_resistor ron_max 100
} -result 1

test ron-1.2 {100 ohm on each side reads 100 on both sides at 0.9 V} -body {
    list [reads ron_resistor ron_p_max 100] [reads ron_resistor ron_n_max 100] \
        [reads ron_resistor ron_p_0v9 100] [reads ron_resistor ron_n_0v9 100]
} -result {1 1 1 1}

# unequal sides, in both orders
test ron-2.1 {100 ohm on p and 150 ohm on n reads 150} -body {
    reads ron_p100_n150 ron_max 150
} -result 1

test ron-2.2 {150 ohm on p and 100 ohm on n reads 150} -body {
    reads ron_p150_n100 ron_max 150
} -result 1

test ron-2.3 {each side keeps its own resistor in both orders} -body {
    list [reads ron_p100_n150 ron_p_max 100] [reads ron_p100_n150 ron_n_max 150] \
        [reads ron_p150_n100 ron_p_max 150] [reads ron_p150_n100 ron_n_max 100]
} -result {1 1 1 1}

# the clocked stand-in is 100 ohm with clk at vdd and 1 kohm with clk at 0, so a
# reading taken in hold, or over both phases, shows 1 kohm
test ron-3.1 {a switch of 100 ohm in track and 1 kohm in hold reads 100} -body {
    list [reads ron_clocked ron_max 100] [reads ron_clocked ron_p_max 100] \
        [reads ron_clocked ron_n_max 100]
} -result {1 1 1}

# a 160 ohm peak on one side at a known input, the other side at 150 ohm; the
# neighbouring steps read 138.5 ohm
test ron-4.1 {a peak of 160 ohm on p at 0.4 V is the worst, at 0.4 V} -body {
    list [reads ron_peak_p ron_max 160] [reads ron_peak_p ron_p_max 160] \
        [reads ron_peak_p ron_n_max 150] [reads ron_peak_p ron_max_input 0.4]
} -result {1 1 1 1}

test ron-4.2 {a peak of 160 ohm on n at 1.3 V is the worst, at 1.3 V} -body {
    list [reads ron_peak_n ron_max 160] [reads ron_peak_n ron_p_max 150] \
        [reads ron_peak_n ron_n_max 160] [reads ron_peak_n ron_max_input 1.3]
} -result {1 1 1 1}

# switches that do not conduct forwards
test ron-5.1 {open switches print no ron figure} -body {
    run ron_open
} -returnCodes error -match glob -result {signoff sim *exited 1*no line 'ron_max_ohm = number' was printed*}

test ron-5.2 {a side that conducts backwards prints no ron figure} -body {
    run ron_backwards
} -returnCodes error -match glob -result {signoff sim *exited 1*no line 'ron_max_ohm = number' was printed*}

# inputs
test ron-6.1 {a case configuration naming a missing deck fails} -body {
    run ron_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/ron_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
