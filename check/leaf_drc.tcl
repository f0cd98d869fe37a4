# magic -dnull -noconsole -rcfile RC check/leaf_drc.tcl FILE.mag ...
# prints one line a cell: "drc CELL ERRORS RULES", with RULES the list of rule texts

set status 0
set files [lrange $argv [lsearch -glob $argv *leaf_drc.tcl]+1 end]
if {[llength $files] == 0} {
    puts "drc error: no cell named"
    exit 1
}
foreach path $files {
    set name [file rootname [file tail $path]]
    if {![file readable $path]} {
        puts "drc $name missing: $path"
        set status 1
        continue
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set bad [lsearch -all -inline -regexp $lines {^rect\M(?! -?\d+ -?\d+ -?\d+ -?\d+$)}]
    if {[lindex $lines 0] ne "magic" || [llength $bad] > 0} {
        puts "drc $name unreadable: not a magic layout or a garbled rect line"
        set status 1
        continue
    }
    addpath [file dirname $path]
    if {[catch {load $path} message] || [lsearch -exact [cellname list allcells] $name] < 0} {
        puts "drc $name unreadable: $message"
        set status 1
        continue
    }
    box 0 0 0 0
    select top cell
    if {[llength [box values]] != 4 || [lindex [box values] 0] == [lindex [box values] 2]} {
        puts "drc $name unreadable: empty cell"
        set status 1
        continue
    }
    drc style drc(full)
    drc check
    drc catchup
    set rules {}
    foreach {why boxes} [drc listall why] {
        lappend rules [list $why [llength $boxes]]
    }
    puts [list drc $name [drc list count total] $rules]
}

exit $status
