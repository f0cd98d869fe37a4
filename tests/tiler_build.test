package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# build one tiling call into its own folder, or into a given one: {exit-code refusal files}
proc build {case {folder ""}} {
    if {$folder eq ""} {
        set folder $case
    }
    set outdir [file join $::scratch $folder]
    file mkdir $outdir
    set code 0
    if {[catch {exec {*}$::magic tiler/build.tcl tests/cases/tile_$case.tcl $outdir 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set refusal [lsearch -inline -regexp [split $output \n] {^tile \S+: }]
    list $code $refusal [lsort [lmap path [glob -nocomplain -directory $outdir *] {file tail $path}]]
}

test tiler-build-1 {make built every view of diffpair} -body {
    lmap view {mag gds lef spice rules.txt} {
        file size build/tiles/diffpair.$view
    }
} -match regexp -result {^([1-9][0-9]* ?){5}$}

test tiler-build-2 {an eight-unit pair builds every view} -body {
    build pair8
} -result {0 {} {pair8.gds pair8.lef pair8.mag pair8.rules.txt pair8.spice}}

test tiler-build-3 {a four-row pair stacks two bands} -body {
    lassign [build pair4rows] code refusal files
    list $code [llength $files]
} -result {0 5}

test tiler-build-4 {a p ring around a lone unit} -body {
    build ring_unit
} -result {0 {} {ring_unit.gds ring_unit.lef ring_unit.mag}}

test tiler-build-5 {an n ring around an nfet is refused, and nothing is written} -body {
    build ring_n
} -result {1 {tile ring: ring-type: nfet_unit_w2_l05 holds nfet devices, which need a ring of type p, not n} {}}

test tiler-build-5.1 {a p ring around a pfet is refused, and nothing is written} -body {
    build ring_p_pfet
} -result {1 {tile ring: ring-type: pfet_unit_w2_l05 holds pfet devices, which need a ring of type n, not p} {}}

test tiler-build-5.2 {an n ring around a lone pfet unit} -body {
    build ring_pfet
} -result {0 {} {ring_pfet.gds ring_pfet.lef ring_pfet.mag}}

test tiler-build-5.3 {a pfet pair asked for a p ring is refused, and nothing is written} -body {
    build pair_p_pfet
} -result {1 {tile pair: ring-type: pfet leaves need a ring of type n, not p} {}}

test tiler-build-6 {an off-centre pattern is refused inside magic, and nothing is written} -body {
    lassign [build centroid_off] code refusal files
    list $code [string match "tile pair: centroid: *" $refusal] $files
} -result {1 1 {}}

test tiler-build-7 {an unknown primitive is refused, and nothing is written} -body {
    build unknown
} -result {1 {tile spiral: primitive: unknown primitive, expected pair, mirror, caparray, ring or abut} {}}

test tiler-build-8 {the built netlist repeats every unit and writes no m=} -body {
    set channel [open build/tiles/diffpair.spice]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^X\S+ .* sky130_fd_pr__nfet_01v8 w=2 l=0.5$} $text] [regexp -nocase {\sm=} $text]
} -result {12 0}

# a cell named after a leaf or a loaded cell would be nested in itself
test tiler-build-9 {a pair named after the ring strip is refused, and nothing is written} -body {
    build name_ptap
} -result [list 1 "tile pair: name: -name ptap_strip is a leaf in [file join $root leaf]" {}]

test tiler-build-10 {a pair named after its own unit leaf is refused, and nothing is written} -body {
    build name_unit
} -result [list 1 "tile pair: name: -name nfet_unit_w2_l05 is a leaf in [file join $root leaf]" {}]

test tiler-build-11 {a ring named after the ring strip is refused, and nothing is written} -body {
    build ring_name_leaf
} -result [list 1 "tile ring: name: -name ptap_strip is a leaf in [file join $root leaf]" {}]

test tiler-build-12 {a ring named after the cell it holds is refused, and nothing is written} -body {
    build ring_name_cell
} -result {1 {tile ring: name: -name and -cell are both ring_self} {}}

test tiler-build-13 {a second pair of the same name is refused after the first is written} -body {
    build name_loaded
} -result {1 {tile pair: name: -name pair_twice is a cell already loaded in magic} {pair_twice.gds pair_twice.lef pair_twice.mag pair_twice.rules.txt pair_twice.spice}}

test tiler-build-14 {a ring named after a pair just built is refused} -body {
    build ring_name_loaded
} -result {1 {tile ring: name: -name pair_held is a cell already loaded in magic} {pair_held.gds pair_held.lef pair_held.mag pair_held.rules.txt pair_held.spice}}

test tiler-build-15 {a fresh name builds every view} -body {
    build fresh_name
} -result {0 {} {fresh_pair.gds fresh_pair.lef fresh_pair.mag fresh_pair.rules.txt fresh_pair.spice}}

# the leaves are copied so that a layout read from leaf/ would show in its use lines
test tiler-build-16 {a caller's leaf folder is the one the layout uses} -setup {
    set copy [file join $scratch leafcopy]
    file mkdir $copy
    file copy {*}[glob leaf/*.mag] $copy
    set env(TILE_LEAFDIR) $copy
} -body {
    lassign [build leafdir] code refusal files
    set channel [open [file join $scratch leafdir pair_leafdir.mag]]
    set text [read $channel]
    close $channel
    set folders [lsort -unique [regexp -all -inline -line {^use \S+ +\S+ +\S+$} $text]]
    list $code $files [lsort -unique [lmap line $folders {lindex $line end}]]
} -cleanup {
    unset env(TILE_LEAFDIR)
} -result {0 {pair_leafdir.gds pair_leafdir.lef pair_leafdir.mag pair_leafdir.rules.txt pair_leafdir.spice} ../leafcopy}

# magic reads the path of an instance from the folder of the file that holds it
test tiler-build-16.1 {a built tile names its leaves and the tiles it holds from its own folder} -body {
    lmap tile {diffpair diffpair_abut} {
        set channel [open build/tiles/$tile.mag]
        set text [read $channel]
        close $channel
        lsort -unique [lmap line [regexp -all -inline -line {^use .*$} $text] {lrange $line 3 end}]
    }
} -result {{{} ../../leaf} {{}}}

test tiler-build-21 {a pair named after a kit cell on magic's search path is refused} -body {
    build name_kit
} -result [list 1 "tile pair: name: -name sky130_fd_sc_hd__inv_1 is the kit's sky130_fd_sc_hd__inv_1, a cell in $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag" {}]

# a kit model has no layout cell on magic's search path, so only the kit's names catch it
test tiler-build-24 {a mirror named after the kit's nfet model is refused, and nothing is written} -body {
    build name_model
} -match glob -result {1 {tile mirror: name: -name sky130_fd_pr__nfet_01v8 is the kit's sky130_fd_pr__nfet_01v8, a .subckt in */libs.tech/combined/*} {}}

test tiler-build-25 {a ring named after the kit's pfet model is refused, and nothing is written} -body {
    build ring_name_model
} -match glob -result {1 {tile ring: name: -name sky130_fd_pr__pfet_01v8 is the kit's sky130_fd_pr__pfet_01v8, a .subckt in */libs.tech/combined/*} {}}

test tiler-build-26 {an abutment array named after the kit's mim capacitor is refused, and nothing is written} -body {
    build abut_name_model
} -match glob -result {1 {tile abut: name: -name sky130_fd_pr__cap_mim_m3_1 is the kit's sky130_fd_pr__cap_mim_m3_1, a .subckt in */libs.tech/combined/*} {}}

# views of a tile built earlier in the output folder
proc seed {folder files} {
    set outdir [file join $::scratch $folder]
    file mkdir $outdir
    foreach {file source} $files {
        file copy $source [file join $outdir $file]
    }
}

proc contents {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory [file join $::scratch $folder] *]] {
        set channel [open $path rb]
        lappend found [file tail $path] [file mtime $path] [read $channel]
        close $channel
    }
    return $found
}

test tiler-build-27 {a pair named after a tile built in the output folder is refused, and its views are kept} -setup {
    seed built_all [concat {*}[lmap view {mag gds lef spice rules.txt} {list diffpair.$view build/tiles/diffpair.$view}]]
    set before [contents built_all]
} -body {
    list {*}[build name_built built_all] [expr {[contents built_all] eq $before}]
} -result [list 1 "tile pair: name: -name diffpair is built already, diffpair.gds, diffpair.lef, diffpair.mag, diffpair.rules.txt, diffpair.spice in [file join $scratch built_all]" {diffpair.gds diffpair.lef diffpair.mag diffpair.rules.txt diffpair.spice} 1]

test tiler-build-28 {one view of the name is enough to refuse it} -setup {
    seed built_one {diffpair.rules.txt build/tiles/diffpair.rules.txt}
    set before [contents built_one]
} -body {
    list {*}[build name_built built_one] [expr {[contents built_one] eq $before}]
} -result [list 1 "tile pair: name: -name diffpair is built already, diffpair.rules.txt in [file join $scratch built_one]" diffpair.rules.txt 1]

test tiler-build-29 {a view of the name in other case is refused, as SPICE reads both as one} -setup {
    seed built_case {Diffpair.spice build/tiles/diffpair.spice}
} -body {
    build name_built built_case
} -result [list 1 "tile pair: name: -name diffpair is built already, Diffpair.spice in [file join $scratch built_case]" Diffpair.spice]

test tiler-build-30 {views of other names and other files of the name do not stop a build} -setup {
    seed built_other {diffpair_abut.mag build/tiles/diffpair_abut.mag diffpair.log build/log/diffpair.log}
} -body {
    build name_built built_other
} -result {0 {} {diffpair.gds diffpair.lef diffpair.log diffpair.mag diffpair.rules.txt diffpair.spice diffpair_abut.mag}}

test tiler-build-31 {a ring named after a built tile is refused, and nothing is written} -setup {
    seed built_ring {ring_unit.lef build/tiles/diffpair.lef}
} -body {
    build ring_unit built_ring
} -result [list 1 "tile ring: name: -name ring_unit is built already, ring_unit.lef in [file join $scratch built_ring]" ring_unit.lef]

test tiler-build-32 {an abutment array named after a built tile is refused, and nothing is written} -setup {
    seed built_abut {diffpair.mag build/tiles/diffpair.mag diffpair.spice build/tiles/diffpair.spice abut_built.gds build/tiles/diffpair_abut.gds}
} -body {
    build abut_built built_abut
} -result [list 1 "tile abut: name: -name abut_built is built already, abut_built.gds in [file join $scratch built_abut]" {abut_built.gds diffpair.mag diffpair.spice}]

test tiler-build-33 {a capacitor array named after a built tile is refused, and nothing is written} -setup {
    seed built_caparray {caparray_built.mag build/tiles/caparray.mag}
} -body {
    build caparray_built built_caparray
} -result [list 1 "tile caparray: name: -name caparray_built is built already, caparray_built.mag in [file join $scratch built_caparray]" caparray_built.mag]

test tiler-build-34 {make removes the views of a tile before it rebuilds the tile} -body {
    set lines [split [exec make -n -W tiles/diffpair.tcl build/tiles/diffpair.mag] \n]
    set removed [lsearch -regexp $lines {^rm -f build/tiles/diffpair\.mag build/tiles/diffpair\.gds build/tiles/diffpair\.lef build/tiles/diffpair\.spice build/tiles/diffpair\.rules\.txt$}]
    set built [lsearch -regexp $lines {^magic .* tiler/build\.tcl tiles/diffpair\.tcl build/tiles }]
    list [expr {$removed >= 0}] [expr {$built > $removed}]
} -result {1 1}

test tiler-build-22 {a second call may not take leaves from another folder than the first} -setup {
    set copy [file join $scratch leafcopy2]
    file mkdir $copy
    file copy {*}[glob leaf/*.mag] $copy
    set env(TILE_LEAFDIR) $copy
} -body {
    build two_leafdirs
} -cleanup {
    unset env(TILE_LEAFDIR)
} -result [list 1 "tile pair: leaf: nfet_unit_w2_l05 is already loaded from [file join $root leaf], not from [file normalize [file join $scratch leafcopy2]]" {pair_default.gds pair_default.lef pair_default.mag pair_default.rules.txt pair_default.spice}]

test tiler-build-23 {a ring around a tile built by an earlier run holds that tile} -setup {
    set outdir [file join $scratch ring_built]
    file mkdir $outdir
    file copy build/tiles/diffpair.mag $outdir
} -body {
    set code [catch {exec {*}$magic tiler/build.tcl tests/cases/tile_ring_built.tcl $outdir 2>@1} output]
    set channel [open [file join $outdir ring_built.mag]]
    set text [read $channel]
    close $channel
    list $code [regexp -line {^use diffpair } $text] [regexp {(diffpair|_strip|_unit_|_dummy_)\S* couldn.t be read} $output]
} -result {0 1 0}

# circular-structure check of the makefile on a magic log
proc circular {log} {
    set code [catch {exec make -s circular LOG=$log 2>@1} output]
    list $code [regexp -all -line {trying to create a circular$} $output]
}

test tiler-build-17 {a log holding the circular-structure warning fails} -body {
    circular tests/cases/magic_circular.txt
} -result {1 2}

test tiler-build-18 {the log of the built diffpair passes} -body {
    circular build/log/diffpair.log
} -result {0 0}

test tiler-build-19 {a missing log fails} -body {
    circular [file join $scratch absent.log]
} -result {1 0}

test tiler-build-20 {no log named fails} -body {
    circular {}
} -result {1 0}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
