package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases tests/cases/leaves

# {exit-code output} of one run of the check
proc check {config {leafdir tests/cases/leaves/leaf} {pending tests/cases/leaves/pending_other}} {
    set code 0
    if {[catch {exec [info nameofexecutable] check/leaves_placed.tcl \
            $config $leafdir tests/cases/leaves/cells $pending 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $code $output
}

test leaves-1 {a leaf that no listed cell holds fails} -body {
    check $cases/top_a.toml
} -result {1 {placed a_leaf in top_a
unplaced b_leaf}}

test leaves-2 {a leaf held through a subcell of a [[cell]] entry passes} -body {
    check $cases/top_ab.toml
} -result {0 {placed a_leaf in top_a
placed b_leaf in top_ab}}

test leaves-3 {an unplaced leaf with its pending row passes} -body {
    check $cases/top_a.toml tests/cases/leaves/leaf $cases/pending_b
} -result {0 {placed a_leaf in top_a
pending b_leaf}}

test leaves-4 {a missing leaf folder fails} -body {
    check $cases/top_ab.toml tests/cases/leaves/no_such_folder
} -result {1 {error leaf folder tests/cases/leaves/no_such_folder is missing}}

test leaves-5 {an empty leaf folder fails} -body {
    check $cases/top_ab.toml tests/cases/leaves/cells/..
} -result {1 {error leaf folder tests/cases/leaves/cells/.. holds no leaf}}

test leaves-6 {a listed cell without a layout fails} -body {
    check $cases/absent_cell.toml
} -result {1 {error layout of absent tests/cases/leaves/leaf/absent.mag is missing}}

test leaves-7 {a listed cell that is not a Magic layout fails} -body {
    check $cases/garbled_cell.toml
} -match glob -result {1 {error */garbled.mag is not a Magic layout}}

test leaves-8 {a cell list over two lines is not read and fails} -body {
    check $cases/split_list.toml
} -match glob -result {1 {error * line 2: cannot read the cell list *}}

test leaves-9 {a configuration without cells fails} -body {
    check $cases/no_cell.toml
} -result {1 {error tests/cases/leaves/no_cell.toml lists no cell}}

test leaves-10 {a missing configuration fails} -body {
    check $cases/absent.toml
} -result {1 {error configuration tests/cases/leaves/absent.toml is missing}}

test leaves-11 {a missing pending list fails} -body {
    check $cases/top_ab.toml tests/cases/leaves/leaf $cases/absent_pending
} -result {1 {error pending list tests/cases/leaves/absent_pending is missing}}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
