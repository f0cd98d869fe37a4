package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/values.tcl

# the known-offset runs go through signoff sim on the extracted pair at tt
proc offset {config args} {
    set values [simulate $config diffpair --corner tt {*}$args]
    list [value $values offset] [value $values offset_abs]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# known offsets, both sides
test diffpair-1.1 {1 mV in series with ga reads +1000 uV} -body {
    lassign [offset tests/cases/diffpair_series_ga.toml] signed magnitude
    list [near $signed 1000.0 0.01] [near $magnitude 1000.0 0.01]
} -result {1 1}

test diffpair-1.2 {1 mV in series with gb reads -1000 uV} -body {
    lassign [offset tests/cases/diffpair_series_gb.toml] signed magnitude
    list [near $signed -1000.0 0.01] [near $magnitude 1000.0 0.01]
} -result {1 1}

# the pair is symmetric to a few nV, so the 10 uV sweep step must not show
test diffpair-1.3 {the known offset is resolved to better than 1 uV} -body {
    lassign [offset tests/cases/diffpair_series_ga.toml] signed
    expr {abs($signed - 1000.0) < 1.0}
} -result 1

# sweep edges at plus and minus 20 mV
test diffpair-2.1 {19.9 mV in series with ga, just inside the sweep} -body {
    near [lindex [offset tests/cases/diffpair_series_ga.toml --at series=0.0199] 0] 19900.0 0.01
} -result 1

test diffpair-2.2 {19.9 mV in series with gb, just inside the sweep} -body {
    near [lindex [offset tests/cases/diffpair_series_gb.toml --at series=0.0199] 0] -19900.0 0.01
} -result 1

test diffpair-2.3 {20.1 mV in series with ga, just past the sweep, gives no figure} -body {
    offset tests/cases/diffpair_series_ga.toml --at series=0.0201
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

test diffpair-2.4 {20.1 mV in series with gb, just past the sweep, gives no figure} -body {
    offset tests/cases/diffpair_series_gb.toml --at series=0.0201
} -returnCodes error -match glob -result {signoff sim *exited 1*found nothing*}

# inputs
test diffpair-3.1 {a case configuration naming a missing deck fails} -body {
    offset tests/cases/diffpair_missing_deck.toml
} -returnCodes error -match glob -result {signoff sim *exited 2*no file tests/cases/diffpair_absent.sp*}

# the case decks must follow the bench, so a bench change cannot leave them behind
proc deck_lines {path} {
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    return $lines
}

test diffpair-3.2 {each case deck is the bench with the series source added} -body {
    set bench [deck_lines bench/diffpair.sp]
    set dut [lsearch -regexp $bench {^Xdut\s}]
    lmap side {a b} {
        set case [deck_lines tests/cases/diffpair_series_g$side.sp]
        set start [lsearch -regexp $case {^\* the . gates sit}]
        expr {[lreplace $case $start [expr {$start + 2}]] eq [lreplace $bench $dut $dut]
            && [lindex $case $start+1] eq "Vseries g$side g${side}i {series}"}
    }
} -result {1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
