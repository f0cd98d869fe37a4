package require tcltest 2.5
namespace import ::tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tiler pattern.tcl]

# scratch leaf folders with empty placeholder leaves
close [file tempfile scratch]
file delete $scratch
set leafdir [file join $scratch leaf]
set nodummy [file join $scratch nodummy]
set noleaf [file join $scratch noleaf]
set nostrip [file join $scratch nostrip]
set outdir [file join $scratch out]
foreach dir [list $leafdir $nodummy $noleaf $nostrip $outdir] {
    file mkdir $dir
}
foreach cell {nfet_unit_w2_l05 nfet_dummy_w2_l05 nfet_unit_w2p5_l015 nfet_dummy_w2p5_l015 ptap_strip pfet_unit_w2_l05 pfet_dummy_w2_l05 ntap_strip pfet_unit_w1_l05 pfet_dummy_w1_l05} {
    close [open [file join $leafdir $cell.mag] w]
}
close [open [file join $nodummy nfet_unit_w2_l05.mag] w]
foreach cell {nfet_unit_w2_l05 nfet_dummy_w2_l05} {
    close [open [file join $nostrip $cell.mag] w]
}
close [open [file join $scratch plain.mag] w]

proc plan {pattern units} {
    ::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units $units -pattern $pattern -leafdir $::leafdir
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

proc tree {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        lappend found $path
        if {[file isdirectory $path]} {
            lappend found {*}[tree $path]
        }
    }
    return [lsort $found]
}

proc read_lines {file} {
    set channel [open $file]
    set text [read -nonewline $channel]
    close $channel
    return [split $text \n]
}

# primitive
test primitive-1 {unknown primitive} -body {
    refusal {::tiler::plan pear -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -match glob -result {tile pear: primitive: *}
test primitive-2 {ring has no pair plan} -body {
    refusal {::tiler::plan ring -name diffpair -type p}
} -match glob -result {tile ring: primitive: *}

# option
test option-1 {unknown option} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -colour red -leafdir $leafdir}
} -result {tile pair: option: unknown option "-colour"}
test option-2 {missing pattern} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -leafdir $leafdir}
} -result {tile pair: option: missing option -pattern}
test option-3 {option without a value} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -pattern {ABBA BAAB} -leafdir $leafdir -units}
} -result {tile pair: option: option -units has no value}
test option-4 {option given twice} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -result {tile pair: option: option -units given twice}
test option-5 {units not an integer} -body {
    refusal {plan {ABBA BAAB} four}
} -result {tile pair: option: -units "four" is not a positive integer}
test option-6 {units with a decimal point} -body {
    refusal {plan {ABBA BAAB} 4.0}
} -result {tile pair: option: -units "4.0" is not a positive integer}
test option-7 {units zero} -body {
    refusal {plan {ABBA BAAB} 0}
} -result {tile pair: option: -units "0" is not a positive integer}
test option-8 {units negative} -body {
    refusal {plan {ABBA BAAB} -4}
} -result {tile pair: option: -units "-4" is not a positive integer}
test option-9 {name with a space} -body {
    refusal {::tiler::plan pair -name {diff pair} -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -result {tile pair: option: -name "diff pair" is not a cell name}
test option-10 {option checked before leaf} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 0 -pattern {ABBA BAAB} -leafdir $noleaf}
} -match glob -result {tile pair: option: *}

# leaf
test leaf-1 {unit leaf missing} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $noleaf}
} -result "tile pair: leaf: nfet_unit_w2_l05.mag is missing from $noleaf"
test leaf-2 {dummy leaf missing} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $nodummy}
} -result "tile pair: leaf: nfet_dummy_w2_l05.mag is missing from $nodummy"
test leaf-3 {leaf folder missing} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir [file join $scratch absent]}
} -result "tile pair: leaf: -leafdir [file join $scratch absent] is not a folder"
test leaf-4 {default leaf folder is leaf/ of the checkout} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w9_l09 -units 4 -pattern {ABBA BAAB}}
} -result "tile pair: leaf: nfet_unit_w9_l09.mag is missing from [file join $root leaf]"
foreach {index leaf} {
    5 qfet_unit_w2_l05
    6 nfet_unit_w2
    7 nfet_unit_w2_l0
    8 nfet_unit_w2_l05.mag
    9 nfet_unit_w02p5_l05
    10 nfet_unit_wp5_l05
    11 nfet_dummy_w2_l05
    12 nfet_unit_w2_l00
} {
    test leaf-$index "leaf name $leaf is not of the form" -body {
        refusal {::tiler::plan pair -name diffpair -leaf $leaf -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
    } -result "tile pair: leaf: \"$leaf\" is not of the form nfet_unit_w<W>_l<L> or pfet_unit_w<W>_l<L>"
}
test leaf-13 {leaf checked before pattern} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABCA} -leafdir $noleaf}
} -match glob -result {tile pair: leaf: *}
test leaf-14 {ring strip missing} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $nostrip}
} -result "tile pair: leaf: ptap_strip.mag is missing from $nostrip"
test leaf-15 {leaf folder is a file} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir [file join $scratch plain.mag]}
} -result "tile pair: leaf: -leafdir [file join $scratch plain.mag] is not a folder"
test leaf-16 {empty leaf folder name} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir {}}
} -result {tile pair: leaf: -leafdir  is not a folder}

# leaf folder in use
test leafdir-1 {caller's leaf folder is the one planned} -body {
    dict get [plan {ABBA BAAB} 4] leafdir
} -result [file normalize $leafdir]
test leafdir-2 {relative leaf folder planned as a full path} -body {
    set here [pwd]
    cd $scratch
    dict get [::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir leaf] leafdir
} -cleanup {
    cd $here
} -result [file normalize $leafdir]
test leafdir-3 {leaf/ of the checkout when no folder is given} -body {
    dict get [::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}] leafdir
} -result [file join $root leaf]
test leafdir-4 {leaf folder given twice} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir -leafdir $leafdir}
} -result {tile pair: option: option -leafdir given twice}

# cell name against the leaves
test name-1 {name of the ring strip} -body {
    refusal {::tiler::plan pair -name ptap_strip -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -result "tile pair: name: -name ptap_strip is a leaf in $leafdir"
test name-2 {name of the unit leaf} -body {
    refusal {::tiler::plan pair -name nfet_unit_w2_l05 -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -result "tile pair: name: -name nfet_unit_w2_l05 is a leaf in $leafdir"
test name-3 {name of a leaf the call does not use} -body {
    refusal {::tiler::plan pair -name nfet_dummy_w2p5_l015 -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -result "tile pair: name: -name nfet_dummy_w2p5_l015 is a leaf in $leafdir"
test name-4 {names one letter off a leaf are accepted} -body {
    lmap name {ptap_stri ptap_strip2 Ptap_strip} {
        dict get [::tiler::plan pair -name $name -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir] name
    }
} -result {ptap_stri ptap_strip2 Ptap_strip}
test name-5 {name checked before leaf} -body {
    refusal {::tiler::plan pair -name ptap_strip -leaf pfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir}
} -match glob -result {tile pair: name: *}
test name-6 {leaf of the default folder} -body {
    refusal {::tiler::plan pair -name ptap_strip -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}}
} -result "tile pair: name: -name ptap_strip is a leaf in [file join $root leaf]"
test name-7 {ring names are checked the same way} -body {
    list [refusal {::tiler::check_name ring ptap_strip $leafdir}] [refusal {::tiler::check_name ring ring_unit $leafdir}]
} -result [list "tile ring: name: -name ptap_strip is a leaf in $leafdir" accepted]

# cell name against the kit's models and cells
set kit [file join $env(PDK_ROOT) sky130A]
set made [file join $root tests cases kit_names]

proc plan_named {name} {
    ::tiler::plan pair -name $name -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $::leafdir
}

proc with_kit {folder script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    try {
        uplevel 1 [list refusal $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test kit-1 {a mirror named after the kit's nfet model is refused} -body {
    refusal {::tiler::plan mirror -name sky130_fd_pr__nfet_01v8 -leaf nfet_unit_w2_l05 -ratio {4 36} -pattern auto -leafdir $leafdir}
} -match glob -result "tile mirror: name: -name sky130_fd_pr__nfet_01v8 is the kit's sky130_fd_pr__nfet_01v8, a .subckt in $kit/libs.tech/combined/*"
test kit-2 {the kit's name in other case is refused, and the message gives the kit's spelling} -body {
    list [refusal {::tiler::plan mirror -name SKY130_FD_PR__NFET_01V8 -leaf nfet_unit_w2_l05 -ratio {4 36} -pattern auto -leafdir $leafdir}] \
        [refusal {plan_named Sky130_fd_pr__Cap_mim_m3_1}]
} -match glob -result [list "tile mirror: name: -name SKY130_FD_PR__NFET_01V8 is the kit's sky130_fd_pr__nfet_01v8, a .subckt in *" \
    "tile pair: name: -name Sky130_fd_pr__Cap_mim_m3_1 is the kit's sky130_fd_pr__cap_mim_m3_1, a .subckt in *"]
test kit-3 {a name given only by a .model line is refused} -body {
    refusal {plan_named diodeint}
} -match glob -result "tile pair: name: -name diodeint is the kit's diodeint, a .model in $kit/libs.tech/combined/*"
test kit-4 {a cell of the kit's magic library is refused, in either case} -body {
    list [refusal {plan_named sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield}] \
        [refusal {plan_named SKY130_FD_PR__CAP_VPP_02P4X04P6_M1M2_NOSHIELD}]
} -result [list "tile pair: name: -name sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield is the kit's sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield, a cell in $kit/libs.ref/sky130_fd_pr/mag" \
    "tile pair: name: -name SKY130_FD_PR__CAP_VPP_02P4X04P6_M1M2_NOSHIELD is the kit's sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield, a cell in $kit/libs.ref/sky130_fd_pr/mag"]
test kit-5 {a standard cell of the kit is refused} -body {
    refusal {plan_named sky130_fd_sc_hd__inv_1}
} -result "tile pair: name: -name sky130_fd_sc_hd__inv_1 is the kit's sky130_fd_sc_hd__inv_1, a cell in $kit/libs.ref/sky130_fd_sc_hd/mag"
test kit-6 {names one part off a kit name are accepted} -body {
    lmap name {sky130_fd_pr__nfet_01v8_tile sky130_fd_pr__nfet_01v sky130_fd_pr__cap_vpp_02p4x04p6_m1m2 mirror9} {
        dict get [::tiler::plan mirror -name $name -leaf nfet_unit_w2_l05 -ratio {4 36} -pattern auto -leafdir $leafdir] name
    }
} -result {sky130_fd_pr__nfet_01v8_tile sky130_fd_pr__nfet_01v sky130_fd_pr__cap_vpp_02p4x04p6_m1m2 mirror9}
test kit-7 {a leaf name is still refused as a leaf} -body {
    refusal {plan_named ptap_strip}
} -result "tile pair: name: -name ptap_strip is a leaf in $leafdir"
test kit-8 {without PDK_ROOT the call fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    list [refusal {plan_named fresh_pair}] [refusal {::tiler::check_name ring fresh_ring $leafdir}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {{tile pair: kit: PDK_ROOT is not set, so the kit's model and cell names cannot be read} {tile ring: kit: PDK_ROOT is not set, so the kit's model and cell names cannot be read}}
test kit-9 {an empty PDK_ROOT fails} -body {
    with_kit "" {plan_named fresh_pair}
} -result {tile pair: kit: PDK_ROOT is not set, so the kit's model and cell names cannot be read}
test kit-10 {a PDK_ROOT without the kit fails} -body {
    with_kit [file join $scratch nokit] {plan_named fresh_pair}
} -result "tile pair: kit: [file join $scratch nokit sky130A libs.tech combined] is not a folder"
test kit-11 {indented directives in either case, and cells of mag and maglef, are read} -body {
    lmap name {indented_device TABBED_MODEL made_cell abstract_cell commented_device modelled_word fresh_pair} {
        with_kit [file join $made indented] {plan_named $name}
    }
} -result [list \
    "tile pair: name: -name indented_device is the kit's Indented_Device, a .subckt in $made/indented/sky130A/libs.tech/combined/models/devices.spice" \
    "tile pair: name: -name TABBED_MODEL is the kit's tabbed_model, a .model in $made/indented/sky130A/libs.tech/combined/models/devices.spice" \
    "tile pair: name: -name made_cell is the kit's made_cell, a cell in $made/indented/sky130A/libs.ref/made_lib/mag" \
    "tile pair: name: -name abstract_cell is the kit's Abstract_Cell, a cell in $made/indented/sky130A/libs.ref/made_lib/maglef" \
    accepted accepted accepted]
test kit-12 {a library whose only directive is in a comment fails} -body {
    with_kit [file join $made no_models] {plan_named fresh_pair}
} -result "tile pair: kit: no .subckt or .model line is found under $made/no_models/sky130A/libs.tech/combined"
test kit-13 {a subcircuit line without a name fails} -body {
    with_kit [file join $made unnamed] {plan_named fresh_pair}
} -result "tile pair: kit: $made/unnamed/sky130A/libs.tech/combined/models.spice has a line \".subckt\" without a name"
test kit-14 {a kit without magic libraries fails} -body {
    with_kit [file join $made no_cells] {plan_named fresh_pair}
} -result "tile pair: kit: no cell is found in a mag or maglef folder of $made/no_cells/sky130A/libs.ref"
test kit-15 {a magic library folder without cells fails} -body {
    with_kit [file join $made empty_mag] {plan_named fresh_pair}
} -result "tile pair: kit: no cell is found in a mag or maglef folder of $made/empty_mag/sky130A/libs.ref"
test kit-16 {the names are read once a session, so a kit removed after the first call still answers} -setup {
    set copy [file join $scratch copied_kit]
    file copy [file join $made indented] $copy
} -body {
    set first [with_kit $copy {plan_named made_cell}]
    file delete -force $copy
    list [expr {$first eq [with_kit $copy {plan_named made_cell}]}] [string match "*is the kit's made_cell*" $first]
} -result {1 1}

# size decoding
test size-1 {l015 and w2p5} -body {
    set result [::tiler::plan pair -name diffpair -leaf nfet_unit_w2p5_l015 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir]
    list [dict get $result w] [dict get $result l] [dict get $result dummy]
} -result {2.5 0.15 nfet_dummy_w2p5_l015}
test size-2 {decoded sizes} -body {
    lmap leaf {nfet_unit_w2_l05 nfet_unit_w2_l015 nfet_unit_w2_l8 nfet_unit_w10_l0125 pfet_unit_w1p25_l2} {
        ::tiler::leaf_size $leaf
    }
} -result {{nfet 2 0.5} {nfet 2 0.15} {nfet 2 8} {nfet 10 0.125} {pfet 1.25 2}}

# pfet side
proc pfet_plan {args} {
    ::tiler::plan pair -name pdiffpair -leaf pfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $::leafdir {*}$args
}
test pfet-1 {a pfet pair sits in an n ring on vdd} -body {
    set plan [pfet_plan]
    lmap key {type model ring strip body ports} {dict get $plan $key}
} -result {pfet sky130_fd_pr__pfet_01v8 n ntap_strip vdd {da db ga gb s vdd}}
test pfet-2 {an nfet pair sits in a p ring on vss} -body {
    set plan [plan {ABBA BAAB} 4]
    lmap key {type ring strip body} {dict get $plan $key}
} -result {nfet p ptap_strip vss}
test pfet-3 {a pfet pair asked for a p ring is refused} -body {
    refusal {pfet_plan -ring p}
} -result {tile pair: ring-type: pfet leaves need a ring of type n, not p}
test pfet-4 {an nfet pair asked for an n ring is refused} -body {
    refusal {::tiler::plan pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $leafdir -ring n}
} -result {tile pair: ring-type: nfet leaves need a ring of type p, not n}
test pfet-5 {the ring it needs is accepted when named} -body {
    dict get [pfet_plan -ring n] ring
} -result n
test pfet-6 {a pfet pair without the n-well strip is refused} -body {
    set folder [file join $scratch nontap]
    file mkdir $folder
    foreach cell {pfet_unit_w2_l05 pfet_dummy_w2_l05 ptap_strip} {
        close [open [file join $folder $cell.mag] w]
    }
    refusal {::tiler::plan pair -name pdiffpair -leaf pfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB} -leafdir $folder}
} -match glob -result {tile pair: leaf: ntap_strip.mag is missing from *nontap}
test pfet-7 {pfet units and dummies have the well net as body} -body {
    set file [file join $outdir pdiffpair.spice]
    ::tiler::write_netlist [pfet_plan] $file
    set lines [read_lines $file]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines end-1]
} -result {{.subckt pdiffpair da db ga gb s vdd} {XA0_0 da ga s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5} {XD1_right db vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5}}
test pfet-8 {the report names the n ring and the well net} -body {
    set file [file join $outdir pdiffpair.rules.txt]
    ::tiler::write_rules [pfet_plan] $file
    set text [join [read_lines $file] \n]
    list [regexp -line {^ring type n \(n\+ tap in n-well on vdd\)$} $text] \
        [regexp -line {^dummies added: 4, each off, with gate, outer column and body on vdd$} $text]
} -result {1 1}

# mirror
proc mirror_plan {ratio pattern} {
    ::tiler::plan mirror -name mirror -leaf nfet_unit_w2_l05 -ratio $ratio -pattern $pattern -leafdir $::leafdir
}
test mirror-1 {auto places 4:4 with the reference in the middle} -body {
    dict get [mirror_plan {4 4} auto] rows
} -result {ORRO ORRO}
test mirror-2 {auto places 4:36 with the reference pair on the centre} -body {
    dict get [mirror_plan {4 36} auto] rows
} -result {OOOOOOOOORROOOOOOOOO OOOOOOOOORROOOOOOOOO}
test mirror-3 {auto places 4:40 with the reference at the row ends, the only drain-legal places} -body {
    dict get [mirror_plan {4 40} auto] rows
} -result {ROOOOOOOOOOOOOOOOOOOOR ROOOOOOOOOOOOOOOOOOOOR}
test mirror-4 {a ratio that is not in multiples of 4 is refused} -body {
    refusal {mirror_plan {3 30} auto}
} -result {tile mirror: multiple-of-4: -ratio {3 30}: 3 is not a multiple of 4}
test mirror-5 {a hand pattern with one unit moved is refused} -body {
    refusal {mirror_plan {4 4} {ORRO OROR}}
} -result {tile mirror: centroid: centroid off the array centre in unit pitches, device R at dx 0.25 dy 0, device O at dx -0.25 dy 0}
test mirror-6 {a pattern that is legal but not its own image about both centre lines is refused} -body {
    refusal {mirror_plan {4 4} {ROOR ORRO}}
} -result {tile mirror: mirror-image: the pattern {ROOR ORRO} is not its own image about both centre lines}
test mirror-7 {a given pattern that is its own image is kept} -body {
    set plan [mirror_plan {4 4} {ROOR ROOR}]
    list [dict get $plan rows] [dict get $plan chosen_by]
} -result {{ROOR ROOR} {}}
test mirror-8 {the units and dummies of a mirror} -body {
    set plan [mirror_plan {4 4} auto]
    list [lrange [dict get $plan units] 0 1] [dict get $plan dummies] [dict get $plan ports] [dict get $plan self]
} -result {{{row 0 col 0 letter O drain out gate ref} {row 0 col 1 letter R drain ref gate ref}} {{row 0 side left net out} {row 0 side right net out} {row 1 side left net out} {row 1 side right net out}} {ref out s vss} {ref out s}}
test mirror-9 {a garbled ratio is refused} -body {
    list [refusal {mirror_plan {4} auto}] [refusal {mirror_plan {4 x} auto}] [refusal {mirror_plan {4 40 400} auto}]
} -result {{tile mirror: option: -ratio "4" is not two positive integers} {tile mirror: option: -ratio "4 x" is not two positive integers} {tile mirror: option: -ratio "4 40 400" is not two positive integers}}
test mirror-10 {a mirror takes -ratio, not -units} -body {
    refusal {::tiler::plan mirror -name mirror -leaf nfet_unit_w2_l05 -units 4 -pattern auto -leafdir $leafdir}
} -result {tile mirror: option: unknown option "-units"}
test mirror-11 {letters of a pair are refused in a mirror pattern} -body {
    refusal {mirror_plan {4 4} {ABBA BAAB}}
} -result {tile mirror: pattern: row 0 "ABBA" holds a letter other than R or O}
test mirror-12 {counts that no even array can place are refused by auto} -body {
    refusal {::tiler::auto_pattern {R 4 O 2} {R O}}
} -match glob -result {tile mirror: auto: no placement of 4 2 units *}
test mirror-13 {too many placements to try are refused} -body {
    set ::tiler::auto_limit 10
    refusal {mirror_plan {8 80} auto}
} -cleanup {
    set ::tiler::auto_limit 20000
} -result {tile mirror: auto: 231 placements to try on 2 rows, more than 10, so the pattern must be given}
test mirror-14 {the netlist of a mirror: reference diode-connected, output on ref's gate} -body {
    set file [file join $outdir mirror.spice]
    ::tiler::write_netlist [mirror_plan {4 4} auto] $file
    lrange [read_lines $file] 1 3
} -result {{.subckt mirror ref out s vss} {XO0_0 out ref s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XR0_1 ref ref s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5}}
test mirror-15 {the report says the pattern was chosen by auto and names the self-symmetric nets} -body {
    set file [file join $outdir mirror.rules.txt]
    ::tiler::write_rules [mirror_plan {4 4} auto] $file
    set text [join [read_lines $file] \n]
    list [regexp -line {^pattern, top row first, with dummies \(D\), chosen by -pattern auto:$} $text] \
        [regexp -line {^  ref: its own image about both centre lines$} $text]
} -result {1 1}

# pattern
test pattern-1 {empty pattern} -body {
    refusal {plan {} 4}
} -result {tile pair: pattern: the pattern is empty}
test pattern-2 {not a list} -body {
    refusal {plan "\{ABBA BAAB" 4}
} -result {tile pair: pattern: the pattern is not a Tcl list}
test pattern-3 {letter C} -body {
    refusal {plan {ABBA BACB} 4}
} -result {tile pair: pattern: row 1 "BACB" holds a letter other than A or B}
test pattern-4 {lower case letters} -body {
    refusal {plan {abba baab} 4}
} -result {tile pair: pattern: row 0 "abba" holds a letter other than A or B}
test pattern-5 {rows of unequal length} -body {
    refusal {plan {ABBA BAABB} 4}
} -result {tile pair: pattern: row 1 has 5 units, row 0 has 4}
test pattern-6 {empty row} -body {
    refusal {plan {ABBA {}} 4}
} -result {tile pair: pattern: row 1 is empty}
test pattern-7 {auto is not planned for a pair} -body {
    refusal {plan auto 4}
} -match glob -result {tile pair: pattern: *}

# units
test units-1 {units 4 with a pattern holding 8 A} -body {
    refusal {plan {ABBAABBA BAABBAAB} 4}
} -result {tile pair: units: device A has 8 units in the pattern, -units is 4}
test units-2 {one unit short of -units} -body {
    refusal {plan {ABBA BAAB} 5}
} -result {tile pair: units: device A has 4 units in the pattern, -units is 5}
test units-3 {only B off} -body {
    refusal {plan {AABB AABB BBBB BBBB} 4}
} -result {tile pair: units: device B has 12 units in the pattern, -units is 4}
test units-4 {only A off} -body {
    refusal {plan {AABB AABB AAAA AAAA} 4}
} -result {tile pair: units: device A has 12 units in the pattern, -units is 4}

# array shape
test multiple-1 {10 units a side} -body {
    refusal {plan {ABBAABBAAB BAABBAABBA} 10}
} -result {tile pair: multiple-of-4: -units 10 is not a multiple of 4}
test multiple-2 {6 units a side} -body {
    refusal {plan {ABBAAB BAABBA} 6}
} -result {tile pair: multiple-of-4: -units 6 is not a multiple of 4}
test multiple-3 {multiple of 4 checked before even rows} -body {
    refusal {plan {ABBA BAAB ABBA} 6}
} -match glob -result {tile pair: multiple-of-4: *}
test rows-1 {3 rows} -body {
    refusal {plan {ABBAABBA BAABBAAB ABBAABBA} 12}
} -result {tile pair: even-rows: the pattern has 3 rows}
test columns-1 {5 units in a row} -body {
    refusal {plan {ABBAA BAABB ABBAA BAABB ABBAA BAABB ABBAA BAABB} 20}
} -result {tile pair: even-columns: each row holds 5 units}

# quadrant counts, both senses
test quadrant-1 {one A too many in q1} -body {
    refusal {plan {ABBBAABA BAABBAAB} 8}
} -result {tile pair: quadrant-count: device A has q1 3 q2 1 q3 2 q4 2, device B has q1 1 q2 3 q3 2 q4 2, every quadrant must hold 2}
test quadrant-2 {one A too many in q2} -body {
    refusal {plan {ABAABBBA BAABBAAB} 8}
} -result {tile pair: quadrant-count: device A has q1 1 q2 3 q3 2 q4 2, device B has q1 3 q2 1 q3 2 q4 2, every quadrant must hold 2}
test quadrant-3 {one A too many in q3} -body {
    refusal {plan {ABBAABBA BAAABBAB} 8}
} -result {tile pair: quadrant-count: device A has q1 2 q2 2 q3 3 q4 1, device B has q1 2 q2 2 q3 1 q4 3, every quadrant must hold 2}
test quadrant-4 {quadrant count checked before centroid} -body {
    refusal {plan {AAAABBBB AAAABBBB} 8}
} -match glob -result {tile pair: quadrant-count: *}

# centroid, both senses in both axes
test centroid-1 {AABBAABB over AABBAABB} -body {
    refusal {plan {AABBAABB AABBAABB} 8}
} -result {tile pair: centroid: centroid off the array centre in unit pitches, device A at dx -1 dy 0, device B at dx 1 dy 0}
test centroid-2 {BBAABBAA over BBAABBAA} -body {
    refusal {plan {BBAABBAA BBAABBAA} 8}
} -result {tile pair: centroid: centroid off the array centre in unit pitches, device A at dx 1 dy 0, device B at dx -1 dy 0}
test centroid-3 {A half a pitch high} -body {
    refusal {plan {AAAA BBBB AAAA BBBB} 8}
} -result {tile pair: centroid: centroid off the array centre in unit pitches, device A at dx 0 dy 0.5, device B at dx 0 dy -0.5}
test centroid-4 {A half a pitch low} -body {
    refusal {plan {BBBB AAAA BBBB AAAA} 8}
} -result {tile pair: centroid: centroid off the array centre in unit pitches, device A at dx 0 dy -0.5, device B at dx 0 dy 0.5}

# shared drains
test drain-1 {ABAB rows} -body {
    refusal {plan {ABAB BABA} 4}
} -result {tile pair: shared-drain: row 0 units 1 (B) and 2 (A) share drain column 2, which would need a diffusion break}
test drain-2 {break in the last shared column of a row} -body {
    refusal {plan {ABBAABAB BABAABBA} 8}
} -result {tile pair: shared-drain: row 0 units 5 (B) and 6 (A) share drain column 6, which would need a diffusion break}
test drain-3 {break in the second row only} -body {
    refusal {plan {ABBAABBA BABAABAB} 8}
} -result {tile pair: shared-drain: row 1 units 1 (A) and 2 (B) share drain column 2, which would need a diffusion break}

# point image with the letters exchanged
test image-1 {a common-centroid pattern that is not its own point image} -body {
    refusal {plan {ABBA BAAB BAAB ABBA} 8}
} -result {tile pair: point-image: turned by 180 degrees with A and B exchanged the pattern reads {BAAB ABBA ABBA BAAB}, not itself}
test image-2 {the same rows in the other order} -body {
    refusal {plan {BAAB ABBA ABBA BAAB} 8}
} -result {tile pair: point-image: turned by 180 degrees with A and B exchanged the pattern reads {ABBA BAAB BAAB ABBA}, not itself}
test image-3 {four rows that are their own point image} -body {
    dict get [plan {ABBA BAAB ABBA BAAB} 8] rows
} -result {ABBA BAAB ABBA BAAB}

# passing plans
test pass-1 {ABBA over BAAB} -body {
    set result [plan {ABBA BAAB} 4]
    lmap key {name class leaf dummy model w l rows nunits columns ports matched} {
        dict get $result $key
    }
} -result {diffpair pair nfet_unit_w2_l05 nfet_dummy_w2_l05 sky130_fd_pr__nfet_01v8 2 0.5 {ABBA BAAB} 4 {{da s db s da} {db s da s db}} {da db ga gb s vss} {{da db} {ga gb}}}
test pass-2 {ABBA over BAAB quadrants and centroid} -body {
    set result [plan {ABBA BAAB} 4]
    list [dict get $result quadrants] [dict get $result centroid]
} -result {{A {q1 1 q2 1 q3 1 q4 1} B {q1 1 q2 1 q3 1 q4 1}} {A {dx 0 dy 0} B {dx 0 dy 0}}}
test pass-3 {ABBA over BAAB dummies} -body {
    dict get [plan {ABBA BAAB} 4] dummies
} -result {{row 0 side left net da} {row 0 side right net da} {row 1 side left net db} {row 1 side right net db}}
test pass-4 {ABBA over BAAB units} -body {
    dict get [plan {ABBA BAAB} 4] units
} -result {{row 0 col 0 letter A drain da gate ga} {row 0 col 1 letter B drain db gate gb} {row 0 col 2 letter B drain db gate gb} {row 0 col 3 letter A drain da gate ga} {row 1 col 0 letter B drain db gate gb} {row 1 col 1 letter A drain da gate ga} {row 1 col 2 letter A drain da gate ga} {row 1 col 3 letter B drain db gate gb}}
test pass-5 {ABBAABBA over BAABBAAB} -body {
    set result [plan {ABBAABBA BAABBAAB} 8]
    list [dict get $result nunits] [dict get $result columns] [dict get $result quadrants] \
        [dict get $result centroid] [llength [dict get $result units]] [dict get $result dummies]
} -result {8 {{da s db s da s db s da} {db s da s db s da s db}} {A {q1 2 q2 2 q3 2 q4 2} B {q1 2 q2 2 q3 2 q4 2}} {A {dx 0 dy 0} B {dx 0 dy 0}} 16 {{row 0 side left net da} {row 0 side right net da} {row 1 side left net db} {row 1 side right net db}}}

# nothing written by the planner
test write-1 {plan opens and writes nothing, passing or refused} -setup {
    set opened {}
    proc record {command args} {
        lappend ::opened $command
    }
    # the kit's names are read on the first call of a session
    ::tiler::kit_names pair
    trace add execution open enter record
    set before [tree $scratch]
} -body {
    plan {ABBA BAAB} 4
    catch {plan {AABBAABB AABBAABB} 8}
    catch {plan {ABBA BAAB} 5}
    list $opened [expr {[tree $scratch] eq $before}]
} -cleanup {
    trace remove execution open enter record
} -result {{} 1}
test write-2 {write_netlist writes its one file} -body {
    set before [tree $scratch]
    ::tiler::write_netlist [plan {ABBA BAAB} 4] [file join $outdir diffpair.spice]
    set after [tree $scratch]
    lmap path $after {
        if {$path in $before} continue
        file tail $path
    }
} -cleanup {
    file delete [file join $outdir diffpair.spice]
} -result {diffpair.spice}
test write-3 {garbled plan writes no netlist} -body {
    list [catch {::tiler::write_netlist {name diffpair} [file join $outdir garbled.spice]}] \
        [file exists [file join $outdir garbled.spice]]
} -result {1 0}
test write-4 {netlist into a missing folder fails} -body {
    catch {::tiler::write_netlist [plan {ABBA BAAB} 4] [file join $scratch absent diffpair.spice]}
} -result 1

# netlist text
set netlist [file join $outdir diffpair.spice]
::tiler::write_netlist [plan {ABBA BAAB} 4] $netlist
set lines [read_lines $netlist]
test netlist-1 {generated line, subcircuit and ports} -body {
    list [string match "\\* generated by tiler/tiler.tcl *tile pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines end]
} -result {1 {.subckt diffpair da db ga gb s vss} .ends}
test netlist-2 {8 kit devices and 4 dummies} -body {
    set units 0
    set dummies 0
    foreach line $lines {
        if {[regexp {^XD} $line]} {
            incr dummies
        } elseif {[regexp {^X[AB]} $line]} {
            incr units
        }
    }
    list $units $dummies [llength [lsearch -all $lines "* sky130_fd_pr__nfet_01v8 w=2 l=0.5"]]
} -result {8 4 12}
test netlist-3 {no m= anywhere} -body {
    lsearch -all -nocase $lines {*m=*}
} -result {}
test netlist-4 {unit terminals} -body {
    lsearch -all -inline $lines {X[AB]*}
} -result {{XA0_0 da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XB0_1 db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XB0_2 db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XA0_3 da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XB1_0 db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XA1_1 da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XA1_2 da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5} {XB1_3 db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5}}
test netlist-5 {every dummy is an off device from its end column to vss} -body {
    lmap line [lsearch -all -inline $lines {XD*}] {
        lassign $line instance drain gate source body
        list $instance $drain $gate $source $body
    }
} -result {{XD0_left da vss vss vss} {XD0_right da vss vss vss} {XD1_left db vss vss vss} {XD1_right db vss vss vss}}

# the nets of the unit a dummy sits beside, in several patterns
proc dummy_neighbours {pattern units} {
    set file [file join $::outdir neighbours.spice]
    ::tiler::write_netlist [plan $pattern $units] $file
    set devices {}
    foreach line [read_lines $file] {
        if {[string match X* $line]} {
            dict set devices [lindex $line 0] [lrange $line 1 4]
        }
    }
    set last [expr {[string length [lindex $pattern 0]] - 1}]
    set wrong {}
    set shorted {}
    dict for {instance nets} $devices {
        lassign $nets drain gate source
        if {$drain eq $gate && $gate eq $source} {
            lappend shorted $instance
        }
        if {[regexp {^XD(\d+)_(left|right)$} $instance -> row side]} {
            set col [expr {$side eq "left" ? 0 : $last}]
            set letter [string index [lindex $pattern $row] $col]
            lassign [dict get $devices X$letter${row}_$col] unit_drain - unit_source
            if {$drain ni [list $unit_drain $unit_source]} {
                lappend wrong $instance
            }
        }
    }
    list [dict size $devices] $shorted $wrong
}

test netlist-6 {no device has drain, gate and source on one net, and each dummy shares its neighbour's column} -body {
    list [dummy_neighbours {ABBA BAAB} 4] \
        [dummy_neighbours {ABBAABBAABBAABBA BAABBAABBAABBAAB} 16] \
        [dummy_neighbours {ABBAABBA BAABBAAB ABBAABBA BAABBAAB} 16]
} -result {{12 {} {}} {36 {} {}} {40 {} {}}}

# rules report
set report [file join $outdir diffpair.rules.txt]
::tiler::write_rules [plan {ABBA BAAB} 4] $report {{routing lengths not yet measured}}
set text [join [read_lines $report] \n]
test rules-1 {pattern with dummies} -body {
    list [string match "*\n  D A B B A D\n  D B A A B D\n*" $text] [string match "*dummies added: 4, each off, with gate, outer column and body on vss\n  row 0 left: shared end column on da\n*" $text]
} -result {1 1}
test rules-2 {centroid and quadrant rows} -body {
    list [regexp -line {^  A +0 +0 +1 +1 +1 +1$} $text] [regexp -line {^  B +0 +0 +1 +1 +1 +1$} $text]
} -result {1 1}
test rules-3 {ring, matched nets, generated line and extra} -body {
    list [string match "generated by tiler/tiler.tcl *" $text] \
        [regexp -line {^ring type p} $text] \
        [regexp -line {^  da and db: point images about the array centre} $text] \
        [regexp -line {^  ga and gb: point images about the array centre} $text] \
        [string match "*\nrouting lengths not yet measured" $text]
} -result {1 1 1 1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
if {$failed} {
    exit 1
}
