package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# build one tiling call into its own folder: {exit-code refusal files}
proc build {case} {
    set outdir [file join $::scratch $case]
    file mkdir $outdir
    set code 0
    if {[catch {exec {*}$::magic tiler/build.tcl tests/cases/tile_$case.tcl $outdir 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set refusal [lsearch -inline -regexp [split $output \n] {^tile \S+: }]
    list $code $refusal [lsort [lmap path [glob -nocomplain -directory $outdir *] {file tail $path}]]
}

proc drc {path} {
    set output [exec {*}$::magic check/leaf_drc.tcl $path 2>@1]
    lrange [lsearch -inline -regexp [split $output \n] {^drc }] 2 end
}

test tiler-build-1 {the built diffpair is clean in magic drc} -body {
    drc build/tiles/diffpair.mag
} -result {0 {}}

test tiler-build-2 {an eight-unit pair builds every view and is clean} -body {
    lassign [build pair8] code refusal files
    list $code $files [drc [file join $scratch pair8 pair8.mag]]
} -result {0 {pair8.gds pair8.lef pair8.mag pair8.rules.txt pair8.spice} {0 {}}}

test tiler-build-3 {a four-row pair stacks two bands and is clean} -body {
    lassign [build pair4rows] code refusal files
    list $code [llength $files] [drc [file join $scratch pair4rows pair4rows.mag]]
} -result {0 5 {0 {}}}

test tiler-build-4 {a p ring around a lone unit meets the tap distance} -body {
    lassign [build ring_unit] code refusal files
    list $code $files [drc [file join $scratch ring_unit ring_unit.mag]]
} -result {0 {ring_unit.gds ring_unit.lef ring_unit.mag} {0 {}}}

test tiler-build-5 {an n ring is refused until the n-well strip exists, and nothing is written} -body {
    build ring_n
} -result {1 {tile ring: type: only -type p is drawn at this release} {}}

test tiler-build-6 {an off-centre pattern is refused inside magic, and nothing is written} -body {
    lassign [build centroid_off] code refusal files
    list $code [string match "tile pair: centroid: *" $refusal] $files
} -result {1 1 {}}

test tiler-build-7 {an unknown primitive is refused, and nothing is written} -body {
    build unknown
} -result {1 {tile mirror: primitive: unknown primitive, expected pair or ring} {}}

test tiler-build-8 {the built netlist repeats every unit and writes no m=} -body {
    set channel [open build/tiles/diffpair.spice]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^X\S+ .* sky130_fd_pr__nfet_01v8 w=2 l=0.5$} $text] [regexp -nocase {\sm=} $text]
} -result {12 0}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
