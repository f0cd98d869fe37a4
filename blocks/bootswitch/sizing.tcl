# first-order sizing of the bootstrapped switch from the kit's model files

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root blocks kit.tcl]

namespace eval ::sizing {}

# options and their defaults
set ::sizing::defaults {
    -ms-units 8 -ms-w 2.5 -ms-l 0.15
    -mb 0.42/0.5 -mg 2/0.15 -mg-units 2 -mt 2/0.15 -ml1 0.42/1.2 -ml2 0.42/1.2 -mc 1/0.15
    -cb-units 12 -cb-unit 4 -ck-ff 30 -kick-edge-ps 150 -bot-units 16 -bot-unit 4
    -vdd {} -f-mhz 10 -cs-pf 2
    -wiring-ff 15 -well-ff 10 -ctl-wiring-ff 5 -drain-um 0.29 -clockgen-ff 50 -mc-ohm 5000
    -clockgen-plates {3.7 3.7 3 3 2.2 2.2 2.2 6.3} -mg-split 5.9e-3 -ml2-split 2.5e-3
    -amplitude-v 0.8 -fin-ratio 31/64 -dummies strip
    -pair-um2 400 -domain-um2 80 -clockgen-um2 330 -rest-um2 200
    -models {} -fet {} -capacitors {} -tech {} -limits signoff/bootswitch.limits.toml -library doc/library.rst
}

proc ::sizing::options {arguments} {
    set options $::sizing::defaults
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name; known: [join [dict keys $options] { }]"
        }
        dict set options $name $value
    }
    foreach name {-ms-units -mg-units -cb-units -bot-units} {
        if {![string is entier -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "$name must be a positive integer, not \"[dict get $options $name]\""
        }
    }
    foreach name {-ms-w -ms-l -cb-unit -ck-ff -kick-edge-ps -bot-unit -f-mhz -cs-pf -drain-um -mc-ohm -amplitude-v} {
        if {![string is double -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "$name must be a positive number, not \"[dict get $options $name]\""
        }
    }
    foreach name {-wiring-ff -well-ff -ctl-wiring-ff -clockgen-ff -pair-um2 -domain-um2 -clockgen-um2 -rest-um2
            -mg-split -ml2-split} {
        if {![string is double -strict [dict get $options $name]] || [dict get $options $name] < 0} {
            error "$name must be a number of at least 0, not \"[dict get $options $name]\""
        }
    }
    foreach side [dict get $options -clockgen-plates] {
        if {![string is double -strict $side] || $side <= 0} {
            error "-clockgen-plates must be plate sides in um, not \"[dict get $options -clockgen-plates]\""
        }
    }
    if {![regexp {^[0-9]+/[1-9][0-9]*$} [dict get $options -fin-ratio]]} {
        error "-fin-ratio must be a fraction of the sampling rate such as 31/64, not \"[dict get $options -fin-ratio]\""
    }
    foreach name {-mb -mg -mt -ml1 -ml2 -mc} {
        if {![regexp {^([0-9.]+)/([0-9.]+)$} [dict get $options $name] -> w l]
                || ![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
            error "$name must be W/L in um, not \"[dict get $options $name]\""
        }
    }
    return $options
}

# the sign-off corners of the locked limits
proc ::sizing::corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?=\n\[|\Z)} $rest -> body
        set corner {}
        foreach {-> key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*"?([^"\n]*)"?\s*$} $body] {
            dict set corner $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path gives a corner without $key"
            }
        }
        if {![dict exists $corner cap]} { dict set corner cap nom }
        lappend corners $corner
    }
    if {$corners eq {}} {
        error "$path gives no corner"
    }
    return $corners
}

# rows of the capacitor-array size table of the library manual
proc ::sizing::size_table {path} {
    if {![file isfile $path]} {
        error "size table $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\nSize table\n~+\n(.*?)\n\S[^\n]*\n[~=-]+\n} "$text\nEnd\n---\n" -> section]} {
        error "$path has no section Size table"
    }
    set rows {}
    foreach item [lrange [regexp -all -inline {\n   \* -[^*]*} $section] 0 end] {
        lappend rows [lmap cell [regexp -all -inline {\-\s+([^\n]+)} $item] {
            string trim [lindex [regexp -inline {\-\s+([^\n]+)} $cell] 1] "` "
        }]
    }
    set header [lindex $rows 0]
    foreach column {Tile {Unit (um)} {Units a group} Dummies {Area (um2)}} {
        if {[lsearch -exact $header $column] < 0} {
            error "$path: the size table has no column $column"
        }
    }
    set table {}
    foreach row [lrange $rows 1 end] {
        set entry {}
        foreach column $header cell $row {
            dict set entry $column $cell
        }
        if {![string is double -strict [dict get $entry {Area (um2)}]]} {
            error "$path: unread area in the size table row $row"
        }
        lappend table $entry
    }
    return $table
}

# area of the array of both boost capacitors, interpolated between tiles of the same unit
proc ::sizing::array_area {table unit units dummies} {
    set points {}
    foreach entry $table {
        if {[dict get $entry {Unit (um)}] == $unit && [dict get $entry Dummies] eq $dummies} {
            lappend points [list [dict get $entry {Units a group}] [dict get $entry {Area (um2)}] [dict get $entry Tile]]
        }
    }
    set points [lsort -real -index 0 $points]
    foreach point $points {
        if {[lindex $point 0] == $units} {
            return [list [lindex $point 1] [lindex $point 2]]
        }
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low low_units low_area low_tile
        lassign $high high_units high_area high_tile
        if {$units > $low_units && $units < $high_units} {
            set area [expr {$low_area + ($high_area - $low_area) * ($units - $low_units) / double($high_units - $low_units)}]
            return [list $area "interpolated between $low_tile and $high_tile"]
        }
    }
    error "the size table has no $dummies array of $unit um units around $units units a group"
}

# spacing in um between MIM plates (capm.2a) in the drc section of a Magic tech file
proc ::sizing::mim_spacing {path} {
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }
    if {![file isfile $path]} {
        error "tech file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\ncifoutput\n.*?\nstyle drc\n(.*?)\nstyle } $text -> style]
            || ![regexp -line {^\s*scalefactor\s+([0-9]+)\s+nanometers} $style -> lambda]} {
        error "$path has no cifoutput style drc with a scalefactor in nanometers"
    }
    if {![regexp {\ndrc\n(.*?)\nend\n} $text -> drc]} {
        error "$path has no drc section"
    }
    if {![regexp -line {^\s*scalefactor\s+([0-9]+)\s*$} $drc -> scale]} {
        error "$path has no scalefactor in its drc section"
    }
    set hits [regexp -all -inline -line {^\s*spacing\s+\*mimcap\s+\*mimcap\s+([0-9]+)\s.*\(capm\.2a\)} $drc]
    if {[llength $hits] != 2} {
        error "$path gives the capm.2a spacing [expr {[llength $hits] / 2}] times, not once"
    }
    expr {[lindex $hits 1] * $lambda / double($scale) / 1000.0}
}

proc ::sizing::size {text} {
    split $text /
}

proc ::sizing::gate_load {device} {
    kit::gate_capacitance $device
}

# a drain junction with the overlap to its own gate
proc ::sizing::drain_load {device extension} {
    expr {[kit::drain_capacitance $device $extension] + [dict get $device cgdo] * [dict get $device w]}
}

# saturation current in A of one finger at gate drive vgs: the square law as Vov / 2 Ron with the
# triode resistance at the same drive, no velocity saturation, so it errs high; 0 when off
proc ::sizing::saturation_current {constants temp vgs} {
    set resistance [kit::channel_resistance $constants $temp $vgs]
    if {$resistance == Inf} {
        return 0.0
    }
    expr {($vgs - [kit::threshold $constants $temp]) / (2 * $resistance)}
}

proc ::sizing::kick_lift {ck cctl vdd vt} {
    expr {$ck * $vdd / ($ck + $cctl) - $vt}
}

proc ::sizing::kick_ratio {ck vdd edge current} {
    expr {$current > 0 ? $ck * $vdd / $edge / $current : Inf}
}

# every estimate for one design, with the model constants it used
proc ::sizing::estimate {options} {
    set dir [dict get $options -models]
    set file [list apply {{dir name} {
        expr {$dir eq "" ? [kit::model_file $name] : [file join $dir $name]}
    }} $dir]
    set fet [dict get $options -fet]
    if {$fet eq ""} { set fet [{*}$file models_fet.spice] }
    set capacitors [dict get $options -capacitors]
    if {$capacitors eq ""} { set capacitors [{*}$file models_capacitors.spice] }
    set global [{*}$file models_global.spice]
    set nfet sky130_fd_pr__nfet_01v8

    set units [dict get $options -ms-units]
    set msw [dict get $options -ms-w]
    set msl [dict get $options -ms-l]
    set cs [expr {[dict get $options -cs-pf] * 1e-12}]
    set frequency [expr {[dict get $options -f-mhz] * 1e6}]
    set ck [expr {[dict get $options -ck-ff] * 1e-15}]
    set grounded [expr {([dict get $options -wiring-ff] + [dict get $options -well-ff]) * 1e-15}]
    set extension [dict get $options -drain-um]
    set cbunit [dict get $options -cb-unit]
    set cbunits [dict get $options -cb-units]
    set botunit [dict get $options -bot-unit]
    set botunits [dict get $options -bot-units]
    set mgunits [dict get $options -mg-units]
    set ctlwiring [expr {[dict get $options -ctl-wiring-ff] * 1e-15}]
    set amplitude [dict get $options -amplitude-v]
    lassign [split [dict get $options -fin-ratio] /] numerator denominator
    set omega [expr {2 * acos(-1) * $frequency * double($numerator) / $denominator}]

    set result [dict create]
    set corners {}
    foreach corner [reading "the sign-off corners" {corners [dict get $options -limits]}] {
        lappend corners [dict set corner crossing 0]
        # the crossing of slow devices with low capacitance, the expected worst Ron
        if {[dict get $corner process] eq "ss"} {
            dict set corner name [dict get $corner name]_low_c
            dict set corner cap low
            lappend corners [dict set corner crossing 1]
        }
    }

    # CK follows the MIM corner like a unit of CB
    set cb_nominal [reading "the MIM area and edge at cap nom" {
        expr {$cbunits * [kit::mim_capacitance $cbunit $cbunit nom $capacitors $global [{*}$file parameters_cap_nom.spice]]}
    }]

    # model constants at every corner
    foreach corner $corners {
        set process [dict get $corner process]
        set parameters [{*}$file parameters_fet_$process.spice]
        set name [dict get $corner name]
        set crossing [dict get $corner crossing]
        if {[dict get $options -vdd] ne ""} {
            dict set corner vdd [dict get $options -vdd]
        }
        set ms [reading "vth0, kt1, toxe, cgso and the bin of MS at $process" {
            kit::fet_constants $nfet $msw $msl $process $fet $global $parameters
        }]
        set cap [{*}$file parameters_cap_[dict get $corner cap].spice]
        reading "the MIM area and edge at cap [dict get $corner cap]" {
            set cb [expr {$cbunits * [kit::mim_capacitance $cbunit $cbunit [dict get $corner cap] $capacitors $global $cap]}]
            set quarter [expr {$cbunits * [kit::mim_capacitance [expr {$cbunit / 2.0}] [expr {$cbunit / 2.0}] \
                [dict get $corner cap] $capacitors $global $cap]}]
            set plates 0.0
            foreach side [dict get $options -clockgen-plates] {
                set plates [expr {$plates + [kit::mim_capacitance $side $side [dict get $corner cap] $capacitors $global $cap]}]
            }
        }

        # floating-domain devices, the p-channel ones counted like nfets of their size, because
        # the kit's pmos bins are not read here
        foreach device {mb mg mt ml1 ml2 mc} {
            lassign [size [dict get $options -$device]] w l
            set $device [reading "the gate and junction constants of $device at $process" {
                kit::fet_constants $nfet $w $l $process $fet $global $parameters
            }]
        }

        # capacitance on gate and top outside CB
        set gate [expr {$units * [kit::gate_capacitance $ms]}]
        set floating [expr {[gate_load $mb] + [gate_load $ml2] + $mgunits * [drain_load $mg $extension]
            + [gate_load $ml1] + [gate_load $mc] + [drain_load $mt $extension]}]
        set cp [expr {$gate + $floating + $grounded}]

        # capacitance on ctl outside CK
        set ctl_gates [expr {$mgunits * [gate_load $mg] + [gate_load $mt]}]
        set ctl_drains [expr {[drain_load $ml1 $extension] + [drain_load $ml2 $extension]}]
        set cctl [expr {$ctl_gates + $ctl_drains + $ctlwiring}]

        dict set result corner $name [dict create corner $corner ms $ms cb $cb cb_quarter $quarter plates $plates crossing $crossing \
            cp $cp cp_ms $gate cp_devices $floating \
            cctl $cctl cctl_gates $ctl_gates cctl_drains $ctl_drains ck_corner [expr {$ck * $cb / $cb_nominal}] \
            mg $mg ml1 $ml1 ml2 $ml2 \
            vt [kit::threshold $ms [dict get $corner temp]]]
    }
    dict set result grounded $grounded

    # gate drive, Ron, distortion and current at each corner, with CB and with a quarter unit
    foreach name [dict keys [dict get $result corner]] {
        set entry [dict get $result corner $name]
        dict with entry {}
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        foreach {label boost} [list full $cb quarter $cb_quarter] {
            set k [expr {$boost / ($boost + $cp)}]
            set slope [expr {$grounded / ($boost + $cp)}]
            set worst 0.0
            set worst_input 0.0
            for {set step 0} {$step <= 18} {incr step} {
                set input [expr {$step / 10.0}]
                set ron [expr {[kit::channel_resistance $ms $temp [expr {$k * $vdd - $slope * $input}]] / $units}]
                if {$ron > $worst} {
                    set worst $ron
                    set worst_input $input
                }
            }
            set middle 0.9
            set resistance [lmap input [list [expr {$middle - $amplitude}] $middle [expr {$middle + $amplitude}]] {
                expr {[kit::channel_resistance $ms $temp [expr {$k * $vdd - $slope * $input}]] / $units}
            }]
            lassign $resistance below centre above
            if {$worst == Inf || $below == Inf || $above == Inf} {
                set sfdr -Inf
            } else {
                set curvature [expr {($above + $below - 2 * $centre) / (2 * $centre * $amplitude * $amplitude)}]
                set third [expr {abs($omega * $cs * $centre * $curvature * $amplitude * $amplitude / 4)}]
                set sfdr [expr {$third > 0 ? -20 * log10($third) : Inf}]
            }
            dict set result corner $name $label [dict create k $k slope $slope drive [expr {$k * $vdd}] \
                loss [expr {(1 - $k) * $vdd}] ron $worst input $worst_input sfdr $sfdr centre $centre]
        }
        dict set result corner $name idd [expr {(2 * $cp + 2 * $ck + $plates + [dict get $options -clockgen-ff] * 1e-15) * $vdd * $frequency}]

        # the latch device that holds ctl against the kick: ML2 with its gate at top in track, ML1
        # with the whole vdd of CB from top to gate in hold
        set drive [expr {[dict get $result corner $name full k] * $vdd}]
        dict set result corner $name hold [dict create off [saturation_current $ml2 $temp $drive] off_vgs $drive \
            on [saturation_current $ml1 $temp $vdd] on_vgs $vdd vt_mg [kit::threshold $mg $temp]]
    }

    # kick lift at ss_cold, and kick current over holding current at the least corner
    if {![dict exists $result corner ss_cold]} {
        error "the sign-off corners give no ss_cold, where the kick lift is judged"
    }
    set cold [dict get $result corner ss_cold]
    set lift {}
    foreach {suffix scale} {"" 1.0 _ck70 0.7 _ck130 1.3} {
        dict set lift $suffix [kick_lift [expr {$scale * [dict get $cold ck_corner]}] [dict get $cold cctl] \
            [dict get $cold corner vdd] [dict get $cold hold vt_mg]]
    }
    set edge [expr {[dict get $options -kick-edge-ps] * 1e-12}]
    set ratio {}
    foreach holder {off on} {
        foreach {suffix ck_scale edge_scale} {"" 1.0 1.0 _edge70 1.0 0.7 _edge130 1.0 1.3 _ck70 0.7 1.0 _ck130 1.3 1.0} {
            set pairs {}
            foreach name [signoff_names $result] {
                set entry [dict get $result corner $name]
                lappend pairs $name [kick_ratio [expr {$ck_scale * [dict get $entry ck_corner]}] [dict get $entry corner vdd] \
                    [expr {$edge_scale * $edge}] [dict get $entry hold $holder]]
            }
            set at [least $pairs]
            dict set ratio $holder$suffix [dict create corner $at value [dict get $pairs $at] \
                ck [expr {$ck_scale * [dict get $result corner $at ck_corner]}] edge [expr {$edge_scale * $edge}]]
        }
    }
    dict set result kick [dict create lift $lift ratio $ratio]

    # pedestal at tt with the input at 0.9 V
    set tt [dict get $result corner tt]
    set ms [dict get $tt ms]
    set vdd [dict get $tt corner vdd]
    set drive [expr {[dict get $tt full k] * $vdd - [dict get $tt full slope] * 0.9}]
    set channel [expr {$units * [dict get $ms cox] * [dict get $ms w] * [dict get $ms l]}]
    set overlap [expr {$units * [dict get $ms cgdo] * [dict get $ms w]}]
    set charge [expr {$channel * ($drive - [dict get $tt vt]) / 2 + $overlap * $drive}]
    dict set result pedestal [expr {-$charge / $cs}]
    set junction [expr {$units * [kit::drain_capacitance $ms $extension]}]
    dict set result return_step [expr {-($overlap + $junction) * 0.9 / $cs}]

    # differential pedestal sigma: MS threshold, and CB mismatch through k
    reading "the threshold and MIM mismatch (sw_mm_vth0, delvto, sw_mm_cmim)" {
        set coefficient [kit::mismatch_coefficient $nfet $global]
        set factor [kit::geometry_factor $nfet $msw $msl $global $fet]
        set offset [kit::pair_offset_sigma $nfet $msw $msl $units $global $fet]
        lassign [size [dict get $options -mg]] mgw mgl
        set mg_offset [kit::pair_offset_sigma $nfet $mgw $mgl $mgunits $global $fet]
        lassign [size [dict get $options -ml2]] ml2w ml2l
        set ml2_offset [kit::pair_offset_sigma $nfet $ml2w $ml2l 1 $global $fet]
        set cap [{*}$file parameters_cap_nom.spice]
        set ratio [expr {[kit::mim_ratio_sigma $cbunit $cbunit $cbunits $capacitors $global $cap] / 100}]
    }
    set k [dict get $tt full k]
    set threshold_part [expr {$channel / 2 * $offset / $cs}]
    set boost_part [expr {($channel / 2 + $overlap) * $vdd * $k * (1 - $k) * $ratio / $cs}]

    # the thresholds of MG and ML2 set how fast the gate falls, and so how the channel charge
    # of MS splits between the hold capacitor and the source. the split per volt is not derived
    # here but taken from threshold shifts of each group in the pedestal bench at ff_cold
    set mg_part [expr {[dict get $options -mg-split] * $mg_offset}]
    set ml2_part [expr {[dict get $options -ml2-split] * $ml2_offset}]
    set sigma [expr {sqrt($threshold_part ** 2 + $boost_part ** 2 + $mg_part ** 2 + $ml2_part ** 2)}]
    dict set result mismatch [dict create coefficient $coefficient factor $factor offset $offset ratio $ratio \
        threshold $threshold_part boost $boost_part mg_offset $mg_offset mg $mg_part \
        ml2_offset $ml2_offset ml2 $ml2_part sigma $sigma]

    # time constants for start-up
    set half [expr {0.5 / $frequency}]
    set worst [dict get $result corner [greatest [figures $result [signoff_names $result] full ron]] full ron]
    set out_tau [expr {$worst * $cs}]
    set cb_tau [expr {[dict get $options -mc-ohm] * [dict get $tt cb]}]
    set out_cycles [expr {$out_tau == Inf ? Inf : int(ceil(log(0.4 / 1e-3) * $out_tau / $half))}]
    set cb_cycles [expr {int(ceil(log($vdd / 1e-3) * $cb_tau / $half))}]
    dict set result startup [dict create out_tau $out_tau cb_tau $cb_tau out_cycles $out_cycles \
        cb_cycles $cb_cycles cycles [expr {max($out_cycles, $cb_cycles)}]]

    # capacitors from bot to vss
    set bot {}
    foreach cap {nom low high} {
        dict set bot $cap [reading "the MIM area and edge at cap $cap" {
            expr {$botunits * [kit::mim_capacitance $botunit $botunit $cap $capacitors $global [{*}$file parameters_cap_$cap.spice]]}
        }]
    }
    dict set result bot $bot

    # area
    set table [reading "the capacitor-array size table" {size_table [dict get $options -library]}]
    lassign [array_area $table $cbunit $cbunits [dict get $options -dummies]] array source
    set spacing [reading "the MIM spacing" {mim_spacing [dict get $options -tech]}]
    set bot_area [expr {2 * $botunits * ($botunit + $spacing) ** 2}]
    set others [expr {[dict get $options -pair-um2] + 2 * [dict get $options -domain-um2]
        + [dict get $options -clockgen-um2] + [dict get $options -rest-um2]}]
    dict set result area [dict create array $array source $source spacing $spacing bot $bot_area \
        total [expr {$array + $bot_area + $others}]]

    dict set result files [dict create fet $fet global $global capacitors $capacitors]
    return $result
}

# name of the greatest (or least) value of a name-value list; the first wins a tie
proc ::sizing::greatest {pairs} {
    set best ""
    foreach {name value} $pairs {
        if {$best eq "" || $value > $top} {
            set best $name
            set top $value
        }
    }
    return $best
}

proc ::sizing::least {pairs} {
    set best ""
    foreach {name value} $pairs {
        if {$best eq "" || $value < $bottom} {
            set best $name
            set bottom $value
        }
    }
    return $best
}

proc ::sizing::figures {result names args} {
    set pairs {}
    foreach name $names {
        lappend pairs $name [dict get $result corner $name {*}$args]
    }
    return $pairs
}

# prefix an error with what was being read
proc ::sizing::reading {what script} {
    if {[catch {uplevel 1 $script} value]} {
        error "reading $what: $value"
    }
    return $value
}

proc ::sizing::signoff_names {result} {
    set names {}
    dict for {name entry} [dict get $result corner] {
        if {![dict get $entry crossing]} { lappend names $name }
    }
    return $names
}

proc ::sizing::crossing_names {result} {
    set names {}
    dict for {name entry} [dict get $result corner] {
        if {[dict get $entry crossing]} { lappend names $name }
    }
    return $names
}

proc ::sizing::line {name value unit note} {
    if {$value in {inf Inf -inf -Inf}} {
        set value off
        set note "gate drive under the threshold; $note"
    }
    puts [format "%-30s %9s %-6s %s" $name $value $unit $note]
}

proc ::sizing::report {options result} {
    set units [dict get $options -ms-units]
    set cbunits [dict get $options -cb-units]
    set cbunit [dict get $options -cb-unit]
    set tt [dict get $result corner tt]
    set ms [dict get $tt ms]
    set msw_l "[dict get $options -ms-w]/[dict get $options -ms-l]"

    # constants read from the kit
    line toxe [format %.4g [expr {[dict get $ms toxe] * 1e9}]] nm "[dict get $ms bin], [dict get $result files fet]"
    line cox [format %.3f [expr {[dict get $ms cox] * 1e3}]] fF/um2 "3.9 e0 / toxe"
    line cgso_tt [format %.4f [expr {[dict get $ms cgso] * 1e9}]] fF/um "cgdo equal"
    line lint_tt [format %.2f [expr {([dict get $ms l] - [dict get $ms leff]) / 2 * 1e9}]] nm "per side at tt"
    foreach name [signoff_names $result] {
        set entry [dict get $result corner $name]
        line vt_$name [format %.4f [dict get $entry vt]] V \
            "[dict get $entry corner process] [dict get $entry corner temp] C, W/L $msw_l, body at source"
    }
    set mismatch [dict get $result mismatch]
    line mismatch_coefficient [format %.4g [expr {[dict get $mismatch coefficient] * 1e3}]] mV.um "sw_mm_vth0, [dict get $result files global]"
    line geometry_factor [format %.3f [dict get $mismatch factor]] {} "the kit's delvto factor at $msw_l"
    foreach cap {nom low high} {
        set path [file join [file dirname [dict get $result files capacitors]] parameters_cap_$cap.spice]
        set ca [kit::evaluate sw_cap_mim_ca [list $path]]
        set dw [kit::evaluate sw_cap_mim_dw [list $path]]
        line mim_$cap [format "%.3f" [expr {$ca * 1e15}]] fF/um2 \
            [format "area, edge widening %.3f um, unit of %s um %.3f fF" [expr {$dw * 1e6}] $cbunit \
            [expr {[kit::mim_capacitance $cbunit $cbunit $cap [dict get $result files capacitors] [dict get $result files global] $path] * 1e15}]]
    }

    # boost
    set worst [greatest [figures $result [signoff_names $result] full ron]]
    set entry [dict get $result corner $worst]
    line cb_ff [format %.1f [expr {[dict get $tt cb] * 1e15}]] fF "$cbunits units of $cbunit um at tt, [format %.1f [expr {[dict get $entry cb] * 1e15}]] fF at $worst"
    set bot [dict get $result bot]
    line bot_ff [format %.1f [expr {[dict get $bot nom] * 1e15}]] fF \
        [format "%s units of %s um from bot to vss at tt, %.1f fF at cap low, %.1f fF at cap high" \
        [dict get $options -bot-units] [dict get $options -bot-unit] [expr {[dict get $bot low] * 1e15}] [expr {[dict get $bot high] * 1e15}]]
    line cp_ff [format %.1f [expr {[dict get $tt cp] * 1e15}]] fF \
        [format "at tt: MS gate and overlap %.1f, MB, latch gates and drains %.1f, top well and wiring allowance %.1f" \
        [expr {[dict get $tt cp_ms] * 1e15}] [expr {[dict get $tt cp_devices] * 1e15}] [expr {[dict get $result grounded] * 1e15}]]
    foreach name [lsort -unique [list tt $worst]] {
        set full [dict get $result corner $name full]
        line k_$name [format %.3f [dict get $full k]] {} "CB / (CB + Cp)"
        line gate_drive_$name [format %.3f [dict get $full drive]] V \
            [format "k vdd at in = 0, less %.3f V per V of input from the grounded allowance" [dict get $full slope]]
        line boost_loss_$name [format %.0f [expr {[dict get $full loss] * 1e3}]] mV "(1 - k) vdd, charge shared into Cp"
    }
    set full [dict get $entry full]
    line ron_max_ohm [format %.1f [dict get $full ron]] ohm \
        "$worst, in = [dict get $full input] V: square law in triode with kit mobility, rdsw and diffusion"
    foreach name [signoff_names $result] {
        set at [dict get $result corner $name full]
        line ron_${name}_ohm [format %.1f [dict get $at ron]] ohm "in = [dict get $at input] V, k [format %.3f [dict get $at k]]"
    }
    foreach name [crossing_names $result] {
        set crossed [dict get $result corner $name full]
        line ron_${name}_ohm [format %.1f [dict get $crossed ron]] ohm \
            "crossing outside sign-off, k [format %.3f [dict get $crossed k]], in = [dict get $crossed input] V"
    }
    set at [least [figures $result [signoff_names $result] full sfdr]]
    set sfdr [dict get $result corner $at full sfdr]
    line sfdr_db [format %.1f $sfdr] dB "$at: HD3 = w Cs R0 b A^2 / 4 with R = R0 (1 + a x + b x^2) about 0.9 V"
    line pedestal_se_mv [format %.2f [expr {[dict get $result pedestal] * 1e3}]] mV \
        "tt, in = 0.9 V: (W L Cox (Vgs - Vt) / 2 + Cov Vgs) / Cs"
    line pedestal_return_mv [format %.2f [expr {[dict get $result return_step] * 1e3}]] mV \
        "tt: out overlap and drain junction as gate and body return 0.9 V to ground"
    line pedestal_diff_mv [format %.4f [expr {[dict get $mismatch sigma] * 1e3}]] mV \
        [format "sigma: threshold %.4f mV (pair %.2f mV), boost ratio %.5f mV (CB %.4f %%), MG %.4f mV and ML2 %.4f mV (pairs %.2f and %.2f mV) through the gate fall" \
        [expr {[dict get $mismatch threshold] * 1e3}] [expr {[dict get $mismatch offset] * 1e3}] \
        [expr {[dict get $mismatch boost] * 1e3}] [expr {[dict get $mismatch ratio] * 100}] \
        [expr {[dict get $mismatch mg] * 1e3}] [expr {[dict get $mismatch ml2] * 1e3}] \
        [expr {[dict get $mismatch mg_offset] * 1e3}] [expr {[dict get $mismatch ml2_offset] * 1e3}]]
    set at [greatest [figures $result [signoff_names $result] idd]]
    set idd [dict get $result corner $at idd]
    line idd_avg_ua [format %.2f [expr {$idd * 1e6}]] uA \
        [format "%s: (2 Cp + 2 CK + clock generator plates %.1f fF and gates %s fF) vdd f" $at \
        [expr {[dict get $result corner $at plates] * 1e15}] [dict get $options -clockgen-ff]]
    set startup [dict get $result startup]
    line settle_cycles [dict get $startup cycles] cycles \
        [format "after vdd is up: out tau %.3f ns (%s), CB tau %.2f ns through MC of %s ohm (%s)" \
        [expr {[dict get $startup out_tau] * 1e9}] [dict get $startup out_cycles] \
        [expr {[dict get $startup cb_tau] * 1e9}] [dict get $options -mc-ohm] [dict get $startup cb_cycles]]

    # kick
    line cctl_ff [format %.1f [expr {[dict get $tt cctl] * 1e15}]] fF \
        [format "at tt: MG and MT gates and overlap %.2f, ML1 and ML2 drains and overlap %.2f, ctl wiring allowance %.1f" \
        [expr {[dict get $tt cctl_gates] * 1e15}] [expr {[dict get $tt cctl_drains] * 1e15}] [dict get $options -ctl-wiring-ff]]
    set kick [dict get $result kick]
    set cold [dict get $result corner ss_cold]
    foreach {suffix scale} {"" 1.0 _ck70 0.7 _ck130 1.3} {
        line kick_lift_ss_cold${suffix}_v [format %.3f [dict get $kick lift $suffix]] V \
            [format "CK vdd / (CK + Cctl) - Vt of MG: CK %.2f fF at cap %s, Cctl %.2f fF, vdd %s V, Vt %.4f V" \
            [expr {$scale * [dict get $cold ck_corner] * 1e15}] [dict get $cold corner cap] [expr {[dict get $cold cctl] * 1e15}] \
            [dict get $cold corner vdd] [dict get $cold hold vt_mg]]
    }
    foreach {holder device} {off ML2 on ML1} {
        foreach suffix {"" _edge70 _edge130 _ck70 _ck130} {
            set figure [dict get $kick ratio $holder$suffix]
            set at [dict get $figure corner]
            set entry [dict get $result corner $at]
            set vdd [dict get $entry corner vdd]
            set note [format "%s: CK vdd / t_edge = %.2f fF at cap %s x %s V / %.0f ps = %.1f uA over %s %.2f uA at Vgs %.3f V" \
                $at [expr {[dict get $figure ck] * 1e15}] [dict get $entry corner cap] $vdd [expr {[dict get $figure edge] * 1e12}] \
                [expr {[dict get $figure ck] * $vdd / [dict get $figure edge] * 1e6}] $device \
                [expr {[dict get $entry hold $holder] * 1e6}] [dict get $entry hold ${holder}_vgs]]
            if {$suffix eq ""} {
                append note [expr {$holder eq "off"
                    ? ", k vdd with its gate at top in track, square law in saturation"
                    : ", vdd across CB in hold, as an nfet of its size, which overstates a pfet"}]
            }
            line kick_ratio_$holder$suffix [format %.2f [dict get $figure value]] {} $note
        }
    }

    set area [dict get $result area]
    line array_um2 [format %.0f [dict get $area array]] um2 "both CB, [dict get $area source]"
    line bot_um2 [format %.0f [dict get $area bot]] um2 \
        [format "2 x %s units of %s um at a pitch of the unit and the capm.2a spacing of %.2f um, unmatched" \
        [dict get $options -bot-units] [dict get $options -bot-unit] [dict get $area spacing]]
    line area_um2 [format %.0f [dict get $area total]] um2 \
        [format "CB array %.0f, bot capacitors %.0f, with estimates: pair %s, domain 2 x %s, clock generator %s, kick capacitors and routing %s" \
        [dict get $area array] [dict get $area bot] [dict get $options -pair-um2] [dict get $options -domain-um2] \
        [dict get $options -clockgen-um2] [dict get $options -rest-um2]]

    # a quarter-area unit in the boost array
    set worst [greatest [figures $result [signoff_names $result] quarter ron]]
    set quarter [dict get $result corner $worst quarter]
    line quarter_cb_ff [format %.1f [expr {[dict get $result corner $worst cb_quarter] * 1e15}]] fF \
        "$cbunits units of [expr {$cbunit / 2.0}] um at $worst"
    line quarter_k [format %.3f [dict get $quarter k]] {} $worst
    line quarter_gate_drive [format %.3f [dict get $quarter drive]] V "$worst, at in = 0"
    line quarter_ron_max_ohm [format %.1f [dict get $quarter ron]] ohm "$worst, in = [dict get $quarter input] V"
    foreach name [crossing_names $result] {
        set crossed [dict get $result corner $name quarter]
        line quarter_ron_${name}_ohm [format %.1f [dict get $crossed ron]] ohm \
            "crossing outside sign-off, k [format %.3f [dict get $crossed k]], in = [dict get $crossed input] V"
    }
    set at [least [figures $result [signoff_names $result] quarter sfdr]]
    set sfdr [dict get $result corner $at quarter sfdr]
    line quarter_sfdr_db [format %.1f $sfdr] dB $at
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {
        set options [sizing::options $argv]
        sizing::report $options [sizing::estimate $options]
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
