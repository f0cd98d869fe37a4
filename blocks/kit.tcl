# constants read from the sky130_fd_pr models of the combined library that the benches simulate

namespace eval ::kit {}

proc ::kit::model_file {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.tech combined continuous $name
}

proc ::kit::read_model {path} {
    if {![file isfile $path]} {
        error "model file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# threshold mismatch coefficient of one device in V um, as in sigma = A / sqrt(W L)
proc ::kit::mismatch_coefficient {device {global ""}} {
    if {$global eq ""} {
        set global [model_file models_global.spice]
    }
    set name sw_mm_vth0_$device
    set hits [regexp -all -inline -line "^\\+\\s*$name\\s*=\\s*(\\S+)" [read_model $global]]
    if {[llength $hits] != 2} {
        error "$global defines $name [expr {[llength $hits] / 2}] times, not once"
    }
    set value [lindex $hits 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "$global gives $name as \"$value\""
    }
    return $value
}

# the {name = {expression}} parameters of a device's subcircuit, comments left out
proc ::kit::subckt_parameters {device fet} {
    set inside 0
    set body {}
    foreach line [split [read_model $fet] \n] {
        if {[regexp "^\\.subckt\\s+$device\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.(ends|subckt)} $line]} {
            break
        }
        if {$inside && ![string match "\\**" $line]} {
            lappend body $line
        }
    }
    if {!$inside} {
        error "$fet has no subcircuit $device"
    }
    set parameters {}
    foreach {match name expression} [regexp -all -inline {\m(\w+)\s*=\s*\{([^{}]*)\}} [join $body " "]] {
        dict set parameters $name $expression
    }
    return $parameters
}

# delvto of one unit with the mismatch draw set to gauss; corner shifts are zero,
# which leaves their product with the geometry factor out of the difference
proc ::kit::delvto {device w l gauss global fet} {
    set parameters [subckt_parameters $device $fet]
    if {![dict exists $parameters delvto]} {
        error "$fet gives no delvto expression for $device"
    }
    set text [dict get $parameters delvto]
    if {![string match "*AGAUSS*" $text] && [dict exists $parameters swx_vth]} {
        set text [string map [list swx_vth ([dict get $parameters swx_vth])] $text]
    }
    if {![string match "*AGAUSS(0,1.0,1)*" $text]} {
        error "$fet gives $device no mismatch draw in delvto"
    }
    set coefficient [mismatch_coefficient $device $global]
    set text [string map [list AGAUSS(0,1.0,1) $gauss sw_mm_vth0_$device $coefficient \
        mismatch_factor 1 MC_MM_SWITCH 1 mult 1] $text]
    regsub -all {\msw_vth0_\w+} $text 0 text
    regsub -all {\mw\M} $text "double($w)" text
    regsub -all {\ml\M} $text "double($l)" text
    set left [regsub -all {double|sqrt} $text ""]
    if {![regexp {^[-+*/(). 0-9eE]+$} $left]} {
        error "cannot evaluate delvto of $device: $text"
    }
    expr $text
}

# threshold sigma of one unit of W by L um, in V
proc ::kit::unit_vth_sigma {device w l {global ""} {fet ""}} {
    if {$global eq ""} { set global [model_file models_global.spice] }
    if {$fet eq ""} { set fet [model_file models_fet.spice] }
    expr {[delvto $device $w $l 1.0 $global $fet] - [delvto $device $w $l 0.0 $global $fet]}
}

# what the kit multiplies plain A / sqrt(W L) by
proc ::kit::geometry_factor {device w l {global ""} {fet ""}} {
    expr {[unit_vth_sigma $device $w $l $global $fet] * sqrt($w * $l) \
        / [mismatch_coefficient $device $global]}
}

# input offset sigma of a pair of devices of units equal units each, in V
proc ::kit::pair_offset_sigma {device w l units {global ""} {fet ""}} {
    expr {sqrt(2.0 / $units) * [unit_vth_sigma $device $w $l $global $fet]}
}

# relative sigma of the current ratio of a mirror from its unit counts and the gm/Id of one
# unit in 1/V, the threshold term alone because the kit's fet models draw no mismatch
# other than delvto (no current-factor term)
proc ::kit::mirror_ratio_sigma {device w l reference output gm_id {global ""} {fet ""}} {
    foreach {name count} [list reference $reference output $output] {
        if {![string is entier -strict $count] || $count <= 0} {
            error "the $name unit count must be a positive integer, not \"$count\""
        }
    }
    if {![string is double -strict $gm_id] || $gm_id <= 0} {
        error "gm/Id must be a positive number, not \"$gm_id\""
    }
    expr {$gm_id * [unit_vth_sigma $device $w $l $global $fet] * sqrt(1.0 / $reference + 1.0 / $output)}
}

# a value that a model file gives once, as "+ name = value" or ".param name = expression",
# evaluated with the tt library's switches: no process draw, corner factor 1
proc ::kit::parameter_value {name path} {
    set hits [regexp -all -inline -line "^(?:\\.param|\\+)\\s*$name\\s*=\\s*(\[^;\]*)" [read_model $path]]
    if {[llength $hits] != 2} {
        error "$path defines $name [expr {[llength $hits] / 2}] times, not once"
    }
    set text [string map {\{ ( \} )} [string trim [lindex $hits 1]]]
    regsub -all {\mA?GAUSS\([^()]*\)} $text 0 text
    foreach {parameter value} {corner_factor 1 process_mc_factor 1 MC_PR_SWITCH 0} {
        regsub -all "\\m$parameter\\M" $text $value text
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $text]} {
        error "cannot evaluate $name in $path: $text"
    }
    expr $text
}

# relative sigma in percent of the capacitance ratio of two groups of units equal w by l um
# cap_mim_m3_1 units each, from the mismatch draw in the unit's carea
proc ::kit::mim_ratio_sigma {w l units {capacitors ""} {global ""} {parameters ""}} {
    foreach {name size} [list width $w length $l] {
        if {![string is double -strict $size] || $size <= 0} {
            error "the $name must be a positive number of um, not \"$size\""
        }
    }
    if {![string is entier -strict $units] || $units <= 0} {
        error "the unit count must be a positive integer, not \"$units\""
    }
    if {$capacitors eq ""} { set capacitors [model_file models_capacitors.spice] }
    if {$global eq ""} { set global [model_file models_global.spice] }
    if {$parameters eq ""} { set parameters [model_file parameters_cap_nom.spice] }

    set device sky130_fd_pr__cap_mim_m3_1
    set expressions [subckt_parameters $device $capacitors]
    foreach name {wc lc carea} {
        if {![dict exists $expressions $name]} {
            error "$capacitors gives $device no $name expression"
        }
    }
    set text [dict get $expressions carea]
    if {![string match "*AGAUSS(0,1.0,1)*sw_mm_cmim*" $text]} {
        error "$capacitors gives $device no mismatch draw in carea"
    }
    regsub -all {\mwc\M} $text ([dict get $expressions wc]) text
    regsub -all {\mlc\M} $text ([dict get $expressions lc]) text

    # the area coefficient cancels in the relative sigma, so it is set to 1
    set values [list sw_mm_cmim [parameter_value sw_mm_cmim $global] \
        sw_cap_mim_dw [parameter_value sw_cap_mim_dw $parameters] sw_cap_mim_ca 1.0 \
        mismatch_factor 1 MC_MM_SWITCH 1 mult 1 w "double($w)" l "double($l)"]
    foreach {parameter value} $values {
        regsub -all "\\m$parameter\\M" $text $value text
    }
    set left [regsub -all {double|sqrt} [string map {AGAUSS(0,1.0,1) 0} $text] ""]
    if {![regexp {^[-+*/(). 0-9eE]+$} $left]} {
        error "cannot evaluate carea of $device: $text"
    }
    set drawn [expr [string map {AGAUSS(0,1.0,1) 1.0} $text]]
    set nominal [expr [string map {AGAUSS(0,1.0,1) 0.0} $text]]
    expr {100.0 * ($drawn / $nominal - 1.0) * sqrt(2.0 / $units)}
}
