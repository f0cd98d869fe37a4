# tclsh check/leaves_placed.tcl CONFIG LEAFDIR CELLDIR PENDING
# A leaf is judged by sign-off only inside a cell that the configuration lists,
# so every leaf must be placed in one of them or stand on the pending list.

source [file join [file dirname [info script]] layout_text.tcl]

# cell names of [library] cells and of every [[cell]] table
proc listed_cells {config} {
    set cells {}
    set table ""
    set number 0
    foreach line [split [::invariants::read_text $config configuration] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?([^]]+)\]\]?$} $line -> table]} {
            continue
        }
        if {$table eq "library" && [regexp {^cells\s*=} $line]} {
            if {![regexp {^cells\s*=\s*\[((\s*"[A-Za-z0-9_]+"\s*,?)*)\]\s*(#.*)?$} $line -> items]} {
                error "$config line $number: cannot read the cell list \"$line\""
            }
            lappend cells {*}[regexp -all -inline {[A-Za-z0-9_]+} $items]
        }
        if {$table eq "cell" && [regexp {^name\s*=} $line]} {
            if {![regexp {^name\s*=\s*"([A-Za-z0-9_]+)"\s*(#.*)?$} $line -> name]} {
                error "$config line $number: cannot read the cell name \"$line\""
            }
            lappend cells $name
        }
    }
    if {[llength $cells] == 0} {
        error "$config lists no cell"
    }
    return [lsort -unique $cells]
}

# every cell used below a cell, found in the cell folder or the leaf folder
proc used_cells {cell folders {seen {}}} {
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file isfile $path]} {
            break
        }
    }
    set text [::invariants::read_text $path "layout of $cell"]
    if {![string match "magic\n*" $text]} {
        error "$path is not a Magic layout"
    }
    foreach {line child} [regexp -all -inline -line {^use\s+(\S+)} $text] {
        if {$child ni $seen} {
            lappend seen $child
            set seen [used_cells $child $folders $seen]
        }
    }
    return $seen
}

proc pending_leaves {pending} {
    set rows {}
    foreach line [split [::invariants::read_text $pending "pending list"] \n] {
        if {[regexp {^library:leaf:(\S+)\s+\S} $line -> leaf]} {
            lappend rows $leaf
        }
    }
    return $rows
}

proc check {config leafdir celldir pending} {
    if {![file isdirectory $leafdir]} {
        error "leaf folder $leafdir is missing"
    }
    set leaves [lsort [lmap path [glob -nocomplain -directory $leafdir *.mag] {
        file rootname [file tail $path]
    }]]
    if {[llength $leaves] == 0} {
        error "leaf folder $leafdir holds no leaf"
    }
    set waiting [pending_leaves $pending]

    set holder {}
    foreach cell [listed_cells $config] {
        foreach used [used_cells $cell [list $celldir $leafdir]] {
            if {![dict exists $holder $used]} {
                dict set holder $used $cell
            }
        }
    }

    set lines {}
    set unplaced 0
    foreach leaf $leaves {
        if {[dict exists $holder $leaf]} {
            lappend lines "placed $leaf in [dict get $holder $leaf]"
        } elseif {$leaf in $waiting} {
            lappend lines "pending $leaf"
        } else {
            lappend lines "unplaced $leaf"
            incr unplaced
        }
    }
    return [list $unplaced $lines]
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh check/leaves_placed.tcl CONFIG LEAFDIR CELLDIR PENDING"
    exit 2
}
if {[catch {check {*}$argv} result]} {
    puts "error $result"
    exit 1
}
lassign $result unplaced lines
puts [join $lines \n]
exit [expr {$unplaced > 0}]
