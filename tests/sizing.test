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

# new options
test sizing-26 {a garbled kick edge fails} -body {
    sizing -kick-edge-ps abc
} -returnCodes error -result {sizing: -kick-edge-ps must be a positive number, not "abc"}

test sizing-27 {bot capacitors of no units fail} -body {
    sizing -bot-units 0
} -returnCodes error -result {sizing: -bot-units must be a positive integer, not "0"}

test sizing-28 {a fractional count of MG units fails} -body {
    sizing -mg-units 1.5
} -returnCodes error -result {sizing: -mg-units must be a positive integer, not "1.5"}

test sizing-29 {a negative clock generator area fails} -body {
    sizing -clockgen-um2 -1
} -returnCodes error -result {sizing: -clockgen-um2 must be a number of at least 0, not "-1"}

# the kit's tech file gives "spacing *mimcap *mimcap 840 touching_ok ... (capm.2a)" in a drc
# section of scalefactor 10, with the cifoutput style drc at scalefactor 10 nanometers, so
# 840 x 10 nm / 10 = 0.84 um
test sizing-30 {the MIM spacing from the kit's tech file} -body {
    sizing::mim_spacing {}
} -result 0.84

test sizing-31 {a missing tech file fails} -body {
    sizing -tech tests/cases/sizing_no_such_tech.tech
} -returnCodes error -result {sizing: reading the MIM spacing: tech file tests/cases/sizing_no_such_tech.tech is missing}

test sizing-32 {a tech file without the MIM spacing fails} -setup {
    set channel [open [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set text [read $channel]
    close $channel
    set channel [file tempfile path]
    puts $channel [regsub -all -line {^.*\(capm\.2a\).*$} $text ""]
    close $channel
} -body {
    sizing::mim_spacing $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {/* gives the capm.2a spacing 0 times, not once}

test sizing-33 {a file that is no tech file fails} -body {
    sizing::mim_spacing tests/cases/sizing_fet_one_bin.spice
} -returnCodes error -result {tests/cases/sizing_fet_one_bin.spice has no cifoutput style drc with a scalefactor in nanometers}

# ute of nshort_model.44 (W 0.42 to 0.55 um, L 1 to 2 um), binunit 2, at tt:
#   + ute = -4.486928109870582 lute = 2.326507878268359E-6
#   + wute = 1.071488941632694E-6 pute = -5.374199383364716E-13
# Leff = 1.2 - 2 x 0.011932 = 1.176136 um, Weff = 0.42 - 2 x 0.021859 = 0.376282 um
# ute = -4.486928 + 1.978094 + 2.847569 - 1.214347 = -0.875612
test sizing-34 {ute of a long narrow bin is binned} -body {
    set constants [kit::fet_constants $nfet 0.42 1.2 tt]
    list [dict get $constants bin] [near [dict get $constants ute] -0.875612 1e-5]
} -result {nshort_model.44 1}

# a made-up device of Weff = Leff = 1 um, Vt 0.5 V, u0 0.03 m2/Vs, Cox 8.6 mF/m2 and no mobility
# degradation or series resistance: 0.5 x 0.03 x 0.0086 x 1 x (1.5 - 0.5)^2 = 129 uA
set square {type 1 bin made_up vth0 0.5 delvto 0 k1 0 k3 0 lpe0 0 w0 0 kt1 0 ndep 1e17 tnom 27
    toxe 4e-9 cox 0.0086 w 1e-6 l 1e-6 leff 1e-6 weff 1e-6 u0 0.03 ute 0 ua 0 ub 0 ua1 0 ub1 0
    rdsw 0 rdswmin 0 prwg 0 prt 0 wr 1 rsh 0 nrs 0 nrd 0}

test sizing-35 {the saturation current is the square law} -body {
    near [sizing::saturation_current $square 27 1.5] 129e-6 1e-6
} -result 1

test sizing-36 {a holding device under its threshold carries no current} -body {
    list [sizing::saturation_current $square 27 0.4] [sizing::kick_ratio 30e-15 1.8 150e-12 0.0]
} -result {0.0 Inf}

# the estimates at the defaults, computed once
set estimate [sizing::estimate [sizing::options {}]]
set output [sizing]

# ctl at tt, MT counted as an nfet, from cox 8.3248 fF/um2 and cgso = cgdo 0.2449068 fF/um
# (printed), and nshort_model.44 for ML1 and ML2 with 0.29 um of drain:
#   + cjs = {sw_nsd_pw_cj} (1.35e-3 F/m2 at tt) cjsws = {3.67354204E-11*sw_func_nsd_pw_cj}
#   + cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}
# gates 3 x (8.3248 x 2 x 0.15 + 2 x 0.2449068 x 2) = 10.431202 fF
# a drain 1.35 x 0.42 x 0.29 + 0.0367354 x (0.42 + 0.58) + 0.2382328 x 0.42 + 0.2449068 x 0.42
# = 0.164430 + 0.036735 + 0.100058 + 0.102861 = 0.404084 fF, two of them 0.808168 fF
# with the 5 fF allowance 16.239370 fF
test sizing-37 {capacitance on ctl at tt against the hand value} -body {
    near [expr {[dict get $estimate corner tt cctl] * 1e15}] 16.239370 1e-4
} -result 1

# at ss_cold, from the printed figures: CK = 30 x 40.185 / 34.445 = 34.99927 fF (the 4 um unit
# at cap high and nom), Cctl 16.22 fF, Vt of MG 0.8201 V, vdd 1.71 V
# 34.99927 x 1.71 / (34.99927 + 16.22) - 0.8201 = 0.348381 V
test sizing-38 {kick lift at ss_cold against the hand value} -body {
    near [dict get $estimate kick lift {}] 0.348381 1e-3
} -result 1

# at ff_cold, from the printed figures: CK = 30 x 29.269 / 34.445 = 25.49194 fF (cap low),
# 25.49194 fF x 1.89 V / 150 ps = 321.198 uA over ML2 52.82 uA = 6.08100
test sizing-39 {kick current over the current of ML2 against the hand value} -body {
    set figure [dict get $estimate kick ratio off]
    list [dict get $figure corner] [near [dict get $figure value] 6.08100 1e-3]
} -result {ff_cold 1}

# 16 units of 4 um: 16 x 34.445 = 551.12 fF, 16 x 29.2686 = 468.298 fF, 16 x 40.1847 = 642.955 fF
test sizing-40 {bot capacitors at tt and the capacitor corners} -body {
    set bot [dict get $estimate bot]
    list [near [expr {[dict get $bot nom] * 1e15}] 551.12 1e-4] [near [expr {[dict get $bot low] * 1e15}] 468.298 1e-4] \
        [near [expr {[dict get $bot high] * 1e15}] 642.955 1e-4]
} -result {1 1 1}

# 2 x 16 x (4 + 0.84)^2 = 749.619 um2 for the bot capacitors, and in all 1299.5 + 749.619 + 400
# + 2 x 80 + 330 + 200 = 3139.119 um2
test sizing-41 {bot capacitor area and the total} -body {
    set area [dict get $estimate area]
    list [near [dict get $area bot] 749.619 1e-5] [near [dict get $area total] 3139.119 1e-5]
} -result {1 1}

test sizing-42 {the kick lift falls with a smaller CK} -body {
    set lift [dict get $estimate kick lift]
    expr {[dict get $lift _ck70] < [dict get $lift {}] && [dict get $lift {}] < [dict get $lift _ck130]}
} -result 1

test sizing-43 {the kick ratio falls with a longer edge and with a smaller CK, at either edge} -body {
    lmap holder {off on} {
        set ratio [lmap suffix {_edge130 {} _edge70 _ck70 {} _ck130} {
            dict get $estimate kick ratio $holder$suffix value
        }]
        lassign $ratio long middle short small same large
        expr {$long < $middle && $middle < $short && $small < $same && $same < $large}
    }
} -result {1 1}

test sizing-44 {the run prints the kick, bot capacitor and area figures} -body {
    lmap name {cctl_ff kick_lift_ss_cold_v kick_lift_ss_cold_ck70_v kick_lift_ss_cold_ck130_v kick_ratio_off
            kick_ratio_off_edge70 kick_ratio_off_edge130 kick_ratio_off_ck70 kick_ratio_off_ck130 kick_ratio_on
            kick_ratio_on_edge70 kick_ratio_on_edge130 kick_ratio_on_ck70 kick_ratio_on_ck130 bot_ff bot_um2} {
        regexp -line "^$name\\s+\[0-9.\]+\\s" $output
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-45 {limits without ss_cold fail, where the kick lift is judged} -setup {
    set channel [file tempfile path]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27"
    close $channel
} -body {
    sizing -limits $path
} -cleanup {
    file delete $path
} -returnCodes error -result {sizing: the sign-off corners give no ss_cold, where the kick lift is judged}

# gate-fall terms of the pedestal sigma
# the mg pair of 2 units of 2/0.15: sw_mm_vth0 3.356 mV um times the delvto factor
# (0.008 x 8 / 0.15 + 0.992)(0.035 x 7 / 2 + 0.965)(0.001 x 56 / 0.3 + 0.999) = 1.8293,
# over sqrt(0.3 um2) for one unit, so 11.21 mV for a pair of two units a side
test sizing-46 {the MG term is the split times the MG pair offset} -body {
    set mismatch [dict get [sizing::estimate [sizing::options {-mg-split 0.01}]] mismatch]
    list [near [expr {[dict get $mismatch mg_offset] * 1e3}] 11.21 2e-3] \
        [near [dict get $mismatch mg] [expr {0.01 * [dict get $mismatch mg_offset]}] 1e-9]
} -result {1 1}

test sizing-47 {the sigma adds the four terms in quadrature} -body {
    set mismatch [dict get [sizing::estimate [sizing::options {}]] mismatch]
    dict with mismatch {}
    near $sigma [expr {sqrt($threshold ** 2 + $boost ** 2 + $mg ** 2 + $ml2 ** 2)}] 1e-9
} -result 1

test sizing-48 {a negative split fails} -body {
    sizing -ml2-split -1e-3
} -returnCodes error -result {sizing: -ml2-split must be a number of at least 0, not "-1e-3"}

# supply current with the clock generator's plates
test sizing-49 {no plates and no gates leave 2 Cp + 2 CK} -body {
    set estimate [sizing::estimate [sizing::options {-clockgen-plates {} -clockgen-ff 0}]]
    set tt [dict get $estimate corner tt]
    near [dict get $tt idd] [expr {(2 * [dict get $tt cp] + 2 * 30e-15) * 1.8 * 10e6}] 1e-9
} -result 1

test sizing-50 {one plate of 4 um adds its capacitance at tt times vdd f} -body {
    set with [dict get [sizing::estimate [sizing::options {-clockgen-plates 4 -clockgen-ff 0}]] corner tt idd]
    set without [dict get [sizing::estimate [sizing::options {-clockgen-plates {} -clockgen-ff 0}]] corner tt idd]
    near [expr {$with - $without}] [expr {34.445e-15 * 1.8 * 10e6}] 1e-4
} -result 1

test sizing-51 {a garbled plate side fails} -body {
    sizing -clockgen-plates {3.7 x}
} -returnCodes error -result {sizing: -clockgen-plates must be plate sides in um, not "3.7 x"}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
