package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/rules.tcl
set cases tests/cases/invariants

# devices of a pattern as the pair tiler draws them: units 180 apart, 100 wide gates,
# rows 800 apart, columns drain, source, drain; a D at a row end is a dummy on vss
proc pattern_devices {rows} {
    set devices {}
    set diffusion {}
    set r 0
    foreach row $rows {
        set y1 [expr {-800 * $r}]
        set y2 [expr {$y1 + 400}]
        set k 0
        foreach letter [split $row ""] {
            set x1 [expr {180 * $k}]
            set rect [list $x1 $y1 [expr {$x1 + 100}] $y2]
            set left [expr {$k % 2 ? "s" : "d"}]
            set right [expr {$k % 2 ? "d" : "s"}]
            if {$letter eq "D"} {
                set neighbour [string tolower [string index $row [expr {$k == 0 ? 1 : $k - 1}]]]
                set terms [expr {$k == 0 ? [list vss d$neighbour] : [list d$neighbour vss]}]
                lappend devices [dict create rect $rect gate vss body vss terms $terms role dummy letter ""]
            } else {
                set net [string tolower $letter]
                set terms [lmap side [list $left $right] {expr {$side eq "s" ? "s" : "d$net"}}]
                lappend devices [dict create rect $rect gate g$net body vss terms $terms role unit letter $letter]
            }
            incr k
        }
        dict lappend diffusion ndiff [list -25 $y1 [expr {180 * ($k - 1) + 125}] $y2]
        incr r
    }
    list $devices $diffusion
}

proc rule {name rows {change {}}} {
    lassign [pattern_devices $rows] devices layers
    foreach {index key value} $change {
        lset devices $index [dict replace [lindex $devices $index] $key $value]
    }
    if {$name eq "dummies"} {
        return [invariants::dummy_rule $devices $layers]
    }
    invariants::centroid_rule $devices
}

# dummies
test dummies-1 {ABBA over BAAB with a dummy at each end passes} -body {
    lindex [rule dummies {DABBAD DBAABD}] 0
} -result pass

test dummies-2 {a row without its right dummy fails} -body {
    rule dummies {DABBA DBAABD}
} -match glob -result {fail {{*DABBA: FAIL, last device: its gate is on ga, not on the body net vss} *}}

test dummies-3 {a row without its left dummy fails} -body {
    rule dummies {DABBAD BAABD}
} -match glob -result {fail {* {*BAABD: FAIL, first device: its gate is on gb, not on the body net vss}}}

test dummies-4 {a dummy with its gate on the drain fails} -body {
    rule dummies {DABBAD DBAABD} {0 gate da}
} -match glob -result {fail {{*FAIL, first device: its gate is on da, not on the body net vss} *}}

test dummies-5 {a dummy with its outer column on the drain fails} -body {
    rule dummies {DABBAD DBAABD} {5 terms {da da}}
} -match glob -result {fail {{*FAIL, last device: no column is on the body net vss (da, da)} *}}

test dummies-6 {a dummy that shares no column with its neighbour fails} -body {
    rule dummies {DABBAD DBAABD} {0 terms {vss db}}
} -match glob -result {fail {{*FAIL, first device: its inner column db is not a column of its neighbour} *}}

test dummies-7 {a diffusion break inside a row makes two runs, each needing dummies} -body {
    lassign [pattern_devices {DABBAD}] devices layers
    dict set layers ndiff {{-25 0 470 400} {530 0 1025 400}}
    lindex [invariants::dummy_rule $devices $layers] 0
} -result fail

test dummies-8 {a cell without matched units cannot be checked} -body {
    lassign [pattern_devices {DD}] devices layers
    invariants::dummy_rule $devices $layers
} -returnCodes error -result {no run of matched units was found}

# centroid
test centroid-1 {ABBA over BAAB passes with zero offsets} -body {
    rule centroid {ABBA BAAB}
} -result {pass {{  gate   diffusion   q1  q2  q3  q4     dx_um     dy_um} {  ga     da,s         1   1   1   1     0.000     0.000  pass} {  gb     db,s         1   1   1   1     0.000     0.000  pass}}}

# hand values: A sits at columns 0, 1, 4, 5 of 8 (gate centres 50, 230, 770, 950) and
# the array centre is (0 + 1360) / 2 = 680, so A is 180 units (0.9 um) left of it
test centroid-2 {AABBAABB over AABBAABB has equal quadrants and fails on its centroids} -body {
    rule centroid {AABBAABB AABBAABB}
} -result {fail {{  gate   diffusion   q1  q2  q3  q4     dx_um     dy_um} {  ga     da,s         2   2   2   2    -0.900     0.000  FAIL} {  gb     db,s         2   2   2   2     0.900     0.000  FAIL}}}

test centroid-3 {unequal quadrant counts fail} -body {
    lindex [rule centroid {ABAB ABAB}] 0
} -result fail

# rows 400 tall at 800 pitch: A rows centred at 200 and -1400, the array at -1000
test centroid-4 {a vertical offset fails, A above B} -body {
    lindex [rule centroid {AAAA BBBB AAAA BBBB}] 1 1
} -result {  ga     da,s         2   2   2   2     0.000     2.000  FAIL}

test centroid-5 {a vertical offset fails, B above A} -body {
    lindex [rule centroid {BBBB AAAA BBBB AAAA}] 1 2
} -result {  ga     da,s         2   2   2   2     0.000    -2.000  FAIL}

test centroid-6 {one device class fails} -body {
    lindex [rule centroid {AAAA AAAA}] 0
} -result fail

test centroid-7 {an odd column count leaves units on the centre line and fails} -body {
    rule centroid {ABA BAB}
} -returnCodes error -match glob -result {*lies on a centre line, so the array does not split into quadrants}

test centroid-8 {no unit fails} -body {
    rule centroid {DD}
} -returnCodes error -result {no claimed unit lies on a device}

# readers
test read-1 {a missing layout fails} -body {
    invariants::read_mag $cases/absent.mag
} -returnCodes error -result {layout tests/cases/invariants/absent.mag is missing}

test read-2 {a garbled rectangle fails} -body {
    invariants::read_mag $cases/garbled_rect.mag
} -returnCodes error -match glob -result {*line 6: "0 0 90" is not a rectangle}

test read-3 {a file that is not a layout fails} -body {
    invariants::read_mag $cases/not_magic.mag
} -returnCodes error -match glob -result {* is not a Magic layout}

test read-4 {a layout cut short fails} -body {
    invariants::read_mag $cases/no_end.mag
} -returnCodes error -match glob -result {* has no end line}

test read-5 {a layout in lambda is doubled into internal units} -body {
    dict get [invariants::read_mag $cases/lambda.mag] layers metal1
} -result {{0 0 180 20}}

test read-6 {labels and claims are read} -body {
    invariants::claims [dict get [invariants::read_mag $cases/lambda.mag] labels]
} -result {class {{pair 10 10}} dummy {{{} 20 10}}}

test read-7 {a device line that cannot be read fails} -body {
    invariants::read_ext $cases/garbled_device.ext
} -returnCodes error -match glob -result {*line 3: cannot read the device *}

test read-8 {a missing extraction fails} -body {
    invariants::read_ext $cases/absent.ext
} -returnCodes error -result {extraction tests/cases/invariants/absent.ext is missing}

test read-9 {a device outside every gate shape fails} -body {
    invariants::place_devices [invariants::read_ext $cases/one_device.ext] {nmos {{0 0 10 10}}}
} -returnCodes error -match glob -result {device sky130_fd_pr__nfet_01v8 at 40 0 lies in 0 gate shapes, not one}

test read-10 {a device is placed on the gate shape that holds its corner} -body {
    set device [lindex [invariants::place_devices [invariants::read_ext $cases/one_device.ext] \
        {nmos {{0 0 10 10} {40 0 140 200} {40 200 140 400}}}] 0]
    list [dict get $device rect] [dict get $device gate] [dict get $device terms] [dict get $device type]
} -result {{40 0 140 400} ga {da s} nfet}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
