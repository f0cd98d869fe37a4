# runs every tests/*.test in its own tclsh; failures named in tests/misses are listed, not fatal

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set fatal {}
set listed {}
foreach file [lsort [glob tests/*.test]] {
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        lappend fatal "$file: no test summary"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        lappend fatal "$file: $skip skipped"
    }
    # tcltest names a failed test on the lines that open and close its report
    set names [lsort -unique [lmap {-> name} [regexp -all -inline {==== (\S+) [^\n]*FAILED} $output] {set name}]]
    set named [llength $names]
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend listed "$name: [dict get $misses $name]"
        } else {
            lappend fatal "$file: $name failed"
        }
    }
    if {$fail > $named} {
        lappend fatal "$file: [expr {$fail - $named}] failed without a name"
    }
    puts [format "%-28s %3d passed %3d failed" $file $pass $fail]
    if {$code && $fail == 0} {
        lappend fatal "$file: exited with an error"
    }
}

foreach line $listed { puts "listed miss: $line" }
foreach line $fatal { puts "FAILED $line" }
puts "$passed passed, $failed failed"
exit [expr {[llength $fatal] > 0}]
