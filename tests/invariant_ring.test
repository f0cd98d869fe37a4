package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source check/layout_text.tcl
source check/ring.tcl
set cases tests/cases/ring

# bottom, top, left and right bars of a ring inside an outer box
proc bars {x1 y1 x2 y2 {width 90}} {
    list [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
         [list $x1 [expr {$y2 - $width}] $x2 $y2] \
         [list $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
         [list [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]
}

# the same bars with the bottom one cut from x1 to x2
proc cut {bars x1 x2} {
    lassign [lindex $bars 0] left bottom right top
    lreplace $bars 0 0 [list $left $bottom $x1 $top] [list $x2 $bottom $right $top]
}

# ring of 0.45 um strips around an inner box, as tiler/draw.tcl places ptap_strip:
# whole strips along each side, then a filler of psubdiff without contact
proc strip_ring {left bottom right top {leave_out {}}} {
    set strip 90
    set shapes {psubdiff {} psubdiffcont {}}
    foreach {axis from to at} [list \
            x [expr {$left - $strip}] [expr {$right + $strip}] [expr {$bottom - $strip}] \
            x [expr {$left - $strip}] [expr {$right + $strip}] $top \
            y $bottom $top [expr {$left - $strip}] \
            y $bottom $top $right] {
        for {set position $from} {$position + $strip <= $to} {incr position $strip} {
            lassign [expr {$axis eq "x" ? "$position $at" : "$at $position"}] x y
            if {[list $x $y] in $leave_out} {
                continue
            }
            foreach {x1 y1 x2 y2} {0 0 90 28  0 62 90 90  0 28 28 62  62 28 90 62} {
                dict lappend shapes psubdiff \
                    [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
            }
            dict lappend shapes psubdiffcont [list [expr {$x + 28}] [expr {$y + 28}] [expr {$x + 62}] [expr {$y + 62}]]
        }
        if {$position < $to} {
            dict lappend shapes psubdiff [expr {$axis eq "x" ?
                "$position $at $to [expr {$at + $strip}]" : "$at $position [expr {$at + $strip}] $to"}]
        }
    }
    return $shapes
}

# the checker's own reader, layers only
proc read_mag {path} {
    dict get [::invariants::read_mag $path] layers
}

proc gates {shapes} {
    set devices {}
    foreach {layer kind} {nmos nfet pmos pfet} {
        if {[dict exists $shapes $layer]} {
            foreach rect [dict get $shapes $layer] {
                lappend devices [list $kind {*}$rect]
            }
        }
    }
    return $devices
}

proc verdict {shapes devices type} {
    set result [::invariants::ring_check $shapes $devices $type]
    list [dict get $result verdict] [dict get $result found_type] [dict get $result reached]
}

set ring [bars 0 0 1600 1200]
set pair {{nfet 400 400 500 800} {nfet 1000 400 1100 800}}
set pfets {{pfet 400 400 500 800} {pfet 1000 400 1100 800}}

# ring table
test ring-1 {an nfet needs a p ring, a pfet an n ring} -body {
    list [::invariants::ring_type_for nfet] [::invariants::ring_type_for pfet]
} -result {p n}

test ring-2 {a device type outside the ring table fails} -body {
    ::invariants::ring_type_for nokit
} -returnCodes error -match glob -result {ring table has no row for device type "nokit"*}

# closed rings
test ring-3 {four p tap bars around two nfets are a closed p ring} -body {
    set result [::invariants::ring_check [dict create psubdiff $ring nmos [lmap d $pair {lrange $d 1 end}]] $pair p]
    dict get $result text
} -result {closed p ring, exact flood, 0 of 2 devices reached}

test ring-4 {four n tap bars around two pfets are a closed n ring} -body {
    verdict [dict create nsubdiff $ring nwell {{-200 -200 1800 1400}}] $pfets n
} -result {closed n 0}

test ring-5 {a p tap inside a closed p ring does not make it mixed, nor does an n tap} -body {
    list [verdict [dict create psubdiff [linsert $ring end {700 500 790 700}]] $pair p] \
         [verdict [dict create psubdiff $ring nsubdiff {{700 500 790 700}}] $pair p]
} -result {{closed p 0} {closed p 0}}

# cuts in the ring
test ring-6 {a cut of 0.3 um in one side opens the ring} -body {
    verdict [dict create psubdiff [cut $ring 770 830]] $pair p
} -result {open p 2}

test ring-7 {a cut of 0.11 um opens the ring} -body {
    verdict [dict create psubdiff [cut $ring 780 802]] $pair p
} -result {open p 2}

test ring-8 {cuts of 1 to 10 units, 0.005 to 0.05 um, each open the ring} -body {
    lmap width {1 2 3 4 5 6 7 8 9 10} {
        lindex [verdict [dict create psubdiff [cut $ring 783 [expr {783 + $width}]]] $pair p] 0
    }
} -result {open open open open open open open open open open}

# the first cut lay between two centres of the former 0.05 um raster, the second over one
test ring-9 {a cut of 0.045 um opens the ring wherever it lies} -body {
    list [lindex [verdict [dict create psubdiff [cut $ring 786 795]] $pair p] 0] \
         [lindex [verdict [dict create psubdiff [cut $ring 781 790]] $pair p] 0]
} -result {open open}

test ring-10 {a cut along a side bar and one along a corner open the ring too} -body {
    set side [lreplace $ring 3 3 {1510 90 1600 500} {1510 560 1600 1110}]
    set corner [lreplace $ring 0 0 {120 0 1600 90}]
    list [verdict [dict create psubdiff $side] $pair p] [verdict [dict create psubdiff $corner] $pair p]
} -result {{open p 2} {open p 2}}

# rings of abutting strips
test ring-11 {a ring of abutting 0.45 um strips with a filler is closed} -body {
    verdict [strip_ring 0 0 1420 1080] $pair p
} -result {closed p 0}

test ring-12 {one strip left out, a cut narrower than the 0.9 um leaf pitch, opens the strip ring} -body {
    list [verdict [strip_ring 0 0 1420 1080 {{720 -90}}] $pair p] \
         [verdict [strip_ring 0 0 1420 1080 {{1420 540}}] $pair p]
} -result {{open p 2} {open p 2}}

# wrong type
test ring-13 {an n ring around nfets is the wrong type} -body {
    verdict [dict create nsubdiff [lrange $ring 0 1] nsubdiffcont [lrange $ring 2 3]] $pair p
} -result {wrong_type n 0}

test ring-14 {a p ring around pfets is the wrong type} -body {
    set result [::invariants::ring_check [dict create psubdiff $ring] $pfets n]
    list [dict get $result verdict] [dict get $result found_type] [dict get $result text]
} -result {wrong_type p {wrong_type: p ring where n is expected, exact flood, 0 of 2 devices reached}}

test ring-15 {a ring of p and n bars around nfets is mixed, with either type on the sides} -body {
    list [verdict [dict create psubdiff [lrange $ring 0 1] nsubdiff [lrange $ring 2 3]] $pair p] \
         [verdict [dict create nsubdiff [lrange $ring 0 1] psubdiff [lrange $ring 2 3]] $pair p] \
         [verdict [dict create psubdiff [lrange $ring 0 2] nsubdiffcont [lrange $ring 3 3]] $pair p]
} -result {{wrong_type mixed 0} {wrong_type mixed 0} {wrong_type mixed 0}}

# devices outside or on the ring
test ring-16 {a device outside on the left, listed first, is reached} -body {
    set result [::invariants::ring_check [dict create psubdiff [bars 600 0 1600 1200]] \
        {{nfet 200 400 300 800} {nfet 1000 400 1100 800}} p]
    list [dict get $result verdict] [dict get $result reached] [dict get $result reached_devices]
} -result {open 1 0}

test ring-17 {a device outside on the right, listed second, is reached} -body {
    set result [::invariants::ring_check [dict create psubdiff [bars 0 0 1000 1200]] \
        {{nfet 400 400 500 800} {nfet 1300 400 1400 800}} p]
    list [dict get $result verdict] [dict get $result reached] [dict get $result reached_devices]
} -result {open 1 1}

test ring-18 {a device on the inside edge is enclosed, for rings 90 and 93 units wide} -body {
    list [verdict [dict create psubdiff $ring] {{nfet 90 400 190 800} {nfet 1410 90 1510 490}} p] \
         [verdict [dict create psubdiff [bars 0 0 1600 1200 93]] {{nfet 93 400 193 800}} p]
} -result {{closed p 0} {closed p 0}}

test ring-19 {a device on the outside edge is reached} -body {
    verdict [dict create psubdiff [bars 200 0 1600 1200]] {{nfet 100 400 200 800} {nfet 1000 400 1100 800}} p
} -result {open p 1}

test ring-20 {a device 0.02 um wide is enclosed inside and reached outside} -body {
    list [verdict [dict create psubdiff $ring] {{nfet 400 400 404 800}} p] \
         [verdict [dict create psubdiff $ring] {{nfet 1700 400 1704 800}} p]
} -result {{closed p 0} {open p 1}}

# 40 um by 40 um, the gates inside the one cell that the ring encloses
set block [bars 0 0 8000 8000]
set many {}
for {set x 200} {$x < 7800} {incr x 400} {
    for {set y 200} {$y < 7700} {incr y 600} {
        lappend many [list nfet $x $y [expr {$x + 100}] [expr {$y + 400}]]
    }
}

test ring-21 {a 40 um block ring around 247 nfets, closed and then cut} -body {
    list [verdict [dict create psubdiff $block] $many p] \
         [verdict [dict create psubdiff [cut $block 4000 4060]] $many p]
} -result {{closed p 0} {open p 247}}

# a strip ring of 40 um, 73,984 cells, the open case floods nearly all of them
set strips [strip_ring 0 0 7920 7920]
set strips_cut [strip_ring 0 0 7920 7920 {{3960 -90}}]

test ring-35 {a 40 um strip ring around 247 nfets, closed and with one strip left out} -body {
    list [verdict $strips $many p] [verdict $strips_cut $many p]
} -result {{closed p 0} {open p 247}}

# flattened .mag fixtures
test ring-22 {a .mag in lambda and the same in internal units read alike and are closed} -body {
    set lambda [read_mag $cases/ring_lambda.mag]
    set internal [read_mag $cases/ring_internal.mag]
    list [expr {$lambda eq $internal}] [verdict $internal [gates $internal] p]
} -result {1 {closed p 0}}

test ring-23 {a garbled rectangle in a .mag fails} -body {
    set shapes [read_mag $cases/ring_garbled.mag]
    ::invariants::ring_check $shapes [gates $shapes] p
} -returnCodes error -result {tests/cases/ring/ring_garbled.mag line 18: "710 90 800" is not a rectangle}

test ring-24 {a .mag that is not flat fails to read} -body {
    read_mag $cases/ring_not_flat.mag
} -returnCodes error -result {tests/cases/ring/ring_not_flat.mag line 27: a cell instance in a layout read as flat}

# inputs that cannot be judged
test ring-25 {shapes without a tap fail} -body {
    ::invariants::ring_check {ndiff {{0 0 100 100}} nmos {{20 0 60 100}}} $pair p
} -returnCodes error -result {no tap shape on any of psubdiff, psubdiffcont, nsubdiff, nsubdiffcont, so no ring can be judged}

test ring-26 {empty shapes fail} -body {
    ::invariants::ring_check {} $pair p
} -returnCodes error -match glob -result {no tap shape on any of *}

test ring-27 {no devices fail} -body {
    ::invariants::ring_check [dict create psubdiff $ring] {} p
} -returnCodes error -result {no device to enclose}

test ring-28 {a tap rectangle of three numbers fails} -body {
    ::invariants::ring_check {psubdiff {{0 0 90}}} $pair p
} -returnCodes error -result {psubdiff rectangle "0 0 90" is not four integers}

test ring-29 {a rectangle of words or of decimals fails} -body {
    list [catch {::invariants::ring_check {metal1 {{a b c d}} psubdiff {{0 0 90 90}}} $pair p} one] $one \
         [catch {::invariants::ring_check {psubdiff {{0 0 90.5 90}}} $pair p} two] $two
} -result {1 {metal1 rectangle "a b c d" is not four integers} 1 {psubdiff rectangle "0 0 90.5 90" is not four integers}}

test ring-30 {a reversed or empty rectangle fails} -body {
    list [catch {::invariants::ring_check {psubdiff {{90 0 0 90}}} $pair p} one] $one \
         [catch {::invariants::ring_check {psubdiff {{0 90 90 90}}} $pair p} two] $two
} -result {1 {psubdiff rectangle "90 0 0 90" is empty or reversed} 1 {psubdiff rectangle "0 90 90 90" is empty or reversed}}

test ring-31 {a garbled device gate fails} -body {
    list [catch {::invariants::ring_check [dict create psubdiff $ring] {{nfet 400 400 500}} p} one] $one \
         [catch {::invariants::ring_check [dict create psubdiff $ring] {{nfet 500 400 400 800}} p} two] $two
} -result {1 {device "nfet 400 400 500" is not a type and four integers} 1 {nfet gate "500 400 400 800" is empty or reversed}}

test ring-32 {a device type outside the ring table fails} -body {
    ::invariants::ring_check [dict create psubdiff $ring] {{nokit 400 400 500 800}} p
} -returnCodes error -match glob -result {ring table has no row for device type "nokit"*}

test ring-33 {a ring type other than p or n fails} -body {
    list [catch {::invariants::ring_check [dict create psubdiff $ring] $pair x} one] $one \
         [catch {::invariants::ring_check [dict create psubdiff $ring] $pair {}} two] $two
} -result {1 {ring type "x" is not one of p, n} 1 {ring type "" is not one of p, n}}

test ring-34 {shapes that are not a dict fail} -body {
    ::invariants::ring_check {psubdiff} $pair p
} -returnCodes error -result {shapes are not a dict of layer and rectangles}

# openings at a corner, where the bottom bar meets the left bar
proc corner {gap {axis x}} {
    if {$axis eq "x"} {
        list [list [expr {90 + $gap}] 0 1600 90] {0 0 90 1200} {0 1110 1600 1200} {1510 90 1600 1110}
    } else {
        list {0 0 1600 90} [list 0 [expr {90 + $gap}] 90 1200] {0 1110 1600 1200} {1510 90 1600 1110}
    }
}

test ring-36 {an opening of 0.01 um at a corner opens the ring, along either bar} -body {
    list [verdict [dict create psubdiff [corner 2 x]] $pair p] [verdict [dict create psubdiff [corner 2 y]] $pair p]
} -result {{open p 2} {open p 2}}

test ring-37 {an opening of one unit at a corner opens the ring, along either bar} -body {
    list [verdict [dict create psubdiff [corner 1 x]] $pair p] [verdict [dict create psubdiff [corner 1 y]] $pair p]
} -result {{open p 2} {open p 2}}

test ring-38 {abutting bars at a corner, with no gap, are closed} -body {
    list [verdict [dict create psubdiff [corner 0 x]] $pair p] [verdict [dict create psubdiff [corner 0 y]] $pair p]
} -result {{closed p 0} {closed p 0}}

test ring-39 {overlapping bars at a corner are closed} -body {
    list [verdict [dict create psubdiff [corner -40 x]] $pair p] [verdict [dict create psubdiff [corner -40 y]] $pair p]
} -result {{closed p 0} {closed p 0}}

# the bottom bar starts where the left bar ends, so the two share one corner point
test ring-40 {bars that meet only at a corner point are closed} -body {
    verdict [dict create psubdiff {{90 0 1600 90} {0 90 90 1200} {0 1110 1600 1200} {1510 90 1600 1110}}] $pair p
} -result {closed p 0}

test ring-41 {a one-unit opening through a strip ring, between two strips, opens it} -body {
    set shapes [strip_ring 0 0 1420 1080]
    dict set shapes psubdiff [lmap rect [dict get $shapes psubdiff] {
        lassign $rect x1 y1 x2 y2
        expr {$x1 == 720 && $y1 < 0 ? [list 721 $y1 $x2 $y2] : $rect}
    }]
    verdict $shapes $pair p
} -result {open p 2}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
