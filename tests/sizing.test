package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source blocks/bootswitch/sizing.tcl
set nfet sky130_fd_pr__nfet_01v8
set global [kit::model_file models_global.spice]
set capacitors [kit::model_file models_capacitors.spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc sizing {args} {
    if {[catch {exec [info nameofexecutable] blocks/bootswitch/sizing.tcl {*}$args 2>@1} output]} {
        error [regsub {\nchild process exited abnormally$} $output ""]
    }
    return $output
}

# mim unit of 4 um: carea = sw_cap_mim_ca (w + dw) (l + dw), so at tt 2.0 fF/um2 x 4.15^2
# = 34.445 fF, at cap low 1.78 x 4.055^2 = 29.2686 fF and at cap high 2.23 x 4.245^2 = 40.1847 fF
test sizing-1 {mim unit of 4 um at tt against the hand value} -body {
    near [expr {[kit::mim_capacitance 4 4 nom] * 1e15}] 34.445 1e-4
} -result 1

test sizing-2 {mim unit of 4 um at the low and high capacitor corners} -body {
    list [near [expr {[kit::mim_capacitance 4 4 low] * 1e15}] 29.2686 1e-4] \
        [near [expr {[kit::mim_capacitance 4 4 high] * 1e15}] 40.1847 1e-4]
} -result {1 1}

test sizing-3 {the quarter-area unit of 2 um at tt} -body {
    near [expr {[kit::mim_capacitance 2 2 nom] * 1e15}] [expr {2.0 * 2.15 * 2.15}] 1e-4
} -result 1

# threshold of nfet_01v8 at W = 2.5, L = 0.15 um, tt, 27 C, by hand from bin nshort_model.32
# of the combined library's models_fet.spice:
#   + lint = {1.1932E-8-sw_polycd} ... wint = {2.1859E-8+sw_activecd}   (both shifts 0 at tt)
#   + ngcon = 1 vth0 = 0.759048887425729 lvth0 = -4.230100381211201E-8
#   + wvth0 = -1.6256345045912E-7 pvth0 = 2.646483369508436E-14 k1 = 0.90707349
#   + w0 = 0 lpe0 = 1.0325E-7 ... k3 = 2 ... ndep = 1.7E17 ... toxe = 4.148E-9 ... tnom = 30
#   + ute = -1.3190432 kt1 = -0.215534954549333 lkt1 = -6.27779066888529E-9
#   + wkt1 = -1.047286118636677E-7 pkt1 = 1.855891955419355E-14
# Leff = 0.15 - 2 x 0.011932 = 0.126136 um, Weff = 2.5 - 2 x 0.021859 = 2.456282 um
# vth0 = 0.759049 - 0.335361 - 0.066183 + 0.085419 = 0.442924 V
# phis = 0.4 + 0.0261234 ln(1.7e17 / 1.8512e10) = 0.818835 V (BSIM4 at 30 C)
# lpe0 term 0.907073 (sqrt(1 + 0.103250 / 0.126136) - 1) sqrt(0.818835) = 0.286084 V
# k3 term 2 x 4.148e-9 x 0.818835 / 2.456282e-6 = 0.002766 V
# kt1 = -0.215535 - 0.049770 - 0.042637 + 0.059902 = -0.248041 V, (300.15 / 303.15 - 1) kt1 = 0.002455 V
# sum 0.734229 V
test sizing-4 {threshold at tt, 27 C against the hand value} -body {
    set constants [kit::fet_constants $nfet 2.5 0.15 tt]
    list [dict get $constants bin] [near [kit::threshold $constants 27] 0.734229 1e-4]
} -result {nshort_model.32 1}

# the ss shift is 0.015 V times the geometry factor 1.7321, with polycd 5.5 nm and activecd
# 22.5 nm moving Leff and Weff, so only its sign and size are checked here
test sizing-5 {ss is slower than tt and ff faster, at every temperature} -body {
    set result {}
    foreach temp {-40 27 125} {
        set tt [kit::threshold [kit::fet_constants $nfet 2.5 0.15 tt] $temp]
        set ss [kit::threshold [kit::fet_constants $nfet 2.5 0.15 ss] $temp]
        set ff [kit::threshold [kit::fet_constants $nfet 2.5 0.15 ff] $temp]
        lappend result [expr {$ss - $tt > 0.02 && $ss - $tt < 0.04 && $ff < $tt}]
    }
    set result
} -result {1 1 1}

# bins: the lower bounds are inclusive, the upper ones exclusive
test sizing-6 {a length on the lower bound of a bin takes that bin} -body {
    dict get [kit::model_card $nfet 2.5 0.18] name
} -result nshort_model.31

test sizing-7 {a length just under a bound takes the bin below} -body {
    dict get [kit::model_card $nfet 2.5 0.1799] name
} -result nshort_model.32

test sizing-8 {a width past the only bin fails} -body {
    kit::model_card $nfet 3 0.15 tests/cases/sizing_fet_one_bin.spice
} -returnCodes error -result {tests/cases/sizing_fet_one_bin.spice has 0 bins of sky130_fd_pr__nfet_01v8 for W = 3 um, L = 0.15 um, not one}

test sizing-9 {one bin without l, w and p terms} -body {
    # vth0 0.759049 with Leff and Weff as above: 0.759049 + 0.286084 + 0.002766 - 0.215535 x 0.009896
    set constants [kit::fet_constants $nfet 2.5 0.15 tt tests/cases/sizing_fet_one_bin.spice]
    near [kit::threshold $constants 27] [expr {0.759049 + 0.286084 + 0.002766 + 0.215535 * 0.0098961}] 1e-4
} -result 1

# missing and garbled model files
test sizing-10 {a missing model file fails, naming the file and what was read} -body {
    sizing -fet tests/cases/sizing_no_such_models.spice
} -returnCodes error -result {sizing: reading vth0, kt1, toxe, cgso and the bin of MS at tt: model file tests/cases/sizing_no_such_models.spice is missing}

test sizing-11 {a model card without kt1 fails, naming the file and the parameter} -body {
    sizing -fet tests/cases/sizing_fet_no_kt1.spice
} -returnCodes error -result {sizing: reading vth0, kt1, toxe, cgso and the bin of MS at tt: tests/cases/sizing_fet_no_kt1.spice gives nshort_model.32 no kt1}

test sizing-12 {capacitor parameters without the area capacitance fail, naming the file and the parameter} -body {
    kit::mim_capacitance 4 4 nom $capacitors $global tests/cases/sizing_cap_no_area.spice
} -returnCodes error -result "sw_cap_mim_ca is defined in none of tests/cases/sizing_cap_no_area.spice, $global"

test sizing-13 {a missing capacitor model file fails} -body {
    sizing -capacitors tests/cases/sizing_no_such_models.spice
} -returnCodes error -match glob -result {sizing: reading the MIM area and edge at cap nom: model file tests/cases/sizing_no_such_models.spice is missing}

test sizing-14 {a pmos threshold is refused rather than estimated} -body {
    kit::threshold [kit::fet_constants sky130_fd_pr__pfet_01v8 1 0.15 tt] 27
} -returnCodes error -result {the threshold estimate of pshort_model.32 is not handled: only nmos bins are}

# size table of the library manual
test sizing-15 {a tile in the size table is read as it stands} -body {
    sizing::array_area [sizing::size_table doc/library.rst] 4 8 strip
} -result {946 caparray_4_8s}

test sizing-16 {a unit count between two tiles is interpolated} -body {
    lindex [sizing::array_area [sizing::size_table doc/library.rst] 4 12 strip] 0
} -result 1299.5

test sizing-17 {a unit count past the table fails} -body {
    sizing::array_area [sizing::size_table doc/library.rst] 4 33 strip
} -returnCodes error -result {the size table has no strip array of 4 um units around 33 units a group}

test sizing-18 {a missing manual fails} -body {
    sizing -library tests/cases/sizing_no_such_library.rst
} -returnCodes error -result {sizing: reading the capacitor-array size table: size table tests/cases/sizing_no_such_library.rst is missing}

# worst and least in both orders
test sizing-19 {the greatest value is found in either order} -body {
    list [sizing::greatest {ss_hot 70.1 tt 45.2}] [sizing::greatest {tt 45.2 ss_hot 70.1}]
} -result {ss_hot ss_hot}

test sizing-20 {the least value is found in either order} -body {
    list [sizing::least {ss_hot 98.5 tt 110.2}] [sizing::least {tt 110.2 ss_hot 98.5}]
} -result {ss_hot ss_hot}

test sizing-21 {a switch that is off counts as the greatest resistance} -body {
    list [sizing::greatest {ff_cold 1834.9 ss_cold Inf}] [sizing::greatest {ss_cold Inf ff_cold 1834.9}]
} -result {ss_cold ss_cold}

# options
test sizing-22 {an unknown option fails} -body {
    sizing -cb 12
} -returnCodes error -match glob -result {sizing: unknown option -cb; known: *}

test sizing-23 {a boost capacitor of no units fails} -body {
    sizing -cb-units 0
} -returnCodes error -result {sizing: -cb-units must be a positive integer, not "0"}

test sizing-24 {a garbled device size fails} -body {
    sizing -mb 0.42x0.5
} -returnCodes error -result {sizing: -mb must be W/L in um, not "0.42x0.5"}

test sizing-25 {the run prints every figure that a bench measures} -body {
    set output [sizing]
    lmap name {ron_max_ohm sfdr_db pedestal_diff_mv idd_avg_ua settle_cycles area_um2 quarter_ron_max_ohm} {
        regexp -line "^$name\\s+\\S+" $output
    }
} -result {1 1 1 1 1 1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
