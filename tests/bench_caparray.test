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
        dict set runs $case [simulate tests/cases/$case.toml caparray --corner tt --schematic]
    }
    dict get $runs $case
}

proc reads {case row expected} {
    near [value [run $case] $row] $expected 0.001
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# plain groups of 1.000 and 1.010 pF, in both orders: 100 (1.010 / 1.000 - 1) = +1.000 %
# and 100 (1.000 / 1.010 - 1) = -0.990 %
test caparray-1.1 {B 1 % over A reads ratio_pct +1.000 within 0.001 %} -body {
    within [value [run caparray_b_over] ratio] 1.000 0.001
} -result 1

test caparray-1.2 {B 1 % over A reads ratio_error_pct 1.000 within 0.001 %} -body {
    within [value [run caparray_b_over] ratio_error] 1.000 0.001
} -result 1

test caparray-1.3 {A 1 % over B reads ratio_pct -0.990 within 0.001 %} -body {
    within [value [run caparray_a_over] ratio] -0.990 0.001
} -result 1

test caparray-1.4 {A 1 % over B reads ratio_error_pct 0.990 within 0.001 %} -body {
    within [value [run caparray_a_over] ratio_error] 0.990 0.001
} -result 1

test caparray-1.5 {each order fails the other's signed reading} -body {
    list [within [value [run caparray_b_over] ratio] -0.990 0.001] \
        [within [value [run caparray_a_over] ratio] 1.000 0.001]
} -result {0 0}

test caparray-1.6 {the plates read 1000 and 1010 fF within 0.1 %} -body {
    list [reads caparray_b_over ca_plate 1000] [reads caparray_b_over cb_plate 1010] \
        [reads caparray_a_over ca_plate 1010] [reads caparray_a_over cb_plate 1000]
} -result {1 1 1 1}

test caparray-1.7 {groups without wiring have none to vss or between them} -body {
    lmap row {a_sub b_sub ab} { value [run caparray_b_over] $row }
} -result {0.0 0.0 0.0}

# wiring in fF: a_top-vss 10, a_bot-vss 20, b_top-vss 40, b_bot-vss 80, a_top-b_top 1.1,
# a_top-b_bot 5, a_bot-b_top 2.3, a_bot-b_bot 0.6
# ca = 1000 + 10 + 1.1 + 5 = 1016.1, cb = 1010 + 40 + 1.1 + 2.3 = 1053.4
# a_sub = 10 + 20 = 30, b_sub = 40 + 80 = 120, ab = 1.1 + 5 + 2.3 + 0.6 = 9.0
# ratio = 100 (1053.4 / 1016.1 - 1) = +3.6709 %
test caparray-2.1 {ca_ff reads the plate and a_top's wiring, 1016.1 fF} -body {
    reads caparray_wiring ca 1016.1
} -result 1

test caparray-2.2 {cb_ff reads the plate and b_top's wiring, 1053.4 fF} -body {
    reads caparray_wiring cb 1053.4
} -result 1

test caparray-2.3 {a_sub_ff reads both A nets to vss, 30 fF} -body {
    reads caparray_wiring a_sub 30
} -result 1

test caparray-2.4 {b_sub_ff reads both B nets to vss, 120 fF} -body {
    reads caparray_wiring b_sub 120
} -result 1

test caparray-2.5 {ab_ff reads all four couplings between the groups, 9.0 fF} -body {
    reads caparray_wiring ab 9.0
} -result 1

test caparray-2.6 {the plates leave the wiring out} -body {
    list [reads caparray_wiring ca_plate 1000] [reads caparray_wiring cb_plate 1010]
} -result {1 1}

test caparray-2.7 {the ratio includes the wiring, +3.6709 %} -body {
    within [value [run caparray_wiring] ratio] 3.6709 0.001
} -result 1

# the same stand-in with A and B exchanged: ratio = 100 (1016.1 / 1053.4 - 1) = -3.5409 %
test caparray-2.8 {exchanged groups exchange every figure} -body {
    list [reads caparray_wiring_swapped ca 1053.4] [reads caparray_wiring_swapped cb 1016.1] \
        [reads caparray_wiring_swapped a_sub 120] [reads caparray_wiring_swapped b_sub 30] \
        [reads caparray_wiring_swapped ab 9.0] \
        [within [value [run caparray_wiring_swapped] ratio] -3.5409 0.001]
} -result {1 1 1 1 1 1}

# 16 kit units of 6 um a group: 16 x 2.0 fF/um2 x (6 + 0.15)^2 = 1210.32 fF, with the
# kit's 0.15 um edge growth that kit::mim_ratio_sigma reads too
test caparray-3.1 {16 kit units of 6 um read 1210.32 fF a group} -body {
    list [reads caparray_mim16 ca 1210.32] [reads caparray_mim16 cb 1210.32] \
        [value [run caparray_mim16] ratio]
} -result {1 1 0.0}

test caparray-3.2 {the kit stand-in holds 16 + 16 units, one a line, without m} -body {
    set lines [deck_lines tests/cases/caparray_mim16.spice]
    list [llength [lsearch -all -regexp $lines {^XA\d+ a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6$}]] \
        [llength [lsearch -all -regexp $lines {^XB\d+ b_top b_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6$}]] \
        [llength [lsearch -all -regexp $lines {^X}]]
} -result {16 16 32}

# 40 fixed-seed samples of the kit stand-in against kit::mim_ratio_sigma 6 6 16 (0.0270 %);
# a 40-sample sigma spreads by about 11 %, and one draw shared by all units would read
# about 4 times the estimate
test caparray-3.3 {the sampled ratio sigma lies within 0.7 to 1.4 of the kit estimate} -body {
    source blocks/kit.tcl
    set values [simulate tests/cases/caparray_mim16_sampled.toml caparray --corner tt --schematic --samples 40]
    set ratio [expr {[value $values ratio_sigma] / [::kit::mim_ratio_sigma 6 6 16]}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

# inputs
test caparray-4.1 {a case configuration naming a missing deck fails} -body {
    run caparray_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/caparray_absent.sp*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
