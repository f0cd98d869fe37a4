package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root bench diffpair.sp]
set cases [file join $root tests cases]
set figure_names {offset_uv offset_abs_uv}

# DIFFPAIR_NETLIST points the runs at another schematic of the cell
set netlist [file join $root netlist diffpair.spice]
if {[info exists env(DIFFPAIR_NETLIST)]} {
    set netlist [file normalize $env(DIFFPAIR_NETLIST)]
}

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set runs 0
set env(OMP_NUM_THREADS) 1

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    read_text $library "model library"
    return $library
}

# bench without its title line, the dut line swapped for a case fragment
proc bench_body {fragment} {
    set lines [lrange [split [read_text $::bench bench] \n] 1 end]
    if {$fragment eq ""} {
        return [join $lines \n]
    }
    set dut [lsearch -all -regexp $lines {^Xdut\s}]
    if {[llength $dut] != 1} {
        error "bench has [llength $dut] Xdut lines"
    }
    set text [read_text [file join $::cases $fragment] fragment]
    return [join [lreplace $lines $dut $dut [string trimright $text \n]] \n]
}

proc parse_figures {log} {
    set values {}
    foreach name $::figure_names {
        set hits [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $log]
        if {[llength $hits] == 0} {
            error "figure $name is missing"
        }
        if {[llength $hits] > 2} {
            error "figure $name is printed more than once"
        }
        set value [lindex $hits 1]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name does not parse: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc log_tail {log} {
    return [join [lrange [split [string trim $log] \n] end-11 end] \n]
}

# one batch run at tt, 1.8 V, 27 C in its own folder
proc run_bench {netlist {fragment ""} {params {}}} {
    set library [model_library]
    set cell [read_text $netlist netlist]
    set body [bench_body $fragment]
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the path"
    }

    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set deck [list "diffpair bench run" ".lib $library tt" ".param vdd=1.8" ".temp 27"]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    lappend deck [string trimright $cell \n] $body
    write_text [file join $folder deck.sp] [join $deck \n]\n

    set status 0
    set here [pwd]
    cd $folder
    try {
        exec {*}$ngspice -b deck.sp >& run.log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set log [read_text [file join $folder run.log] "ngspice log"]

    if {$status != 0} {
        error "ngspice exited with status $status\n[log_tail $log]"
    }
    foreach {line name} [regexp -all -inline -line {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!} $log] {
        error "measure $name failed\n[log_tail $log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error} $line]} {
            error "ngspice reported: [string trim $line]\n[log_tail $log]"
        }
    }
    return [parse_figures $log]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# balanced pair
test diffpair-1.1 {balanced pair reads a small offset} -body {
    set values [run_bench $netlist]
    expr {[dict get $values offset_abs_uv] < 1.0}
} -result 1

# hand check: the balance sits exactly where the series source cancels
test diffpair-2.1 {1 mV in series with ga reads +1000 uV} -body {
    set values [run_bench $netlist diffpair_series_ga.sp {series 1m}]
    list [near [dict get $values offset_uv] 1000.0 0.03] \
        [near [dict get $values offset_abs_uv] 1000.0 0.03]
} -result {1 1}

test diffpair-2.2 {1 mV in series with gb reads -1000 uV} -body {
    set values [run_bench $netlist diffpair_series_gb.sp {series 1m}]
    list [near [dict get $values offset_uv] -1000.0 0.03] \
        [near [dict get $values offset_abs_uv] 1000.0 0.03]
} -result {1 1}

test diffpair-2.3 {4.9 mV in series with ga, just inside the sweep} -body {
    set values [run_bench $netlist diffpair_series_ga.sp {series 4.9m}]
    near [dict get $values offset_uv] 4900.0 0.03
} -result 1

test diffpair-2.4 {4.9 mV in series with gb, just inside the sweep} -body {
    set values [run_bench $netlist diffpair_series_gb.sp {series 4.9m}]
    near [dict get $values offset_uv] -4900.0 0.03
} -result 1

# balance outside the sweep
test diffpair-3.1 {10 mV in series with ga fails the measure} -body {
    run_bench $netlist diffpair_series_ga.sp {series 10m}
} -returnCodes error -match glob -result {measure offset_uv failed*}

test diffpair-3.2 {10 mV in series with gb fails the measure} -body {
    run_bench $netlist diffpair_series_gb.sp {series 10m}
} -returnCodes error -match glob -result {measure offset_uv failed*}

test diffpair-3.3 {5.1 mV in series with ga, just past the sweep, fails} -body {
    run_bench $netlist diffpair_series_ga.sp {series 5.1m}
} -returnCodes error -match glob -result {measure offset_uv failed*}

test diffpair-3.4 {5.1 mV in series with gb, just past the sweep, fails} -body {
    run_bench $netlist diffpair_series_gb.sp {series 5.1m}
} -returnCodes error -match glob -result {measure offset_uv failed*}

# missing or garbled inputs
test diffpair-4.1 {missing netlist fails} -body {
    run_bench [file join $scratch absent diffpair.spice]
} -returnCodes error -match glob -result {netlist * is missing}

test diffpair-4.2 {truncated netlist fails} -body {
    run_bench [file join $cases diffpair_truncated.spice]
} -returnCodes error -match glob -result {ngspice *}

test diffpair-4.3 {missing case fragment fails} -body {
    run_bench $netlist diffpair_absent.sp {series 1m}
} -returnCodes error -match glob -result {fragment * is missing}

test diffpair-4.4 {missing figure fails} -body {
    parse_figures "offset_uv           =  1.000000e+03\n"
} -returnCodes error -result {figure offset_abs_uv is missing}

test diffpair-4.5 {failed figure fails} -body {
    parse_figures "offset_uv = 12\noffset_abs_uv       =   failed\n"
} -returnCodes error -result {figure offset_abs_uv does not parse: 'failed'}

test diffpair-4.6 {garbled number fails} -body {
    parse_figures "offset_uv = 1.0.3e+00\noffset_abs_uv = 1\n"
} -returnCodes error -result {figure offset_uv does not parse: '1.0.3e+00'}

test diffpair-4.7 {non-finite figure fails} -body {
    parse_figures "offset_uv = nan\noffset_abs_uv = inf\n"
} -returnCodes error -result {figure offset_uv does not parse: 'nan'}

test diffpair-4.8 {figure printed twice fails} -body {
    parse_figures "offset_uv = 1\noffset_abs_uv = 1\noffset_abs_uv = 2\n"
} -returnCodes error -result {figure offset_abs_uv is printed more than once}

test diffpair-4.9 {parsed figures} -body {
    parse_figures "offset_uv           =  -1.000184e+03\noffset_abs_uv       =  1.000184e+03\n"
} -result {offset_uv -1000.184 offset_abs_uv 1000.184}

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    puts "runs kept in $scratch"
} else {
    file delete -force $scratch
}
exit [expr {$failed > 0}]
