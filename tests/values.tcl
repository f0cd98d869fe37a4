# hand checks of a bench: one signoff sim run of a case configuration, read back
# from the values file that signoff writes

package require csv

proc read_values {path} {
    if {![file isfile $path]} {
        error "values file $path is missing"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        # a sampled row's place is quoted, because it holds a comma
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read \"$line\""
        }
        lassign $fields row where value
        if {![string is double -strict $value] || [string is alpha [string trimleft $value -+]]} {
            error "$path: row $row has the value \"$value\""
        }
        if {[dict exists $values $row]} {
            error "$path: row $row is given twice"
        }
        dict set values $row $value
    }
    if {[dict size $values] == 0} {
        error "$path holds no row"
    }
    return $values
}

proc value {values row} {
    if {![dict exists $values $row]} {
        error "no value for row $row"
    }
    dict get $values $row
}

proc simulate {config bench args} {
    set folder [file join build signoff [file rootname [file tail $config]].sim.$bench]
    file delete -force $folder
    if {[catch {exec signoff sim $config $bench {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        error "signoff sim $config exited $status: [string trim $output]"
    }
    read_values [file join $folder spec values.csv]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# signed offset and its magnitude from a known-offset case, on the extracted pair at tt
proc offset {config bench args} {
    set values [simulate $config $bench --corner tt {*}$args]
    list [value $values offset] [value $values offset_abs]
}

# a deck without its title line
proc deck_lines {path} {
    if {![file isfile $path]} {
        error "deck $path is missing"
    }
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    return $lines
}

# whether a case deck is the bench with a source in series with gate a or b
proc follows_bench {bench case side} {
    set lines [deck_lines $bench]
    set dut [lsearch -regexp $lines {^Xdut\s}]
    if {$dut < 0} {
        error "$bench has no Xdut line"
    }
    set gate g$side
    set moved [regsub " $gate " [lindex $lines $dut] " ${gate}i "]
    set expected [lreplace $lines $dut $dut \
        "* the $side gates sit {series} below $gate" "Vseries $gate ${gate}i {series}" $moved]
    expr {[deck_lines $case] eq $expected}
}
