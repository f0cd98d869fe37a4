package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl

# a lower pfet gate draws more current, and the balance must still read ga above gb
test pdiffpair-1.1 {1 mV in series with ga reads +1000 uV, within 1 % and 1 uV} -body {
    lassign [offset tests/cases/pdiffpair_series_ga.toml pdiffpair] signed magnitude
    list [near $signed 1000.0 0.01] [near $magnitude 1000.0 0.01] [expr {abs($signed - 1000.0) < 1.0}]
} -result {1 1 1}

test pdiffpair-1.2 {1 mV in series with gb reads -1000 uV, within 1 % and 1 uV} -body {
    lassign [offset tests/cases/pdiffpair_series_gb.toml pdiffpair] signed magnitude
    list [near $signed -1000.0 0.01] [near $magnitude 1000.0 0.01] [expr {abs($signed + 1000.0) < 1.0}]
} -result {1 1 1}

# sweep edges at plus and minus 30 mV
test pdiffpair-2.1 {29.9 mV in series with ga, just inside the sweep} -body {
    near [lindex [offset tests/cases/pdiffpair_series_ga.toml pdiffpair --at series=0.0299] 0] 29900.0 0.01
} -result 1

test pdiffpair-2.2 {29.9 mV in series with gb, just inside the sweep} -body {
    near [lindex [offset tests/cases/pdiffpair_series_gb.toml pdiffpair --at series=0.0299] 0] -29900.0 0.01
} -result 1

test pdiffpair-2.3 {30.1 mV in series with ga, just past the sweep, gives no figure} -body {
    offset tests/cases/pdiffpair_series_ga.toml pdiffpair --at series=0.0301
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

test pdiffpair-2.4 {30.1 mV in series with gb, just past the sweep, gives no figure} -body {
    offset tests/cases/pdiffpair_series_gb.toml pdiffpair --at series=0.0301
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

# inputs
test pdiffpair-3.1 {a case configuration naming a missing deck fails} -body {
    offset tests/cases/pdiffpair_missing_deck.toml pdiffpair
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/pdiffpair_absent.sp*}

# the case decks must follow the bench, so a bench change cannot leave them behind
test pdiffpair-3.2 {each case deck is the bench with the series source added} -body {
    lmap side {a b} {follows_bench bench/pdiffpair.sp tests/cases/pdiffpair_series_g$side.sp $side}
} -result {1 1}

test pdiffpair-3.3 {a case deck does not pass for the other gate or the other bench} -body {
    list [follows_bench bench/pdiffpair.sp tests/cases/pdiffpair_series_ga.sp b] \
        [follows_bench bench/pdiffpair.sp tests/cases/pdiffpair_series_gb.sp a] \
        [follows_bench bench/diffpair.sp tests/cases/pdiffpair_series_ga.sp a]
} -result {0 0 0}

test pdiffpair-3.4 {a missing case deck fails} -body {
    follows_bench bench/pdiffpair.sp tests/cases/pdiffpair_absent.sp a
} -returnCodes error -result {deck tests/cases/pdiffpair_absent.sp is missing}

test pdiffpair-3.5 {a bench without the device under test fails} -body {
    follows_bench tests/cases/pdiffpair_series_ga.toml tests/cases/pdiffpair_series_ga.sp a
} -returnCodes error -result {tests/cases/pdiffpair_series_ga.toml has no Xdut line}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
