package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiler pattern.tcl]
source [file join $root tiler caparray.tcl]
set leafdir [file join $root leaf]

# a scratch folder with the full-size leaves of one unit only
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
foreach cell {mim_unit_6 mim_dummy_6} {
    file copy [file join $leafdir $cell.mag] $scratch
}

proc plan {groups args} {
    ::tiler::plan_caparray -name cboost -leaf mim_unit_6 -groups $groups -dummyring 1 -leafdir $::leafdir {*}$args
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc kinds {plan} {
    set found {}
    foreach unit [dict get $plan ring_units] {
        dict incr found [dict get $unit kind]
    }
    lsort -stride 2 $found
}

# chosen patterns
test cap-pattern-1 {8 units a group fill a 4 by 4 array} -body {
    dict get [plan {A 8 B 8}] rows
} -result {ABBA BAAB ABBA BAAB}

test cap-pattern-2 {16 units a group fill 8 columns by 4 rows} -body {
    dict get [plan {A 16 B 16}] rows
} -result {ABBAABBA BAABBAAB ABBAABBA BAABBAAB}

test cap-pattern-3 {32 units a group fill an 8 by 8 array} -body {
    llength [dict get [plan {A 32 B 32}] rows]
} -result 8

test cap-pattern-4 {4 units a group fill two rows} -body {
    dict get [plan {A 4 B 4}] rows
} -result {ABBA BAAB}

test cap-pattern-5 {12 units a group take 6 rows of 4, the squarest whole-quadrant array} -body {
    dict get [plan {A 12 B 12}] rows
} -result {ABBA BAAB ABBA BAAB ABBA BAAB}

test cap-pattern-6 {every count up to 64 a group gives centred groups, equal quadrants and a point image} -body {
    set bad {}
    for {set units 4} {$units <= 64} {incr units 4} {
        set plan [plan [list A $units B $units]]
        dict for {letter offset} [dict get $plan centroid] {
            if {[dict get $offset dx] != 0 || [dict get $offset dy] != 0} {
                lappend bad $units
            }
        }
    }
    set bad
} -result {}

test cap-pattern-7 {other letters name the nets} -body {
    set plan [plan {C 4 D 4}]
    list [dict get $plan rows] [dict get $plan ports]
} -result {{CDDC DCCD} {c_top c_bot d_top d_bot vss}}

# groups
test cap-groups-1 {unequal groups are refused} -body {
    refusal {plan {A 8 B 12}}
} -result {tile caparray: groups: groups of 8 and 12 units cannot be point images of each other}

test cap-groups-2 {a count that is no multiple of 4 is refused} -body {
    refusal {plan {A 6 B 6}}
} -result {tile caparray: multiple-of-4: 6 units a group is not a multiple of 4}

test cap-groups-3 {one group is refused} -body {
    refusal {plan {A 8}}
} -result {tile caparray: groups: -groups "A 8" is not two letters with their unit counts}

test cap-groups-4 {two groups of one name are refused} -body {
    refusal {plan {A 8 A 8}}
} -result {tile caparray: groups: both groups are named A}

test cap-groups-5 {a lower case name is refused} -body {
    refusal {plan {a 8 B 8}}
} -result {tile caparray: groups: group name "a" is not one capital letter}

test cap-groups-6 {a count that is not an integer is refused} -body {
    refusal {plan {A 8.0 B 8.0}}
} -result {tile caparray: groups: unit count "8.0" is not a positive integer}

test cap-groups-7 {a garbled list is refused} -body {
    refusal {plan "A \{8 B 8"}
} -match glob -result {tile caparray: groups: -groups * is not two letters with their unit counts}

# options
test cap-option-1 {no dummy ring is refused} -body {
    refusal {::tiler::plan_caparray -name c -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 0 -leafdir $::leafdir}
} -result {tile caparray: dummyring: -dummyring 0: only a ring of one dummy unit is drawn, and every array needs it}

test cap-option-2 {two dummy rings are refused} -body {
    refusal {::tiler::plan_caparray -name c -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 2 -leafdir $::leafdir}
} -match glob -result {tile caparray: dummyring: -dummyring 2: *}

test cap-option-3 {missing -dummyring} -body {
    refusal {::tiler::plan_caparray -name c -leaf mim_unit_6 -groups {A 8 B 8} -leafdir $::leafdir}
} -result {tile caparray: option: missing option -dummyring}

test cap-option-4 {unknown dummy kind} -body {
    refusal {plan {A 8 B 8} -dummies half}
} -result {tile caparray: option: -dummies "half" must be full or strip}

test cap-option-5 {unknown option} -body {
    refusal {plan {A 8 B 8} -units 8}
} -result {tile caparray: option: unknown option "-units"}

test cap-option-6 {option without a value} -body {
    refusal {plan {A 8 B 8} -dummies}
} -result {tile caparray: option: option -dummies has no value}

# leaves
test cap-leaf-1 {a transistor leaf is refused} -body {
    refusal {::tiler::plan_caparray -name c -leaf nfet_unit_w2_l05 -groups {A 8 B 8} -dummyring 1 -leafdir $::leafdir}
} -result {tile caparray: leaf: "nfet_unit_w2_l05" is not of the form mim_unit_<size>}

test cap-leaf-2 {strip dummies missing from the folder are refused} -body {
    refusal {::tiler::plan_caparray -name c -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -dummies strip -leafdir $::scratch}
} -result "tile caparray: leaf: mim_dummy_6_col.mag is missing from $scratch"

test cap-leaf-3 {full dummies from the same folder are accepted} -body {
    dict get [::tiler::plan_caparray -name c -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -leafdir $::scratch] ring_leaves
} -result {side mim_dummy_6 end mim_dummy_6 corner mim_dummy_6}

test cap-leaf-4 {plate and pitch are read from the leaf} -body {
    set geometry [dict get [plan {A 8 B 8}] geometry mim_unit_6]
    list [dict get $geometry size] [dict get $geometry w] [dict get $geometry l]
} -result {{1500 1560} 6 6}

test cap-leaf-5 {a cell named after a leaf is refused} -body {
    refusal {::tiler::plan_caparray -name mim_unit_6 -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -leafdir $::leafdir}
} -match glob -result {tile caparray: name: -name mim_unit_6 is a leaf in *}

test cap-leaf-6 {an array named after the kit's mim capacitor is refused, in either case} -body {
    lmap name {sky130_fd_pr__cap_mim_m3_1 SKY130_FD_PR__CAP_MIM_M3_1} {
        refusal {::tiler::plan_caparray -name $name -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -leafdir $::leafdir}
    }
} -match glob -result {{tile caparray: name: -name sky130_fd_pr__cap_mim_m3_1 is the kit's sky130_fd_pr__cap_mim_m3_1, a .subckt in *} {tile caparray: name: -name SKY130_FD_PR__CAP_MIM_M3_1 is the kit's sky130_fd_pr__cap_mim_m3_1, a .subckt in *}}

test cap-leaf-7 {without PDK_ROOT the call fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal {plan {A 8 B 8}}
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {tile caparray: kit: PDK_ROOT is not set, so the kit's model and cell names cannot be read}

# given patterns
test cap-given-1 {centroids two pitches apart are refused} -body {
    refusal {plan {A 8 B 8} -pattern {AABBAABB AABBAABB}}
} -match glob -result {tile caparray: centroid: *}

test cap-given-2 {a pattern that is no point image is refused} -body {
    refusal {plan {A 4 B 4} -pattern {ABAB BABA}}
} -match glob -result {tile caparray: point-image: *}

test cap-given-3 {unequal quadrants are refused} -body {
    refusal {plan {A 8 B 8} -pattern {AAAA BBBB BBBB AAAA}}
} -match glob -result {tile caparray: point-image: *}

test cap-given-4 {quadrants of a given pattern} -body {
    refusal {plan {A 4 B 4} -pattern {AABB BBAA}}
} -match glob -result {tile caparray: quadrant-count: *}

test cap-given-5 {a given pattern with a wrong count} -body {
    refusal {plan {A 8 B 8} -pattern {ABBA BAAB}}
} -result {tile caparray: units: group A has 4 units in the pattern, -groups gives 8}

# dummy ring
test cap-ring-1 {a 4 by 4 array has 20 ring positions} -body {
    kinds [plan {A 8 B 8}]
} -result {corner 4 end 8 side 8}

test cap-ring-2 {strip dummies by position} -body {
    set plan [plan {A 8 B 8} -dummies strip]
    lsort -unique [lmap unit [dict get $plan ring_units] {list [dict get $unit kind] [dict get $unit leaf] [dict get $unit w] [dict get $unit l]}]
} -result {{corner mim_dummy_6_corner 2 2} {end mim_dummy_6_row 6 2} {side mim_dummy_6_col 2 6}}

test cap-ring-3 {second group and upper and right dummies are turned, strip corners flipped} -body {
    set plan [plan {A 4 B 4} -dummies strip]
    set found {}
    foreach unit [list {*}[dict get $plan units] {*}[dict get $plan ring_units]] {
        set key [expr {[dict exists $unit letter] ? [dict get $unit letter] : [dict get $unit kind]}]
        dict set found "$key [dict get $unit row] [dict get $unit col]" [::tiler::cap_orientation $plan $unit]
    }
    list [dict get $found "A 0 0"] [dict get $found "B 0 1"] \
        [dict get $found "corner 2 -1"] [dict get $found "corner 2 4"] \
        [dict get $found "corner -1 -1"] [dict get $found "corner -1 4"] \
        [dict get $found "side 0 -1"] [dict get $found "side 0 4"] \
        [dict get $found "end -1 0"] [dict get $found "end 2 0"]
} -result {{} 180 {} h v 180 {} 180 180 {}}

test cap-ring-4 {a turned pad lands at the point image of its slot} -body {
    ::tiler::placed_rect {722 95 778 169} {1500 1560} 3000 1560 180
} -result {3722 2951 3778 3025}

test cap-ring-5 {flips move one axis only} -body {
    list [::tiler::placed_rect {222 25 278 90} {600 690} 0 0 h] [::tiler::placed_rect {222 25 278 90} {600 690} 0 0 v]
} -result {{322 25 378 90} {222 600 278 665}}

# netlist
test cap-netlist-1 {one kit device a unit and a dummy, top plate first, no m=} -body {
    set plan [plan {A 4 B 4}]
    set file [file join $::scratch cboost.spice]
    ::tiler::write_cap_netlist $plan $file
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 1] [lindex $lines 2] [llength [lsearch -all -regexp $lines {^XD}]] \
        [llength [lsearch -all -regexp $lines {^X[AB]}]] [llength [lsearch -all $lines {*m=*}]] [lindex $lines end]
} -result {{.subckt cboost a_top a_bot b_top b_bot vss} {XA0_0 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6} 16 8 0 .ends}

test cap-call-1 {the call is kept for the views} -body {
    dict get [plan {A 8 B 8} -dummies strip] call
} -result {tile caparray -name cboost -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1 -dummies strip}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
if {$failed} {
    exit 1
}
