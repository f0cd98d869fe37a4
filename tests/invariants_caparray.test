package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/rules.tcl
source check/ring.tcl
set cases tests/cases/caparray_checker
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# capacitors of a pattern as the array tiler draws them: 1200 square plates on a
# 1500 by 1560 pitch, rows top first; D is a dummy on vss, - an empty position and
# ? a capacitor on a_top and a_bot without a claim
proc cap_devices {rows} {
    set devices {}
    set r 0
    foreach row $rows {
        set y1 [expr {180 - 1560 * $r}]
        set k 0
        foreach letter [split $row ""] {
            set x1 [expr {150 + 1500 * $k}]
            set rect [list $x1 $y1 [expr {$x1 + 1200}] [expr {$y1 + 1200}]]
            switch -- $letter {
                - { }
                D { lappend devices [dict create kind cap rect $rect plates {vss vss} role dummy letter ""] }
                ? { lappend devices [dict create kind cap rect $rect plates {a_top a_bot} role none letter ""] }
                default {
                    set net [string tolower $letter]
                    lappend devices [dict create kind cap rect $rect plates [list ${net}_top ${net}_bot] \
                        role unit letter $letter]
                }
            }
            incr k
        }
        incr r
    }
    return $devices
}

set ring {DDDDDD DABBAD DBAABD DABBAD DBAABD DDDDDD}
set matched {match {{a_top:b_top 0 0} {a_bot:b_bot 0 0}}}

# change a key of the device whose plate holds a point
proc changed {devices x y key value} {
    set index 0
    foreach device $devices {
        lassign [dict get $device rect] x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            return [lreplace $devices $index $index [dict replace $device $key $value]]
        }
        incr index
    }
    error "no device holds $x $y"
}

# dummies
test cap-dummies-1 {a full ring of dummies passes} -body {
    invariants::cap_dummy_rule [cap_devices $ring]
} -result {pass {{  row at y -3.900, DABBAD: pass, dummies on vss} {  row at y -11.700, DBAABD: pass, dummies on vss} {  row at y -19.500, DABBAD: pass, dummies on vss} {  row at y -27.300, DBAABD: pass, dummies on vss} {  column at x 11.250, DABABD: pass, dummies on vss} {  column at x 18.750, DBABAD: pass, dummies on vss} {  column at x 26.250, DBABAD: pass, dummies on vss} {  column at x 33.750, DABABD: pass, dummies on vss} {  corners, DDDD: pass, dummies on vss}}}

test cap-dummies-2 {a missing dummy at a row end fails} -body {
    invariants::cap_dummy_rule [cap_devices {DDDDDD DABBA- DBAABD DABBAD DBAABD DDDDDD}]
} -match glob -result {fail {{  row at y -3.900, DABBA-: FAIL, right end: no dummy} *}}

test cap-dummies-3 {a missing corner fails} -body {
    lindex [invariants::cap_dummy_rule [cap_devices {DDDDDD DABBAD DBAABD DABBAD DBAABD -DDDDD}]] 1 end
} -result {  corners, DD-D: FAIL, lower left: no dummy}

test cap-dummies-4 {a dummy with two plate nets fails} -body {
    set devices [changed [cap_devices $ring] 2000 800 plates {a_top vss}]
    lindex [invariants::cap_dummy_rule $devices] 1 4
} -result {  column at x 11.250, ?ABABD: FAIL, top end: a capacitor with plates on a_top and vss, not a dummy}

test cap-dummies-5 {a unit in the ring fails} -body {
    lindex [invariants::cap_dummy_rule [cap_devices {DDDDDD ?ABBAD DBAABD DABBAD DBAABD DDDDDD}]] 1 0
} -result {  row at y -3.900, ?ABBAD: FAIL, left end: a capacitor with plates on a_top and a_bot, not a dummy}

test cap-dummies-6 {two capacitors in one ring position fail} -body {
    set devices [cap_devices $ring]
    lappend devices [dict create kind cap rect {200 -1300 600 -900} plates {vss vss} role none letter ""]
    lindex [invariants::cap_dummy_rule $devices] 1 0
} -result {  row at y -3.900, *ABBAD: FAIL, left end: 2 capacitors, not one dummy}

# strip dummies sit closer to the array than a pitch; the first unit column starts
# at x 1500, so a plate centre at 1499 is still in the ring and one at 1500 is not
test cap-dummies-7 {a narrow dummy whose centre is just inside the ring position passes} -body {
    set devices [changed [cap_devices $ring] 700 -1000 rect {1299 -1380 1699 -180}]
    lindex [invariants::cap_dummy_rule $devices] 0
} -result pass

test cap-dummies-8 {a narrow dummy whose centre is just inside the array fails} -body {
    set devices [changed [cap_devices $ring] 700 -1000 rect {1300 -1380 1700 -180}]
    lindex [invariants::cap_dummy_rule $devices] 1 0
} -result {  row at y -3.900, -*BBAD: FAIL, left end: no dummy}

test cap-dummies-9 {units off one pitch fail} -body {
    set devices [changed [cap_devices $ring] 6500 -1000 rect {6190 -1380 7390 -180}]
    invariants::cap_dummy_rule $devices
} -returnCodes error -result {the unit columns are not on one pitch (steps of 0.200, 7.500 um)}

test cap-dummies-10 {units in one column fail} -body {
    invariants::cap_dummy_rule [cap_devices {DDD DAD DBD DDD}]
} -returnCodes error -result {the units stand in one of the array's columns, so the array has no pitch}

test cap-dummies-11 {a cell without claimed units fails} -body {
    invariants::cap_dummy_rule [cap_devices {DDD DDD}]
} -returnCodes error -result {no claimed unit lies on a capacitor}

# centroid
test cap-centroid-1 {ABBA over BAAB passes with zero offsets} -body {
    invariants::cap_centroid_rule [cap_devices $ring] $matched
} -result {pass {{  plates           claimed  q1  q2  q3  q4     dx_um     dy_um} {  a_bot,a_top      A         2   2   2   2     0.000     0.000  pass} {  b_bot,b_top      B         2   2   2   2     0.000     0.000  pass}}}

test cap-centroid-2 {unequal quadrant counts fail} -body {
    invariants::cap_centroid_rule [cap_devices {ABBA BBAB AABA BAAB}] $matched
} -result {fail {{  plates           claimed  q1  q2  q3  q4     dx_um     dy_um} {  a_bot,a_top      A         2   1   3   2     0.000    -0.975  FAIL} {  b_bot,b_top      B         2   3   1   2     0.000     0.975  FAIL}}}

# rows 1560 apart: A on rows 0 and 2, B on rows 1 and 3, so A is 780 units above
test cap-centroid-3 {a vertical offset fails, A above B} -body {
    lindex [invariants::cap_centroid_rule [cap_devices {AAAA BBBB AAAA BBBB}] $matched] 1 1
} -result {  a_bot,a_top      A         2   2   2   2     0.000     3.900  FAIL}

test cap-centroid-4 {a vertical offset fails, B above A} -body {
    lindex [invariants::cap_centroid_rule [cap_devices {BBBB AAAA BBBB AAAA}] $matched] 1 1
} -result {  a_bot,a_top      A         2   2   2   2     0.000    -3.900  FAIL}

# one inner A unit moved by one internal unit: 2 doubled units over 8 units
test cap-centroid-5 {an offset of one internal unit fails} -body {
    set devices [changed [cap_devices {ABBA BAAB ABBA BAAB}] 2000 -1000 rect {1651 -1380 2851 -180}]
    lindex [invariants::cap_centroid_rule $devices $matched] 1 1
} -result {  a_bot,a_top      A         2   2   2   2     0.001     0.000  FAIL}

test cap-centroid-6 {a unit whose plates match neither group fails as unclassified} -body {
    set devices [changed [cap_devices {ABBA BAAB ABBA BAAB}] 200 800 plates {c_top a_bot}]
    lrange [invariants::cap_centroid_rule $devices $matched] 0 1
} -result {fail {{  plates           claimed  q1  q2  q3  q4     dx_um     dy_um} {  a_bot,a_top      A         2   1   2   2     1.607    -1.671  FAIL} {  b_bot,b_top      B         2   2   2   2     0.000     0.000  pass} {  unit A at 0.750 0.900: plates on c_top and a_bot match neither group, unclassified}}}

test cap-centroid-7 {units classed by their plates, not by their letters} -body {
    set devices [changed [cap_devices {ABBA BAAB ABBA BAAB}] 200 800 letter B]
    set devices [changed $devices 1700 800 letter A]
    invariants::cap_centroid_rule $devices $matched
} -result {fail {{  plates           claimed  q1  q2  q3  q4     dx_um     dy_um} {  a_bot,a_top      A,B       2   2   2   2     0.000     0.000  FAIL} {  b_bot,b_top      A,B       2   2   2   2     0.000     0.000  FAIL}}}

test cap-centroid-8 {a group without units fails} -body {
    lindex [invariants::cap_centroid_rule [cap_devices {AAAA AAAA}] $matched] 1 2
} -result {  b_bot,b_top      no claimed unit  FAIL}

test cap-centroid-9 {a cell without match claims fails} -body {
    invariants::cap_centroid_rule [cap_devices {ABBA BAAB}] {}
} -returnCodes error -result {the cell claims no matched nets, so its groups are unknown}

test cap-centroid-10 {match claims that share a net fail} -body {
    invariants::cap_centroid_rule [cap_devices {ABBA BAAB}] {match {{a_top:b_top 0 0} {a_top:b_bot 0 0}}}
} -returnCodes error -result {the match claims name the groups {a_top, a_top} and {b_bot, b_top}, not two pairs of plate nets}

test cap-centroid-11 {an odd column count leaves units on the centre line and fails} -body {
    invariants::cap_centroid_rule [cap_devices {ABA BAB}] $matched
} -returnCodes error -match glob -result {*lies on a centre line, so the array does not split into quadrants}

# readers and the ring table
test cap-read-1 {capacitors are read with the top plate first} -body {
    lmap device [invariants::read_ext $cases/two_capacitors.ext] {
        list [dict get $device kind] [dict get $device x] [dict get $device y] [dict get $device plates]
    }
} -result {{cap 6150 1740 {b_top b_bot}} {cap 150 1740 {vss vss}}}

test cap-read-2 {a garbled capacitor line fails} -body {
    invariants::read_ext $cases/garbled_capacitor.ext
} -returnCodes error -match glob -result {*line 3: cannot read the capacitor *}

test cap-read-3 {a capacitor with one plate net fails} -body {
    invariants::read_ext $cases/one_plate.ext
} -returnCodes error -match glob -result {*line 3: a capacitor needs two plate nets, the line names 1}

# magic stores a plate as mimcap around its mimcapcontact
set plate {mimcap {{150 1740 1350 1780} {150 1780 190 2900} {1310 1780 1350 2900} {150 2900 1350 2940}} mimcapcontact {{190 1780 1310 2900}}}

test cap-read-4 {a capacitor is placed on its whole plate} -body {
    set devices [lrange [invariants::read_ext $cases/two_capacitors.ext] 1 1]
    set device [lindex [invariants::place_devices $devices $plate] 0]
    list [dict get $device type] [dict get $device rect]
} -result {mim {150 1740 1350 2940}}

test cap-read-5 {a capacitor outside every plate fails} -body {
    invariants::place_devices [invariants::read_ext $cases/two_capacitors.ext] $plate
} -returnCodes error -result {device sky130_fd_pr__cap_mim_m3_1 at 6150 1740 lies in 0 capacitor shapes, not one}

test cap-ring-1 {a capacitor needs a p ring} -body {
    invariants::ring_type_for mim
} -result p

# the checker in magic on built arrays and on damaged copies
proc check {path} {
    set code 0
    if {[catch {exec {*}$::magic check/invariants.tcl $path $::scratch 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set report [file join $::scratch [file rootname [file tail $path]].txt]
    set text ""
    if {[file exists $report]} {
        set channel [open $report]
        set text [string trim [read $channel]]
        close $channel
    }
    list $code $text
}

proc damaged {name tile {script ""} {map {}}} {
    set copy [file join $::scratch $name.mag]
    file copy -force build/tiles/$tile.mag $copy
    if {$script ne ""} {
        exec [info nameofexecutable] $script $copy
    }
    if {[llength $map]} {
        set channel [open $copy]
        set text [read $channel]
        close $channel
        if {[string first [lindex $map 0] $text] < 0} {
            error "$tile.mag holds no \"[lindex $map 0]\""
        }
        set channel [open $copy w]
        puts -nonewline $channel [string map $map $text]
        close $channel
    }
    return $copy
}

proc verdicts {text} {
    regexp -all -inline -line {^rule \S+ \S+$|^verdict: .*$} $text
}

set all_pass {{rule dummies: pass} {rule centroid: pass} {rule ring: pass} {rule symmetry: pass} {verdict: pass}}

test cap-magic-1 {the built array passes every rule} -body {
    lassign [check build/tiles/caparray.mag] code text
    list [expr {$code == 0}] [expr {[verdicts $text] eq $all_pass}] [regexp {corners, DDDD: pass, dummies on vss} $text] \
        [regexp {mimcapcontact area [^\n]* count 8/8 pass} $text]
} -result {1 1 1 1}

test cap-magic-2 {the built array with strip dummies passes every rule} -body {
    lassign [check build/tiles/caparray_6_8s.mag] code text
    list [expr {$code == 0}] [expr {[verdicts $text] eq $all_pass}] [regexp {closed p ring, exact flood, 0 of 36 devices reached} $text]
} -result {1 1 1}

test cap-magic-3 {a ring with one dummy missing fails the dummy rule} -body {
    lassign [check [damaged missing_dummy caparray tests/faults/caparray_missing_dummy.tcl]] code text
    list $code [lindex [verdicts $text] 0] [regexp {column at x 11.250, -ABABD: FAIL, top end: no dummy} $text] \
        [lindex [verdicts $text] end]
} -result {1 {rule dummies: fail} 1 {verdict: FAIL, dummies}}

test cap-magic-4 {two units exchanged across the centre line fail the centroid rule} -body {
    lassign [check [damaged unequal_quadrants caparray tests/faults/caparray_unequal_quadrants.tcl]] code text
    list $code [lindex [verdicts $text] 1] [regexp {a_bot,a_top      A         2   1   3   2} $text]
} -result {1 {rule centroid: fail} 1}

test cap-magic-5 {a caparray claim on a cell without capacitors fails} -body {
    lassign [check [damaged no_capacitor diffpair "" {lmt:class:pair lmt:class:caparray}]] code text
    list $code [lrange [split $text \n] 1 end]
} -result {1 {{error: the cell holds no capacitor} {} {verdict: FAIL, the cell could not be checked}}}

# the metal 4 stub from the top plate of the A unit in the second row and second column to its track
test cap-magic-6 {a unit cut from its top plate net fails as unclassified} -body {
    lassign [check [damaged floating_top caparray "" [list "rect 3720 6060 3780 6140\n" ""]]] code text
    list $code [lindex [verdicts $text] 1] [regexp {unit A at 15.750 24.300: plates on \S+ and a_bot match neither group, unclassified} $text]
} -result {1 {rule centroid: fail} 1}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
