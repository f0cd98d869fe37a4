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

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
