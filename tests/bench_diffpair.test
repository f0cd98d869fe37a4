package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl

# known offsets, both sides
test diffpair-1.1 {1 mV in series with ga reads +1000 uV} -body {
    lassign [offset tests/cases/diffpair_series_ga.toml diffpair] signed magnitude
    list [near $signed 1000.0 0.01] [near $magnitude 1000.0 0.01]
} -result {1 1}

test diffpair-1.2 {1 mV in series with gb reads -1000 uV} -body {
    lassign [offset tests/cases/diffpair_series_gb.toml diffpair] signed magnitude
    list [near $signed -1000.0 0.01] [near $magnitude 1000.0 0.01]
} -result {1 1}

# the pair is symmetric to a few nV, so the 10 uV sweep step must not show
test diffpair-1.3 {the known offset is resolved to better than 1 uV} -body {
    lassign [offset tests/cases/diffpair_series_ga.toml diffpair] signed
    expr {abs($signed - 1000.0) < 1.0}
} -result 1

# sweep edges at plus and minus 20 mV
test diffpair-2.1 {19.9 mV in series with ga, just inside the sweep} -body {
    near [lindex [offset tests/cases/diffpair_series_ga.toml diffpair --at series=0.0199] 0] 19900.0 0.01
} -result 1

test diffpair-2.2 {19.9 mV in series with gb, just inside the sweep} -body {
    near [lindex [offset tests/cases/diffpair_series_gb.toml diffpair --at series=0.0199] 0] -19900.0 0.01
} -result 1

test diffpair-2.3 {20.1 mV in series with ga, just past the sweep, gives no figure} -body {
    offset tests/cases/diffpair_series_ga.toml diffpair --at series=0.0201
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

test diffpair-2.4 {20.1 mV in series with gb, just past the sweep, gives no figure} -body {
    offset tests/cases/diffpair_series_gb.toml diffpair --at series=0.0201
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

# inputs
test diffpair-3.1 {a case configuration naming a missing deck fails} -body {
    offset tests/cases/diffpair_missing_deck.toml diffpair
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/diffpair_absent.sp*}

# the case decks must follow the bench, so a bench change cannot leave them behind
test diffpair-3.2 {each case deck is the bench with the series source added} -body {
    lmap side {a b} {follows_bench bench/diffpair.sp tests/cases/diffpair_series_g$side.sp $side}
} -result {1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
