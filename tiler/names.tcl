# tclsh tiler/names.tcl FOLDER : fails when two tile files name one cell or a tile call cannot be read

proc fail {lines} {
    foreach line $lines {
        puts stderr "names: $line"
    }
    exit 1
}

# the arguments of every tile call in a file, run in a safe interpreter where tile
# only records them, so a file can neither write nor read anything
proc tile_calls {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set ::calls {}
    set reader [interp create -safe]
    interp alias $reader tile {} record
    set code [catch {$reader eval $text} message]
    interp delete $reader
    if {$code} {
        error "its tile call cannot be read: $message"
    }
    return $::calls
}

proc record {args} {
    lappend ::calls $args
}

proc cell_name {call} {
    set options [lrange $call 1 end]
    if {[llength $call] == 0 || [llength $options] % 2} {
        error "its tile call \"tile $call\" is not a primitive with option and value pairs"
    }
    set names [lmap {key value} $options {
        if {$key ne "-name"} continue
        set value
    }]
    if {[llength $names] != 1 || [lindex $names 0] eq ""} {
        error "its tile call \"tile $call\" does not give one -name"
    }
    lindex $names 0
}

if {[llength $argv] != 1} {
    fail {{usage: tclsh tiler/names.tcl FOLDER}}
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail [list "$folder is not a folder"]
}
set files [lsort [glob -nocomplain -types f -directory $folder *.tcl]]
if {[llength $files] == 0} {
    fail [list "$folder holds no tile file"]
}

# make tests the views of one tile a file, so a file must make exactly one call
set problems {}
set owners {}
foreach file $files {
    if {[catch {
        set calls [tile_calls $file]
        if {[llength $calls] != 1} {
            error "it holds [llength $calls] tile calls, not one"
        }
        cell_name [lindex $calls 0]
    } name]} {
        lappend problems "$file: $name"
        continue
    }

    # cell names are compared without case, as SPICE compares them
    set key [string tolower $name]
    if {[dict exists $owners $key]} {
        lassign [dict get $owners $key] first spelled
        lappend problems "$first (-name $spelled) and $file (-name $name) name the same cell"
        continue
    }
    dict set owners $key [list $file $name]
}
if {[llength $problems]} {
    fail $problems
}
puts "names: [llength $files] tile files in $folder, each naming its own cell"
