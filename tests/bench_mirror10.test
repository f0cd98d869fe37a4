package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl

# one schematic run of each case at tt, kept for the tests that read it again
set runs {}
proc run {case} {
    global runs
    if {![dict exists $runs $case]} {
        dict set runs $case [simulate tests/cases/$case.toml mirror --corner tt --schematic]
    }
    dict get $runs $case
}

proc ratio {case} {
    value [run $case] ratio
}

# whether a case deck is the bench with its Xdut line placing another cell
proc places {bench case cell} {
    set lines [deck_lines $bench]
    set dut [lsearch -regexp $lines {^Xdut\s}]
    if {$dut < 0} {
        error "$bench has no Xdut line"
    }
    set moved [regsub {\S+$} [lindex $lines $dut] $cell]
    expr {[deck_lines $case] eq [lreplace $lines $dut $dut $moved]}
}

# known ratios, tight enough that an inverted or doubled ratio cannot pass
test mirror-1.1 {4 reference and 40 output units read 10.00 within 0.1 %} -body {
    near [ratio mirror10_ratio] 10.0 0.001
} -result 1

test mirror-1.2 {4 reference and 36 output units read 9.00 within 0.1 %} -body {
    near [ratio mirror9_ratio] 9.0 0.001
} -result 1

test mirror-1.3 {each tile fails the other's reading} -body {
    list [near [ratio mirror9_ratio] 10.0 0.001] [near [ratio mirror10_ratio] 9.0 0.001]
} -result {0 0}

# gm_id belongs to one unit at 2.5 uA, so the output count must not show in it
test mirror-2.1 {gm_id is equal on both tiles within 0.1 %} -body {
    near [value [run mirror9_ratio] gm_id] [value [run mirror10_ratio] gm_id] 0.001
} -result 1

# mirror9 and mirror10_l2 share the L = 2 um unit and differ only in the output count
test mirror-2.4 {gm_id is equal on 4:36 and 4:40 of one unit within 0.1 %} -body {
    near [value [run mirror9_ratio] gm_id] [value [run mirror10_l2_ratio] gm_id] 0.001
} -result 1

test mirror-2.5 {the 4:40 case deck on mirror10_l2 is the bench placing that cell} -body {
    places bench/mirror10.sp tests/cases/mirror10_l2_ratio.sp mirror10_l2
} -result 1

# a lone unit at 2.5 uA gives the operating-point gm/Id. the bench reads the slope at the
# terminals, 0.06 % (L = 8 um) and 0.13 % (L = 2 um) under the device's own figure, which
# the model takes inside its source and drain resistance. without the drain step it would
# read 0.2 % and 0.4 % over
proc unit_gm_id {cell} {
    value [simulate tests/cases/${cell}_unit_gm.toml unit --corner tt --schematic] gm_id
}

test mirror-2.2 {gm_id of mirror10 is the operating point's within 0.25 %} -body {
    near [value [run mirror10_ratio] gm_id] [unit_gm_id mirror10] 0.0025
} -result 1

test mirror-2.3 {gm_id of mirror9 is the operating point's within 0.25 %} -body {
    near [value [run mirror9_ratio] gm_id] [unit_gm_id mirror9] 0.0025
} -result 1

# inputs
test mirror-3.1 {a case configuration naming a missing deck fails} -body {
    run mirror10_missing_deck
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/mirror10_absent.sp*}

test mirror-3.2 {the 4:36 deck is the bench placing mirror9} -body {
    places bench/mirror10.sp tests/cases/mirror9_ratio.sp mirror9
} -result 1

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
