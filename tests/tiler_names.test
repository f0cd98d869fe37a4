package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/tile_names
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# the name check on one folder: {exit-code output}
proc names {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] tiler/names.tcl {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

test tiler-names-1 {the tile files of the library each name their own cell} -body {
    names tiles
} -result [list 0 "names: [llength [glob tiles/*.tcl]] tile files in tiles, each naming its own cell"]

test tiler-names-2 {two files of one name fail, and both are named} -body {
    names $cases/same
} -result [list 1 "names: $cases/same/first.tcl (-name same_cell) and $cases/same/second.tcl (-name same_cell) name the same cell"]

test tiler-names-3 {names that differ only in case fail} -body {
    names $cases/case
} -result [list 1 "names: $cases/case/first.tcl (-name same_cell) and $cases/case/second.tcl (-name Same_Cell) name the same cell"]

test tiler-names-4 {distinct names pass, with a call spread over lines and a variable} -body {
    names $cases/distinct
} -result [list 0 "names: 2 tile files in $cases/distinct, each naming its own cell"]

test tiler-names-5 {a file whose call cannot be parsed fails beside a good one} -body {
    names $cases/garbled
} -result [list 1 "names: $cases/garbled/garbled.tcl: its tile call cannot be read: missing close-brace"]

test tiler-names-6 {a file without a tile call fails} -body {
    names $cases/no_call
} -result [list 1 "names: $cases/no_call/comment.tcl: it holds 0 tile calls, not one"]

test tiler-names-7 {a file with two tile calls fails} -body {
    names $cases/two_calls
} -result [list 1 "names: $cases/two_calls/two.tcl: it holds 2 tile calls, not one"]

test tiler-names-8 {a call without -name fails} -body {
    names $cases/no_name
} -result [list 1 "names: $cases/no_name/unnamed.tcl: its tile call \"tile pair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}\" does not give one -name"]

test tiler-names-9 {a call whose -name has no value fails} -body {
    names $cases/no_value
} -result [list 1 "names: $cases/no_value/short.tcl: its tile call \"tile pair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -name\" is not a primitive with option and value pairs"]

test tiler-names-10 {a file that runs other commands fails and runs nothing} -body {
    names $cases/source
} -result [list 1 "names: $cases/source/sourced.tcl: its tile call cannot be read: invalid command name \"source\""]

test tiler-names-11 {a missing folder, an empty one and a missing argument fail} -body {
    file mkdir [file join $scratch empty]
    list [names [file join $scratch absent]] [names [file join $scratch empty]] [names]
} -result [list [list 1 "names: [file join $scratch absent] is not a folder"] \
    [list 1 "names: [file join $scratch empty] holds no tile file"] \
    {1 {names: usage: tclsh tiler/names.tcl FOLDER}}]

test tiler-names-12 {make runs the check on tiles/} -body {
    exec make -s names
} -result "names: [llength [glob tiles/*.tcl]] tile files in tiles, each naming its own cell"

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
