package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source blocks/kit.tcl
set nfet sky130_fd_pr__nfet_01v8
set fet [kit::model_file models_fet.spice]
set global [kit::model_file models_global.spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# hand values: (0.008 8/0.5 + 0.992)(0.035 7/2 + 0.965)(0.001 56/1 + 0.999)
# = 1.12 x 1.0875 x 1.055 = 1.2850, and the pair 3.356 mV x 1.2850 x sqrt(2/4) = 3.049 mV
test kit-1 {geometry factor at W = 2, L = 0.5 against the hand value} -body {
    near [kit::geometry_factor $nfet 2 0.5] 1.2850 0.001
} -result 1

test kit-2 {pair offset sigma of 4 units a device against the hand value} -body {
    near [kit::pair_offset_sigma $nfet 2 0.5 4] 3.049e-3 0.001
} -result 1

test kit-3 {the coefficient is read, not typed} -body {
    kit::mismatch_coefficient $nfet
} -result 3.356e-03

test kit-4 {a larger unit has a smaller sigma} -body {
    expr {[kit::unit_vth_sigma $nfet 2 0.5] > [kit::unit_vth_sigma $nfet 4 0.5]}
} -result 1

# the pfet's draw has no geometry factor, so 5.856 mV / sqrt(2 x 0.5) x sqrt(2/4) = 4.141 mV
test kit-11 {pfet pair offset sigma of 4 units a device against the hand value} -body {
    near [kit::pair_offset_sigma sky130_fd_pr__pfet_01v8 2 0.5 4] 4.141e-3 0.001
} -result 1

# missing or garbled model files
test kit-5 {a missing model file fails} -body {
    kit::geometry_factor $nfet 2 0.5 tests/cases/no_such_models.spice $fet
} -returnCodes error -result {model file tests/cases/no_such_models.spice is missing}

test kit-6 {a model file without the coefficient fails} -body {
    kit::mismatch_coefficient $nfet tests/cases/kit_global_no_coefficient.spice
} -returnCodes error -match glob -result {* defines sw_mm_vth0_sky130_fd_pr__nfet_01v8 0 times, not once}

test kit-7 {a coefficient given twice fails} -body {
    kit::mismatch_coefficient $nfet tests/cases/kit_global_twice.spice
} -returnCodes error -match glob -result {* defines sw_mm_vth0_sky130_fd_pr__nfet_01v8 2 times, not once}

test kit-8 {a subcircuit without a mismatch draw fails} -body {
    kit::unit_vth_sigma $nfet 2 0.5 $global tests/cases/kit_fet_no_draw.spice
} -returnCodes error -match glob -result {* gives sky130_fd_pr__nfet_01v8 no mismatch draw in delvto}

test kit-9 {a factor naming an unread parameter fails} -body {
    kit::unit_vth_sigma $nfet 2 0.5 $global tests/cases/kit_fet_unknown_name.spice
} -returnCodes error -match glob -result {cannot evaluate delvto of sky130_fd_pr__nfet_01v8: *}

test kit-10 {a model file without the device fails} -body {
    kit::unit_vth_sigma sky130_fd_pr__nokit_fet 2 0.5 $global $fet
} -returnCodes error -match glob -result {* has no subcircuit sky130_fd_pr__nokit_fet}

# mirror ratio at W = 2, L = 2 with gm/Id = 10 /V: (0.008 8/2 + 0.992)(0.035 7/2 + 0.965)
# (0.001 56/4 + 0.999) = 1.024 x 1.0875 x 1.013 = 1.1281, so the unit sigma is
# 3.356 mV / 2 x 1.1281 = 1.8929 mV, and 4:40 gives 10 x 1.8929 mV x sqrt(1/4 + 1/40) = 0.9927 %
test kit-12 {mirror ratio sigma of 4:40 against the hand value} -body {
    near [kit::mirror_ratio_sigma $nfet 2 2 4 40 10] 9.927e-3 0.001
} -result 1

# unit counts and gm/Id
test kit-13 {a reference of no units fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 0 40 10
} -returnCodes error -result {the reference unit count must be a positive integer, not "0"}

test kit-14 {an output of no units fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 4 0 10
} -returnCodes error -result {the output unit count must be a positive integer, not "0"}

test kit-15 {a negative unit count fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 -4 40 10
} -returnCodes error -result {the reference unit count must be a positive integer, not "-4"}

test kit-16 {a fractional unit count fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 4 2.5 10
} -returnCodes error -result {the output unit count must be a positive integer, not "2.5"}

test kit-17 {a gm/Id that is not positive fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 4 40 0
} -returnCodes error -result {gm/Id must be a positive number, not "0"}

test kit-18 {a garbled gm/Id fails} -body {
    kit::mirror_ratio_sigma $nfet 2 2 4 40 12.8x
} -returnCodes error -result {gm/Id must be a positive number, not "12.8x"}

# cap_mim_m3_1 at tt: the plate grows by sw_cap_mim_dw = 0.15 um a side, so a 6 um unit
# has sigma 0.0047 / sqrt(6.15 x 6.15) = 0.07642 %, and two groups of 8 give
# 0.07642 % x sqrt(2/8) = 0.03821 %
test kit-19 {mim ratio sigma of two 8-unit groups of 6 um against the hand value} -body {
    near [kit::mim_ratio_sigma 6 6 8] 0.03821 0.001
} -result 1

test kit-20 {mim ratio sigma of two 16-unit groups is 1/sqrt(2) of 8-unit groups} -body {
    near [kit::mim_ratio_sigma 6 6 16] [expr {0.03821 / sqrt(2)}] 0.001
} -result 1

test kit-21 {the mim edge growth is read, not typed} -body {
    kit::parameter_value sw_cap_mim_dw [kit::model_file parameters_cap_nom.spice]
} -result 1.5e-7

# missing or garbled mim models
test kit-22 {a missing capacitor model file fails} -body {
    kit::mim_ratio_sigma 6 6 8 tests/cases/caparray_no_such_models.spice
} -returnCodes error -result {model file tests/cases/caparray_no_such_models.spice is missing}

test kit-23 {a mim model without the mismatch term fails} -body {
    kit::mim_ratio_sigma 6 6 8 tests/cases/caparray_mim_no_draw.spice
} -returnCodes error -match glob -result {* gives sky130_fd_pr__cap_mim_m3_1 no mismatch draw in carea}

test kit-24 {a mim term naming an unread parameter fails} -body {
    kit::mim_ratio_sigma 6 6 8 tests/cases/caparray_mim_unknown_name.spice
} -returnCodes error -match glob -result {cannot evaluate carea of sky130_fd_pr__cap_mim_m3_1: *}

test kit-25 {a mim model without its wc expression fails} -body {
    kit::mim_ratio_sigma 6 6 8 tests/cases/caparray_mim_no_width.spice
} -returnCodes error -match glob -result {* gives sky130_fd_pr__cap_mim_m3_1 no wc expression}

test kit-26 {a capacitor model file without the mim fails} -body {
    kit::mim_ratio_sigma 6 6 8 $global
} -returnCodes error -match glob -result {* has no subcircuit sky130_fd_pr__cap_mim_m3_1}

test kit-27 {a global file without the mim coefficient fails} -body {
    kit::mim_ratio_sigma 6 6 8 "" tests/cases/caparray_mim_no_draw.spice
} -returnCodes error -match glob -result {* defines sw_mm_cmim 0 times, not once}

test kit-28 {a parameter file without the mim edge fails} -body {
    kit::mim_ratio_sigma 6 6 8 "" "" $global
} -returnCodes error -match glob -result {* defines sw_cap_mim_dw 0 times, not once}

test kit-29 {a mim edge naming an unread parameter fails} -body {
    kit::mim_ratio_sigma 6 6 8 "" "" tests/cases/caparray_mim_dw_garbled.spice
} -returnCodes error -match glob -result {cannot evaluate sw_cap_mim_dw in *}

# sizes and unit counts
test kit-30 {a group of no units fails} -body {
    kit::mim_ratio_sigma 6 6 0
} -returnCodes error -result {the unit count must be a positive integer, not "0"}

test kit-31 {a fractional unit count fails} -body {
    kit::mim_ratio_sigma 6 6 2.5
} -returnCodes error -result {the unit count must be a positive integer, not "2.5"}

test kit-32 {a unit of no width fails} -body {
    kit::mim_ratio_sigma 0 6 8
} -returnCodes error -result {the width must be a positive number of um, not "0"}

test kit-33 {a garbled unit length fails} -body {
    kit::mim_ratio_sigma 6 6x 8
} -returnCodes error -result {the length must be a positive number of um, not "6x"}

# expressions: nested definitions, integer literals and unknown names
test kit-34 {a ratio defined through two other parameters at ss} -body {
    set files [list [kit::model_file parameters_fet_ss.spice] $global]
    near [kit::evaluate sw_func_tox_lv_ratio $files] [expr {(4.148e-9 + 1.52e-10) / 4.148e-9}] 1e-9
} -result 1

test kit-35 {integer literals divide as reals} -body {
    kit::evaluate {56/(w*l)} {} {w 3 l 1}
} -result 18.666666666666668

test kit-36 {a parameter defined twice in one file fails} -body {
    kit::evaluate sw_mm_vth0_sky130_fd_pr__nfet_01v8 tests/cases/kit_global_twice.spice
} -returnCodes error -match glob -result {* defines sw_mm_vth0_sky130_fd_pr__nfet_01v8 2 times, not once}

test kit-37 {a name that no file defines fails, naming it and the files} -body {
    kit::evaluate {1 + nokit_parameter} [list $global]
} -returnCodes error -result "nokit_parameter is defined in none of $global"

test kit-38 {a parameter that refers to itself fails} -body {
    kit::evaluate nrs {} {nrs {nrs}}
} -returnCodes error -match glob -result {cannot evaluate *: definitions nest too deep}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
