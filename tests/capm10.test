package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/capm10.tcl
set cases tests/cases/capm10
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]

# a capacitor as magic stores a plate with its contact: a ring of four mimcap
# rectangles around one mimcapcontact rectangle
set plate {
    mimcap {{100 100 900 140} {100 140 140 860} {860 140 900 860} {100 860 900 900}}
    mimcapcontact {{140 140 860 860}}
}

proc layers_of {type} {
    lmap {layer types} $::capm10::forbidden {
        if {$type ni $types} continue
        set layer
    }
}

proc check {layers} {
    capm10::check_layers cell [dict merge $::plate $layers]
}

# run the check through magic: {exit-code lines}, the lines being those of the check
proc run {path} {
    set code 0
    if {[catch {exec {*}$::magic check/capm10.tcl $path 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code [regexp -all -inline -line {^capm\.10: .*$} $output]
}

# type table
test capm10-1 {contacts and transistors count for each layer they hold} -body {
    lmap type {polycont viali via1 ndiffc psubdiffcont nmos pmos varactor metal1 nwell} {layers_of $type}
} -result {{poly li} {li metal1} metal1 {diffusion li} {tap li} {diffusion poly} {diffusion poly} {tap poly} metal1 nwell}

test capm10-2 {no type is both forbidden and harmless} -body {
    set forbidden [concat {*}[dict values $capm10::forbidden]]
    lmap type [concat $capm10::harmless $capm10::capacitor] {
        if {$type ni $forbidden} continue
        set type
    }
} -result {}

# overlaps at the capacitor edge
test capm10-3 {shapes that touch the capacitor edges pass} -body {
    check {poly {{40 300 100 500}} metal1 {{900 300 960 500}} locali {{300 40 500 100}} nwell {{300 900 500 1000}}}
} -result {0 {{capm.10: pass (5 capacitor rectangles, 4 shapes of forbidden layers)}}}

test capm10-4 {shapes one unit outside the capacitor pass} -body {
    check {poly {{40 300 99 500}} metal1 {{901 300 960 500}} locali {{300 40 500 99}} nwell {{300 901 500 1000}}}
} -result {0 {{capm.10: pass (5 capacitor rectangles, 4 shapes of forbidden layers)}}}

test capm10-5 {a shape one unit over the left edge fails} -body {
    check {poly {{40 300 101 500}}}
} -result {1 {{capm.10: poly (poly) over the capacitor rectangle 0.500 0.700 0.700 4.300, overlap 0.500 1.500 0.505 2.500 um} {capm.10: fail (1 overlap)}}}

test capm10-6 {a shape one unit over the right edge fails} -body {
    check {metal1 {{899 300 960 500}}}
} -result {1 {{capm.10: metal1 (metal1) over the capacitor rectangle 4.300 0.700 4.500 4.300, overlap 4.495 1.500 4.500 2.500 um} {capm.10: fail (1 overlap)}}}

test capm10-7 {a shape one unit over the lower and upper edges fails on each} -body {
    lindex [check {locali {{300 40 500 101}} nwell {{300 899 500 1000}}}] 1
} -result {{capm.10: nwell (nwell) over the capacitor rectangle 0.500 4.300 4.500 4.500, overlap 1.500 4.495 2.500 4.500 um} {capm.10: li (locali) over the capacitor rectangle 0.500 0.500 4.500 0.700, overlap 1.500 0.500 2.500 0.505 um} {capm.10: fail (2 overlaps)}}

# layers under the plate
test capm10-8 {metal 2 under the plate passes} -body {
    check {metal2 {{0 200 1000 400}} via2 {{300 300 340 340}}}
} -result {0 {{capm.10: pass (5 capacitor rectangles, 0 shapes of forbidden layers)}}}

test capm10-9 {a transistor under the plate fails as diffusion and as poly} -body {
    lindex [check {nmos {{300 300 400 500}}}] 1
} -result {{capm.10: diffusion (nmos) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 1.500 1.500 2.000 2.500 um} {capm.10: poly (nmos) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 1.500 1.500 2.000 2.500 um} {capm.10: fail (2 overlaps)}}

test capm10-10 {a shape across two capacitor rectangles fails on both} -body {
    lindex [check {viali {{120 300 200 340}}}] 1
} -result {{capm.10: li (viali) over the capacitor rectangle 0.500 0.700 0.700 4.300, overlap 0.600 1.500 0.700 1.700 um} {capm.10: li (viali) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 0.700 1.500 1.000 1.700 um} {capm.10: metal1 (viali) over the capacitor rectangle 0.500 0.700 0.700 4.300, overlap 0.600 1.500 0.700 1.700 um} {capm.10: metal1 (viali) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 0.700 1.500 1.000 1.700 um} {capm.10: fail (4 overlaps)}}

test capm10-11 {a contact without a mimcap rectangle is a capacitor} -body {
    capm10::check_layers cell {mimcapcontact {{0 0 100 100}} poly {{50 50 150 150}}}
} -result {1 {{capm.10: poly (poly) over the capacitor rectangle 0.000 0.000 0.500 0.500, overlap 0.250 0.250 0.500 0.500 um} {capm.10: fail (1 overlap)}}}

test capm10-12 {a shape of two layers is counted once} -body {
    check {polycont {{2000 0 2034 34}} poly {{2000 0 2034 34}}}
} -result {0 {{capm.10: pass (5 capacitor rectangles, 2 shapes of forbidden layers)}}}

test capm10-13 {labels on forbidden layers over the plate pass} -body {
    capm10::check_layers labels_only [dict get [invariants::read_mag $cases/labels_only.mag] layers]
} -result {0 {{capm.10: pass (1 capacitor rectangles, 0 shapes of forbidden layers)}}}

# cells without a capacitor and unknown layers
test capm10-14 {a cell without a capacitor is reported and does not fail} -body {
    capm10::check_layers tile {poly {{0 0 10 10}} metal1 {{0 0 10 10}}}
} -result {0 {{capm.10: no MIM capacitor in tile}}}

test capm10-15 {a layer in neither list fails} -body {
    check {dnwell {{0 0 1000 1000}} metal2 {{0 0 10 10}}}
} -returnCodes error -result {cell holds layers that are neither forbidden under a capacitor nor known to be harmless: dnwell}

test capm10-16 {a type named by an alias fails as unknown} -body {
    capm10::check_layers tile {m1 {{0 0 10 10}} li {{0 0 10 10}}}
} -returnCodes error -result {tile holds layers that are neither forbidden under a capacitor nor known to be harmless: li, m1}

# through magic
test capm10-magic-1 {a poly line across the plate fails} -body {
    run $cases/mim_poly.mag
} -result {1 {{capm.10: poly (poly) over the capacitor rectangle 0.500 4.300 4.500 4.500, overlap 2.000 4.300 2.300 4.500 um} {capm.10: poly (poly) over the capacitor rectangle 0.500 0.500 4.500 0.700, overlap 2.000 0.500 2.300 0.700 um} {capm.10: poly (poly) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 2.000 0.700 2.300 4.300 um} {capm.10: fail (3 overlaps)}}}

test capm10-magic-2 {metal 1 under the plate fails} -body {
    run $cases/mim_metal1.mag
} -result {1 {{capm.10: metal1 (metal1) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 1.000 1.000 2.500 2.000 um} {capm.10: fail (1 overlap)}}}

test capm10-magic-3 {only metal 2 under the plate passes} -body {
    run $cases/mim_metal2.mag
} -result {0 {{capm.10: pass (5 capacitor rectangles, 0 shapes of forbidden layers)}}}

test capm10-magic-4 {shapes touching the edges or 0.005 um outside pass} -body {
    run $cases/mim_edge.mag
} -result {0 {{capm.10: pass (5 capacitor rectangles, 4 shapes of forbidden layers)}}}

test capm10-magic-5 {the same shapes one unit further in fail} -body {
    run $cases/mim_edge_in.mag
} -result {1 {{capm.10: nwell (nwell) over the capacitor rectangle 0.500 4.300 4.500 4.500, overlap 1.500 4.495 2.500 4.500 um} {capm.10: poly (poly) over the capacitor rectangle 0.500 0.700 0.700 4.300, overlap 0.500 1.500 0.505 2.500 um} {capm.10: li (locali) over the capacitor rectangle 0.500 0.500 4.500 0.700, overlap 1.500 0.500 2.500 0.505 um} {capm.10: metal1 (metal1) over the capacitor rectangle 4.300 0.700 4.500 4.300, overlap 4.495 1.500 4.500 2.500 um} {capm.10: fail (4 overlaps)}}}

test capm10-magic-6 {n-well under the plate fails} -body {
    lassign [run $cases/mim_nwell.mag] code lines
    list $code [lindex $lines end] [llength [lsearch -all $lines {capm.10: nwell (nwell) over *}]]
} -result {1 {capm.10: fail (5 overlaps)} 5}

test capm10-magic-7 {the capacitor alone passes} -body {
    run $cases/mim_unit.mag
} -result {0 {{capm.10: pass (5 capacitor rectangles, 0 shapes of forbidden layers)}}}

test capm10-magic-8 {poly of a subcell under the plate of its parent fails} -body {
    run $cases/hier_poly.mag
} -result {1 {{capm.10: poly (poly) over the capacitor rectangle 0.500 4.300 4.500 4.500, overlap 2.000 4.300 2.300 4.500 um} {capm.10: poly (poly) over the capacitor rectangle 0.500 0.500 4.500 0.700, overlap 2.000 0.500 2.300 0.700 um} {capm.10: poly (poly) over the capacitor rectangle 0.700 0.700 4.300 4.300, overlap 2.000 0.700 2.300 4.300 um} {capm.10: fail (3 overlaps)}}}

test capm10-magic-9 {a capacitor of a subcell over poly of its parent fails} -body {
    run $cases/hier_mim.mag
} -result {1 {{capm.10: poly (poly) over the capacitor rectangle 5.500 4.300 9.500 4.500, overlap 7.000 4.300 7.300 4.500 um} {capm.10: poly (poly) over the capacitor rectangle 5.500 0.500 9.500 0.700, overlap 7.000 0.500 7.300 0.700 um} {capm.10: poly (poly) over the capacitor rectangle 5.700 0.700 9.300 4.300, overlap 7.000 0.700 7.300 4.300 um} {capm.10: fail (3 overlaps)}}}

test capm10-magic-10 {a built tile without a capacitor is reported and does not fail} -body {
    run build/tiles/abut_pn.mag
} -result {0 {{capm.10: no MIM capacitor in abut_pn}}}

# inputs that cannot be checked
test capm10-magic-11 {a missing layout fails} -body {
    run $cases/absent.mag
} -result {1 {{capm.10: error, layout tests/cases/capm10/absent.mag is missing} {capm.10: fail (the cell could not be checked)}}}

test capm10-magic-12 {a file that is not a magic layout fails} -body {
    run $cases/not_magic.mag
} -result {1 {{capm.10: error, tests/cases/capm10/not_magic.mag is not a Magic layout} {capm.10: fail (the cell could not be checked)}}}

test capm10-magic-13 {a garbled rectangle line fails} -body {
    run $cases/garbled.mag
} -result {1 {{capm.10: error, tests/cases/capm10/garbled.mag line 14: "400 -100 460 1100 0" is not a rectangle} {capm.10: fail (the cell could not be checked)}}}

test capm10-magic-14 {a garbled line in a subcell fails} -body {
    run $cases/hier_garbled.mag
} -match glob -result {1 {{capm.10: error, */tests/cases/capm10/garbled_line.mag line 6: "0 0 60" is not a rectangle} {capm.10: fail (the cell could not be checked)}}}

test capm10-magic-15 {a subcell that cannot be found fails} -body {
    run $cases/hier_absent.mag
} -result {1 {{capm.10: error, cell absent_cell, used in hier_absent, cannot be found} {capm.10: fail (the cell could not be checked)}}}

test capm10-magic-16 {a layout of another kit fails} -body {
    run $cases/nokit.mag
} -result {1 {{capm.10: error, tests/cases/capm10/nokit.mag is drawn in nokit, not sky130A} {capm.10: fail (the cell could not be checked)}}}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
