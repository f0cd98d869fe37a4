package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/symmetry.tcl
set cases tests/cases/symmetry

# the checker's own reader, layers only
proc read_mag {path} {
    dict get [::invariants::read_mag $path] layers
}

proc layer {result name key} {
    dict get $result layers $name $key
}

# L-shaped nets about the centre {200 100}
set centre {200 100}
set l_net {metal1 {{0 0 100 20} {80 0 100 60}}}
set l_point {metal1 {{300 180 400 200} {300 140 320 200}}}
set l_mirror_x {metal1 {{300 0 400 20} {300 0 320 60}}}
set l_mirror_y {metal1 {{0 180 100 200} {80 140 100 200}}}

test symmetry-1 {point images pass under the point transform} -body {
    set result [::invariants::symmetry_compare $l_net $l_point $centre]
    list [dict get $result pass] [dict get $result transform] [layer $result metal1 unmatched] \
        [layer $result metal1 area_a] [layer $result metal1 length_a]
} -result {1 point 0 2800 160}

test symmetry-2 {mirror images about x = cx pass under mirror_x} -body {
    set result [::invariants::symmetry_compare $l_net $l_mirror_x $centre]
    list [dict get $result pass] [dict get $result transform]
} -result {1 mirror_x}

test symmetry-3 {mirror images about y = cy pass under mirror_y} -body {
    set result [::invariants::symmetry_compare $l_net $l_mirror_y $centre]
    list [dict get $result pass] [dict get $result transform]
} -result {1 mirror_y}

test symmetry-4 {the least unmatched transform is picked, not the first listed} -body {
    set result [::invariants::symmetry_compare $l_net $l_point $centre {mirror_x mirror_y point}]
    dict get $result transform
} -result point

test symmetry-5 {the first listed transform is kept on a tie} -body {
    set bar {metal1 {{100 90 300 110}}}
    list [dict get [::invariants::symmetry_compare $bar $bar $centre {mirror_y point}] transform] \
        [dict get [::invariants::symmetry_compare $bar $bar $centre {point mirror_y}] transform]
} -result {mirror_y point}

# the same L of 4000 units on metal2 against its point image, drawn once with
# overlapping and abutting pieces (4800 when summed) and once as two other pieces
test symmetry-6 {measures are taken on the union, not on the sum of rectangles} -body {
    set pieces {metal2 {{0 0 60 20} {40 0 100 20} {100 0 140 20} {120 0 140 80}}}
    set image {metal2 {{260 120 280 200} {280 180 400 200}}}
    set result [::invariants::symmetry_compare $pieces $image $centre]
    list [dict get $result pass] [dict get $result transform] \
        [layer $result metal2 area_a] [layer $result metal2 area_b] \
        [layer $result metal2 length_a] [layer $result metal2 length_b] \
        [layer $result metal2 count_a] [layer $result metal2 unmatched]
} -result {1 point 4000 4000 220 220 1 0}

# metal2 bump of 1.01 % and 0.99 % of the larger area (100000) on one net;
# metal1 is a matched wire, so only metal2 may fail
set wire_a {0 0 50 1000}
set wire_b {1950 1000 2000 2000}
set bump_101 [list metal1 [list $wire_a] metal2 {{0 0 521 190} {0 190 505 192}}]
set base_101 [list metal1 [list $wire_b] metal2 {{1479 1810 2000 2000}}]
set bump_099 [list metal1 [list $wire_a] metal2 {{0 0 9901 10} {0 10 990 11}}]
set base_099 [list metal1 [list $wire_b] metal2 {{-7901 1990 2000 2000}}]

test symmetry-7 {1.01 % more area on net A fails} -body {
    set result [::invariants::symmetry_compare $bump_101 $base_101 {1000 1000} point]
    list [dict get $result pass] [layer $result metal2 area_a] [layer $result metal2 area_b] \
        [layer $result metal2 unmatched] [layer $result metal2 verdict] [layer $result metal1 verdict]
} -result {0 100000 98990 1010 fail pass}

test symmetry-8 {1.01 % more area on net B fails} -body {
    set result [::invariants::symmetry_compare $base_101 $bump_101 {1000 1000} point]
    list [dict get $result pass] [layer $result metal2 area_a] [layer $result metal2 area_b] \
        [layer $result metal2 verdict]
} -result {0 98990 100000 fail}

test symmetry-9 {0.99 % more area on net A passes} -body {
    set result [::invariants::symmetry_compare $bump_099 $base_099 {1000 1000} point]
    list [dict get $result pass] [layer $result metal2 area_a] [layer $result metal2 area_b] \
        [layer $result metal2 unmatched]
} -result {1 100000 99010 990}

test symmetry-10 {0.99 % more area on net B passes} -body {
    set result [::invariants::symmetry_compare $base_099 $bump_099 {1000 1000} point]
    list [dict get $result pass] [layer $result metal2 area_a] [layer $result metal2 area_b]
} -result {1 99010 100000}

# A slot of 1 x depth cut into the image of a 1000 x 1000 plate adds the depth to
# the length (2000) and takes it from the area (1000000), so only the length
# can fail: 21 is 1.04 % of 2021 and 20 is 0.99 % of 2020.
proc slotted {depth} {
    list metal1 [list {-1000 -1000 -500 0} {-499 -1000 0 0} [list -500 [expr {$depth - 1000}] -499 0]]
}
set square {metal1 {{0 0 1000 1000}}}

test symmetry-11 {a length 1.04 % longer on either net fails} -body {
    set longer_b [::invariants::symmetry_compare $square [slotted 21] {0 0} point]
    set longer_a [::invariants::symmetry_compare [slotted 21] $square {0 0} point]
    list [dict get $longer_b pass] [layer $longer_b metal1 length_a] [layer $longer_b metal1 length_b] \
        [dict get $longer_a pass] [layer $longer_a metal1 length_a] [layer $longer_a metal1 length_b]
} -result {0 2000 2021 0 2021 2000}

test symmetry-12 {a length 0.99 % longer on either net passes} -body {
    list [dict get [::invariants::symmetry_compare $square [slotted 20] {0 0} point] pass] \
        [dict get [::invariants::symmetry_compare [slotted 20] $square {0 0} point] pass]
} -result {1 1}

# vias of 26 x 26 on a row, point images about {0 0}
proc via_row {count x0 y0} {
    set row {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + 60 * $i}]
        lappend row [list $x $y0 [expr {$x + 26}] [expr {$y0 + 26}]]
    }
    return $row
}

test symmetry-13 {one via more on one net fails} -body {
    set pad {metal1 {{0 0 300 60}} via1 {{20 17 46 43} {120 17 146 43} {220 17 246 43}}}
    set image {metal1 {{-300 -60 0 0}} via1 {{-46 -43 -20 -17} {-146 -43 -120 -17} {-246 -43 -220 -17} {-96 -43 -70 -17}}}
    set result [::invariants::symmetry_compare $pad $image {0 0}]
    list [dict get $result pass] [layer $result via1 count_a] [layer $result via1 count_b] \
        [layer $result via1 verdict] [layer $result metal1 verdict]
} -result {0 3 4 fail pass}

# with 100 against 101 vias, area, length and unmatched area differ by 0.99 %
test symmetry-14 {one via more among a hundred fails on the count alone} -body {
    set result [::invariants::symmetry_compare [list via1 [via_row 100 0 0]] \
        [list via1 [via_row 101 -6026 -26]] {0 0} point]
    list [dict get $result pass] [layer $result via1 count_a] [layer $result via1 count_b] \
        [layer $result via1 area_b] [layer $result via1 unmatched]
} -result {0 100 101 68276 676}

test symmetry-15 {one via drawn as two touching rectangles counts as one} -body {
    set result [::invariants::symmetry_compare {via1 {{0 0 26 26}}} \
        {via1 {{174 174 187 200} {187 174 200 200} {180 180 190 190}}} {100 100}]
    list [dict get $result pass] [layer $result via1 count_a] [layer $result via1 count_b]
} -result {1 1 1}

test symmetry-16 {vias touching only at a corner count as two} -body {
    set result [::invariants::symmetry_compare {via1 {{0 0 26 26} {26 26 52 52}}} \
        {via1 {{0 0 26 26}}} {0 0} mirror_x]
    list [dict get $result pass] [layer $result via1 count_a] [layer $result via1 count_b]
} -result {0 2 1}

# A is a route with its jog in the middle, turned about {200 100};
# B has the same area (8800) and length (460) with the jog at its left end
set jog_middle {metal2 {{0 0 220 20} {200 0 220 60} {200 40 400 60}}}
set jog_end {metal2 {{0 140 40 160} {20 140 40 200} {20 180 400 200}}}

test symmetry-17 {equal length and area with the jog moved fails} -body {
    set result [::invariants::symmetry_compare $jog_middle $jog_end $centre]
    list [dict get $result pass] [dict get $result transform] \
        [layer $result metal2 area_a] [layer $result metal2 area_b] \
        [layer $result metal2 length_a] [layer $result metal2 length_b] \
        [layer $result metal2 unmatched]
} -result {0 point 8800 8800 460 460 7200}

test symmetry-18 {a shifted copy of a route fails} -body {
    set shifted {metal1 {{340 180 440 200} {340 140 360 200}}}
    set result [::invariants::symmetry_compare $l_net $shifted $centre]
    list [dict get $result pass] [layer $result metal1 area_a] [layer $result metal1 area_b] \
        [layer $result metal1 length_a] [layer $result metal1 length_b] \
        [layer $result metal1 unmatched]
} -result {0 2800 2800 160 160 3200}

# a wire of 1000 x 20 shifted along itself leaves two end pieces 20 units tall; within
# the 1 % totals they still fail as shapes without an image, and a one-unit sliver does not
test symmetry-19 {a wire shifted by 1.2 % or 1 % of its area fails, by one unit passes} -body {
    set wire {metal1 {{0 0 1000 20}}}
    list [dict get [::invariants::symmetry_compare $wire {metal1 {{-994 -20 6 0}}} {0 0} point] pass] \
        [dict get [::invariants::symmetry_compare $wire {metal1 {{-995 -20 5 0}}} {0 0} point] pass] \
        [dict get [::invariants::symmetry_compare $wire {metal1 {{-999 -20 1 0}}} {0 0} point] pass] \
        [dict get [::invariants::symmetry_compare $wire {metal1 {{-998 -20 2 0}}} {0 0} point] pass]
} -result {0 0 1 0}

# a U with a via on each arm, symmetric about x = 100
set u_net {metal1 {{0 0 200 20} {0 0 20 100} {180 0 200 100}} via1 {{0 70 20 90} {180 70 200 90}}}

test symmetry-20 {a self-symmetric net against itself passes under mirror_x} -body {
    set result [::invariants::symmetry_compare $u_net $u_net {100 50}]
    list [dict get $result pass] [dict get $result transform] [layer $result metal1 unmatched]
} -result {1 mirror_x 0}

test symmetry-21 {a self net with one extra jog on one side fails} -body {
    set jogged $u_net
    dict lappend jogged metal1 {200 80 240 100}
    set result [::invariants::symmetry_compare $jogged $jogged {100 50} mirror_x]
    list [dict get $result pass] [layer $result metal1 verdict] [layer $result via1 verdict] \
        [layer $result metal1 unmatched]
} -result {0 fail pass 1600}

# notches of 1000 (2.5 %) and 2000 (5 %) cut from the point image of a 400 x 100 plate
set plate {{0 0 400 100}}
set notch_1000 {{-400 -100 -20 0} {-20 -100 0 -50}}
set notch_2000 {{-400 -100 -40 0} {-40 -100 0 -50}}

test symmetry-22 {the worst layer is found when the larger asymmetry is on the first layer} -body {
    set result [::invariants::symmetry_compare [list metal1 $plate metal2 $plate] \
        [list metal1 $notch_2000 metal2 $notch_1000] {0 0}]
    list [dict get $result pass] [dict get $result worst]
} -result {0 {metal1 5.0}}

test symmetry-23 {the worst layer is found when the larger asymmetry is on the second layer} -body {
    set result [::invariants::symmetry_compare [list metal1 $plate metal2 $plate] \
        [list metal1 $notch_1000 metal2 $notch_2000] {0 0}]
    list [dict get $result pass] [dict get $result worst]
} -result {0 {metal2 5.0}}

test symmetry-24 {a layer on one net only fails at 100 %} -body {
    set result [::invariants::symmetry_compare $l_net [concat $l_point {metal2 {{300 180 320 200}}}] $centre]
    list [dict get $result pass] [layer $result metal1 verdict] [layer $result metal2 verdict] \
        [dict get $result worst]
} -result {0 pass fail {metal2 100.0}}

# By hand: the plate 0..400 x 0..100 turned about (0.5, -0.5) lands on
# -399..1 x -101..-1. B is that image less the corner -19..1 x -101..-51,
# so the unmatched area is 20 x 50 = 1000, the areas are 40000 and 39000,
# and both lengths are 400 + 100 = 500 because the notch is cut from a corner.
# The asymmetry is 1000 / 40000 = 2.5 %.
test symmetry-25 {a notched plate about a half-unit centre against the hand values} -body {
    set result [::invariants::symmetry_compare {metal1 {{0 0 400 100}}} \
        {metal1 {{-399 -101 -19 -1} {-19 -51 1 -1}}} {0.5 -0.5}]
    list [dict get $result pass] [dict get $result transform] \
        [layer $result metal1 area_a] [layer $result metal1 area_b] \
        [layer $result metal1 length_a] [layer $result metal1 length_b] \
        [layer $result metal1 unmatched] [dict get $result worst]
} -result {0 point 40000 39000 500 500 1000 {metal1 2.5}}

test symmetry-26 {the report text names the transform and the verdict} -body {
    set text [dict get [::invariants::symmetry_compare $l_net $l_point $centre] text]
    list [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {{transform point, unmatched 0.0000 um2 (mirror_x 0.1400, mirror_y 0.1400)} {worst metal1 0.000 %, pass}}

# saved selections
test symmetry-27 {a net saved in internal units against its image saved in lambda passes} -body {
    set result [::invariants::symmetry_compare [read_mag $cases/l_a.mag] [read_mag $cases/l_b_lambda.mag] $centre]
    list [dict get $result pass] [dict get $result transform] \
        [layer $result metal2 area_a] [layer $result via2 count_a] [layer $result via2 count_b]
} -result {1 point 2800 1 1}

test symmetry-28 {a garbled rect line of a saved selection fails} -body {
    read_mag $cases/l_b_garbled.mag
} -returnCodes error -result {tests/cases/symmetry/l_b_garbled.mag line 7: "300 140 320" is not a rectangle}

test symmetry-29 {a saved selection without its end line fails} -body {
    read_mag $cases/l_b_truncated.mag
} -returnCodes error -result {tests/cases/symmetry/l_b_truncated.mag has no end line}

# errors
test symmetry-30 {a rectangle of three numbers fails} -body {
    ::invariants::symmetry_compare {metal1 {{0 0 10}}} $l_point $centre
} -returnCodes error -result {net A layer metal1: rectangle "0 0 10" is not four integers x1 y1 x2 y2}

test symmetry-31 {a rectangle with a word or a fraction fails} -body {
    list [catch {::invariants::symmetry_compare $l_net {metal1 {{0 0 x 10}}} $centre} message] $message \
        [catch {::invariants::symmetry_compare $l_net {metal1 {{0 0 1.5 10}}} $centre}]
} -result {1 {net B layer metal1: rectangle "0 0 x 10" is not four integers x1 y1 x2 y2} 1}

test symmetry-32 {a rectangle with x1 = x2 or y1 > y2 fails} -body {
    list [catch {::invariants::symmetry_compare {metal1 {{10 0 10 5}}} $l_point $centre} message] $message \
        [catch {::invariants::symmetry_compare {metal1 {{0 5 10 0}}} $l_point $centre}]
} -result {1 {net A layer metal1: rectangle "10 0 10 5" needs x1 < x2 and y1 < y2} 1}

test symmetry-33 {a centre of three numbers fails} -body {
    ::invariants::symmetry_compare $l_net $l_point {200 100 0}
} -returnCodes error -result {centre "200 100 0" is not two coordinates}

test symmetry-34 {a centre off the half-unit grid or not a number fails} -body {
    list [catch {::invariants::symmetry_compare $l_net $l_point {200.25 100}} message] $message \
        [catch {::invariants::symmetry_compare $l_net $l_point {x 100}}]
} -result {1 {centre "200.25 100" is not two coordinates on the half-unit grid} 1}

test symmetry-35 {an empty net fails} -body {
    list [catch {::invariants::symmetry_compare {} $l_point $centre} message] $message \
        [catch {::invariants::symmetry_compare $l_net {metal1 {}} $centre} message] $message
} -result {1 {net A has no shapes} 1 {net B has no shapes}}

test symmetry-36 {an unknown transform fails} -body {
    ::invariants::symmetry_compare $l_net $l_point $centre {point rotate90}
} -returnCodes error -result {unknown transform "rotate90", expected one of point, mirror_x, mirror_y}

test symmetry-37 {an empty transform list fails} -body {
    ::invariants::symmetry_compare $l_net $l_point $centre {}
} -returnCodes error -result {no transform given}

test symmetry-38 {a net that is not a list of layers and rectangles fails} -body {
    ::invariants::symmetry_compare {metal1 {{0 0 10 10}} metal2} $l_point $centre
} -returnCodes error -result {net A is not a list of layers and rectangles}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
