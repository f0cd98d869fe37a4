package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/rules.tcl
set cases tests/cases/invariants

# devices of a pattern as the pair tiler draws them: units 180 apart, 100 wide gates,
# rows 800 apart, a unit at an odd position with its drain on the left and one at an
# even position with its drain on the right; a D is a dummy on vss whose inner column
# is its neighbour's, and a - leaves the position empty; {devices layers claims}
proc pattern_devices {rows} {
    set devices {}
    set diffusion {}
    set claims {}
    set r 0
    foreach row $rows {
        set y1 [expr {-800 * $r}]
        set y2 [expr {$y1 + 400}]
        set letters [split $row ""]
        set filled [lsearch -all -not -exact $letters -]
        set k 0
        foreach letter $letters {
            set x1 [expr {180 * $k}]
            set rect [list $x1 $y1 [expr {$x1 + 100}] $y2]
            set centre [list [expr {$x1 + 50}] [expr {$y1 + 200}]]
            if {$letter eq "D"} {
                set left [expr {$k == [lindex $filled 0]}]
                set other [expr {$left ? $k + 1 : $k - 1}]
                set inner [lindex [unit_columns [lindex $letters $other] $other] [expr {$left ? 0 : 1}]]
                set terms [expr {$left ? [list vss $inner] : [list $inner vss]}]
                lappend devices [dict create rect $rect gate vss body vss terms $terms role dummy letter ""]
                dict lappend claims dummy [list "" {*}$centre]
            } elseif {$letter ne "-"} {
                set net [string tolower $letter]
                lappend devices [dict create rect $rect gate g$net body vss \
                    terms [unit_columns $letter $k] role unit letter $letter]
                dict lappend claims unit [list $letter {*}$centre]
            }
            incr k
        }
        dict lappend diffusion ndiff [list [expr {180 * [lindex $filled 0] - 25}] $y1 \
            [expr {180 * [lindex $filled end] + 125}] $y2]
        incr r
    }
    list $devices $diffusion $claims
}

proc unit_columns {letter k} {
    set drain d[string tolower $letter]
    expr {$k % 2 ? [list $drain s] : [list s $drain]}
}

proc rule {name rows {change {}}} {
    lassign [pattern_devices $rows] devices layers claims
    foreach {index key value} $change {
        lset devices $index [dict replace [lindex $devices $index] $key $value]
    }
    if {$name eq "dummies"} {
        return [invariants::dummy_rule $devices $layers $claims]
    }
    invariants::centroid_rule $devices
}

# dummies
test dummies-1 {ABBA over BAAB with a dummy at each end passes} -body {
    rule dummies {DABBAD DBAABD}
} -result {pass {{  run at y 0.000, DABBAD: pass, both ends off on vss, sharing da and da} {  run at y -4.000, DBAABD: pass, both ends off on vss, sharing db and db}}}

test dummies-2 {a row without its right dummy fails} -body {
    rule dummies {DABBA- DBAABD}
} -match glob -result {fail {{*DABBA: FAIL, last device: it is claimed as unit A, where a dummy must be; its gate is on ga, not on the body net vss; its outer column is on da, not on the body net vss} *}}

test dummies-3 {a row without its left dummy fails} -body {
    rule dummies {DABBAD -BAABD}
} -match glob -result {fail {* {*BAABD: FAIL, first device: it is claimed as unit B, where a dummy must be; its gate is on gb, not on the body net vss; its outer column is on db, not on the body net vss}}}

test dummies-4 {a dummy with its gate on the drain fails} -body {
    rule dummies {DABBAD DBAABD} {0 gate da}
} -match glob -result {fail {{*FAIL, first device: its gate is on da, not on the body net vss} *}}

test dummies-5 {a dummy with both columns on the drain fails} -body {
    rule dummies {DABBAD DBAABD} {5 terms {da da}}
} -match glob -result {fail {{*FAIL, last device: its outer column is on da, not on the body net vss} *}}

test dummies-6 {a dummy that shares no column with its neighbour fails} -body {
    rule dummies {DABBAD DBAABD} {0 terms {vss db}}
} -match glob -result {fail {{*FAIL, devices 1 and 2 from the left share no column net (vss, db against da, s)} *}}

test dummies-7 {a diffusion break inside a row makes two runs, each needing dummies} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-25 0 470 400} {530 0 1025 400}}
    lindex [invariants::dummy_rule $devices $layers $claims] 0
} -result fail

test dummies-8 {a cell without matched units cannot be checked} -body {
    lassign [pattern_devices {DD}] devices layers claims
    invariants::dummy_rule $devices $layers $claims
} -returnCodes error -result {no run of matched units was found}

# the columns between gates are 80 wide, so an outer column of 80 is the longest that passes
test dummies-9 {an outer column as long as a shared column passes} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-80 0 1025 400}}
    lindex [invariants::dummy_rule $devices $layers $claims] 0
} -result pass

test dummies-10 {diffusion one unit past the left limit fails} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-81 0 1025 400}}
    invariants::dummy_rule $devices $layers $claims
} -result {fail {{  run at y 0.000, DABBAD: FAIL, first device: its diffusion runs 0.405 um past its gate, longer than the 0.400 um column that it shares with its neighbour}}}

test dummies-11 {diffusion one unit past the right limit fails} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-25 0 1081 400}}
    invariants::dummy_rule $devices $layers $claims
} -result {fail {{  run at y 0.000, DABBAD: FAIL, last device: its diffusion runs 0.405 um past its gate, longer than the 0.400 um column that it shares with its neighbour}}}

# the left dummy's gate erased to diffusion, as in a diode-connected mirror: da is
# shorted to vss and is the gate of the end unit, so that unit reads as off
test dummies-12 {an erased end gate leaves a unit at the run end and fails} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    set devices [lrange $devices 1 end]
    lset devices 0 [dict replace [lindex $devices 0] gate vss terms {vss s}]
    lset devices 3 [dict replace [lindex $devices 3] terms {s vss}]
    lset devices 4 [dict replace [lindex $devices 4] terms {vss vss}]
    invariants::dummy_rule $devices $layers $claims
} -result {fail {{  run at y 0.000, ABBAD: FAIL, first device: it is claimed as unit A, where a dummy must be; its diffusion runs 1.025 um past its gate, longer than the 0.400 um column that it shares with its neighbour} {  dummy claim at 0.250 1.000: FAIL, it lies on no gate}}}

# the dummy's gate cut back to y 300, the rest drawn as diffusion
test dummies-13 {a partly erased end gate counts as diffusion past the unit} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-25 0 0 400} {0 300 100 400} {100 0 1025 400}}
    dict set layers nmos {{0 0 100 300}}
    lset devices 0 [dict replace [lindex $devices 0] rect {0 0 100 300}]
    lindex [invariants::dummy_rule $devices $layers $claims] 1 0
} -result {  run at y 0.000, ABBAD: FAIL, first device: it is claimed as unit A, where a dummy must be; its diffusion runs 1.025 um past its gate, longer than the 0.400 um column that it shares with its neighbour; its gate is on ga, not on the body net vss; its outer column is on da, not on the body net vss}

test dummies-14 {without the cut gate in the gate layer the same diffusion stops at it} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict set layers ndiff {{-25 0 0 400} {0 300 100 400} {100 0 1025 400}}
    lset devices 0 [dict replace [lindex $devices 0] rect {0 0 100 300}]
    regexp {diffusion runs} [lindex [invariants::dummy_rule $devices $layers $claims] 1 0]
} -result 0

test dummies-15 {the order of the extracted terminals does not place the outer column} -body {
    rule dummies {DABBAD DBAABD} {0 terms {da vss} 5 terms {vss da}}
} -result {pass {{  run at y 0.000, DABBAD: pass, both ends off on vss, sharing da and da} {  run at y -4.000, DBAABD: pass, both ends off on vss, sharing db and db}}}

# the dummy's outer column on da and its inner column on vss, with the unit's drain
# moved to its right, so the nets still chain along the run
test dummies-16 {an outer column on a signal net with the inner column on the body fails} -body {
    rule dummies {DABBAD DBAABD} {0 terms {vss da} 1 terms {vss s}}
} -match glob -result {fail {{*DABBAD: FAIL, first device: its outer column is on da, not on the body net vss} *}}

test dummies-17 {a dummy claim on no gate fails} -body {
    lassign [pattern_devices {DABBAD}] devices layers claims
    dict lappend claims dummy {{} 1200 200}
    invariants::dummy_rule $devices $layers $claims
} -result {fail {{  run at y 0.000, DABBAD: pass, both ends off on vss, sharing da and da} {  dummy claim at 6.000 1.000: FAIL, it lies on no gate}}}

test dummies-18 {an unclaimed end device fails} -body {
    rule dummies {DABBAD DBAABD} {11 role none}
} -match glob -result {fail {* {*DBAAB?: FAIL, last device: it carries no dummy claim}}}

test dummies-19 {a device with one diffusion terminal cannot be checked} -body {
    rule dummies {DABBAD} {2 terms {s}}
} -returnCodes error -result {a device has 1 diffusion terminals, not two}

test dummies-20 {a device with a garbled gate rectangle cannot be checked} -body {
    rule dummies {DABBAD} {2 rect {360 0 x 400}}
} -returnCodes error -result {a device: "360 0 x 400" is not a rectangle}

test dummies-21 {alternating column nets cannot be placed and fail} -body {
    lassign [pattern_devices {DAAD}] devices layers claims
    set devices [lmap device $devices {dict replace $device terms {vss da}}]
    invariants::dummy_rule $devices $layers $claims
} -result {fail {{  run at y 0.000, DAAD: FAIL, the column nets alternate between vss and da along the whole run, so the outer columns cannot be placed}}}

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
