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

# model file text, read once a run
proc ::kit::model_text {path} {
    variable texts
    if {![info exists texts($path)]} {
        set texts($path) [read_model $path]
    }
    return $texts($path)
}

# the expression that the first of the files defining name gives it, as ".param name = ..."
# or "+ name = ..." on a line of its own
proc ::kit::definition {name files} {
    foreach path $files {
        set hits [regexp -all -inline -line "^(?:\\.param|\\+)\\s*$name\\s*=\\s*(\[^;\]*)" [model_text $path]]
        if {[llength $hits] > 2} {
            error "$path defines $name [expr {[llength $hits] / 2}] times, not once"
        }
        if {[llength $hits] == 2} {
            return [string trim [lindex $hits 1]]
        }
    }
    error "$name is defined in none of [join $files {, }]"
}

# switches of every corner section of the combined library: no process or mismatch draw
namespace eval ::kit {
    variable switches {corner_factor 1 process_mc_factor 1 mismatch_factor 1 MC_PR_SWITCH 0 MC_MM_SWITCH 0}
}

# value of a model expression; a name is taken from known (name to expression) first, then
# from the library switches, then from the files in order
proc ::kit::evaluate {text files {known {}} {depth 0}} {
    variable switches
    if {$depth > 20} {
        error "cannot evaluate $text: definitions nest too deep"
    }
    set text [string map {\{ ( \} )} $text]
    regsub -all {\mA?GAUSS\([^()]*\)} $text 0 text
    set result ""
    set start 0
    foreach range [regexp -all -inline -indices {[0-9.]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*} $text] {
        lassign $range first last
        set token [string range $text $first $last]
        append result [string range $text $start [expr {$first - 1}]]
        set start [expr {$last + 1}]
        set lower [string tolower $token]
        if {[string is entier -strict $token]} {
            append result $token.0
        } elseif {![regexp {^[A-Za-z_]} $token]} {
            append result $token
        } elseif {$lower in {sqrt exp pow abs max min log} && [regexp {^\s*\(} [string range $text $start end]]} {
            append result $lower
        } elseif {[dict exists $known $token]} {
            append result ([evaluate [dict get $known $token] $files $known [expr {$depth + 1}]])
        } elseif {[dict exists $switches $token]} {
            append result [dict get $switches $token].0
        } else {
            append result ([evaluate [definition $token $files] $files $known [expr {$depth + 1}]])
        }
    }
    append result [string range $text $start end]
    if {![regexp {^[-+*/(). ,0-9eEa-z]+$} $result] || [catch {expr "double($result)"} value]} {
        error "cannot evaluate $text"
    }
    return $value
}

# lines of a subcircuit, comments left out
proc ::kit::subckt_lines {device path} {
    variable subckts
    if {[info exists subckts($device,$path)]} {
        return $subckts($device,$path)
    }
    set inside 0
    set lines {}
    foreach line [split [model_text $path] \n] {
        if {[regexp "^\\.subckt\\s+$device\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.(ends|subckt)} $line]} {
            break
        }
        if {$inside && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    if {!$inside} {
        error "$path has no subcircuit $device"
    }
    set subckts($device,$path) $lines
}

# the {name = {expression}} parameters of a subcircuit and its instance's continuation lines
# (delvto), leaving out the instance line, whose "l = {l}" would shadow the defaults, and the
# model cards
proc ::kit::subckt_defaults {device path} {
    set kept {}
    set skipping 0
    foreach line [subckt_lines $device $path] {
        if {[regexp {^\+} $line]} {
            if {!$skipping} { lappend kept $line }
            continue
        }
        set skipping [regexp -nocase {^\.model\s} $line]
        if {![regexp {^[A-Za-z]} $line]} {
            lappend kept $line
        }
    }
    set parameters {}
    foreach {-> name expression} [regexp -all -inline {\m(\w+)\s*=\s*\{([^{}]*)\}} [join $kept " "]] {
        dict set parameters $name $expression
    }
    return $parameters
}

# the model bin that the simulator picks for one finger of W by L um: a dict of
# file, name, type (1 nmos, -1 pmos) and parameters (name to text)
proc ::kit::model_card {device w l {fet ""}} {
    variable cards
    if {$fet eq ""} { set fet [model_file models_fet.spice] }
    if {![info exists cards($device,$fet)]} {
        set cards($device,$fet) [model_cards $device $fet]
    }

    # the bin's lower bounds are inclusive, so a size on a bound is nudged up
    set length [expr {$l * 1e-6 * (1 + 1e-9)}]
    set width [expr {$w * 1e-6 * (1 + 1e-9)}]
    set chosen {}
    foreach card $cards($device,$fet) {
        set parameters [dict get $card parameters]
        foreach bound {lmin lmax wmin wmax} {
            if {![dict exists $parameters $bound]} {
                error "$fet gives [dict get $card name] no $bound"
            }
        }
        if {$length >= [dict get $parameters lmin] && $length < [dict get $parameters lmax]
                && $width >= [dict get $parameters wmin] && $width < [dict get $parameters wmax]} {
            lappend chosen $card
        }
    }
    if {[llength $chosen] != 1} {
        error "$fet has [llength $chosen] bins of $device for W = $w um, L = $l um, not one"
    }
    lindex $chosen 0
}

# every model card of a device's subcircuit
proc ::kit::model_cards {device fet} {
    set lines [subckt_lines $device $fet]
    set instance [lsearch -inline -regexp $lines {^[Mm]\S*\s}]
    if {$instance eq ""} {
        error "$fet gives $device no transistor"
    }
    set base [lindex [regexp -all -inline {\S+} $instance] 5]

    # join continuation lines into cards
    set texts {}
    set card ""
    set pattern "^\\.model\\s+[string map {. \\.} $base]\\.\\d+\\s"
    foreach line $lines {
        if {[regexp {^\+(.*)} $line -> rest]} {
            if {$card ne ""} { append card " $rest" }
            continue
        }
        if {$card ne ""} {
            lappend texts $card
            set card ""
        }
        if {[regexp -nocase $pattern $line]} {
            set card $line
        }
    }
    if {$card ne ""} { lappend texts $card }

    set cards {}
    foreach text $texts {
        regexp {^\.model\s+(\S+)\s+(\w+)} $text -> name kind
        set parameters {}
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)} $text] {
            dict set parameters [string tolower $key] $value
        }
        lappend cards [dict create file $fet name $name \
            type [expr {[string tolower $kind] eq "pmos" ? -1 : 1}] parameters $parameters]
    }
    return $cards
}

# one parameter of a model card, evaluated
proc ::kit::card_value {card name files {known {}}} {
    set parameters [dict get $card parameters]
    if {![dict exists $parameters $name]} {
        error "[dict get $card file] gives [dict get $card name] no $name"
    }
    evaluate [dict get $parameters $name] $files $known
}

# a binned parameter P + lP / Leff + wP / Weff + pP / (Leff Weff)
proc ::kit::binned {card name leff weff files {known {}}} {
    set scale [expr {[card_value $card binunit $files] == 1 ? 1e6 : 1.0}]
    set length [expr {$leff * $scale}]
    set width [expr {$weff * $scale}]
    set value [card_value $card $name $files $known]
    foreach {prefix divisor} [list l $length w $width p [expr {$length * $width}]] {
        if {[dict exists [dict get $card parameters] $prefix$name]} {
            set value [expr {$value + [card_value $card $prefix$name $files $known] / $divisor}]
        }
    }
    return $value
}

# the constants of one finger of W by L um at a process corner (tt, ss, ff, sf, fs) that the
# threshold, resistance and capacitance estimates below use, in SI units
proc ::kit::fet_constants {device w l corner {fet ""} {global ""} {parameters ""}} {
    if {$fet eq ""} { set fet [model_file models_fet.spice] }
    if {$global eq ""} { set global [model_file models_global.spice] }
    if {$parameters eq ""} { set parameters [model_file parameters_fet_$corner.spice] }
    set files [list $parameters $global]

    set card [model_card $device $w $l $fet]
    set known [subckt_defaults $device $fet]
    dict set known w $w
    dict set known l $l
    dict set known nf 1
    dict set known mult 1

    # effective sizes: a length- or width-dependent offset is not handled
    foreach name {ll lw lwl wl ww wwl} {
        if {[dict exists [dict get $card parameters] $name] && [card_value $card $name $files $known] != 0} {
            error "[dict get $card file] gives [dict get $card name] $name, which is not handled"
        }
    }
    foreach {name wanted} {mobmod 0 rdsmod 0 capmod 2} {
        if {[card_value $card $name $files $known] != $wanted} {
            error "[dict get $card file] gives [dict get $card name] $name other than $wanted, which is not handled"
        }
    }
    set leff [expr {$l * 1e-6 - 2 * [card_value $card lint $files $known]}]
    set weff [expr {$w * 1e-6 - 2 * [card_value $card wint $files $known]}]

    set constants [dict create type [dict get $card type] bin [dict get $card name] \
        w [expr {$w * 1e-6}] l [expr {$l * 1e-6}] leff $leff weff $weff]
    foreach name {vth0 k1 k3 w0 lpe0 kt1 ute u0 ua ub ua1 ub1 rdsw rdswmin prwg prt wr} {
        dict set constants $name [binned $card $name $leff $weff $files $known]
    }
    foreach name {toxe toxm epsrox ndep tnom cgso cgdo rsh cjs cjsws cjswgs} {
        dict set constants $name [card_value $card $name $files $known]
    }
    dict set constants delvto [expr {[dict exists $known delvto] ? [evaluate [dict get $known delvto] $files $known] : 0.0}]
    foreach name {nrs nrd} {
        dict set constants $name [evaluate [dict get $known $name] $files $known]
    }
    if {[dict get $constants u0] > 1} {
        dict set constants u0 [expr {[dict get $constants u0] * 1e-4}]
    }
    dict set constants cox [expr {[dict get $constants epsrox] * 8.8541878e-12 / [dict get $constants toxe]}]
    return $constants
}

# magnitude of the threshold in V at temp C, body at source and a small drain voltage: BSIM4
# vth0 with the corner shift, lateral doping (lpe0), narrow width (k3) and kt1; short-channel
# (dvt0) and DIBL terms are left out, which the kit's short bins make small
proc ::kit::threshold {constants temp} {
    dict with constants {}
    # the kit's pmos bins fit k1 and k3 with signs this first-order sum does not follow
    if {$type != 1} {
        error "the threshold estimate of $bin is not handled: only nmos bins are"
    }
    set boltzmann_q 8.617333e-5
    set nominal [expr {$tnom + 273.15}]
    set thermal [expr {$boltzmann_q * $nominal}]
    set gap [expr {1.16 - 7.02e-4 * $nominal * $nominal / ($nominal + 1108.0)}]
    set intrinsic [expr {1.45e10 * pow($nominal / 300.15, 1.5) * exp(21.5565981 - $gap / (2 * $thermal))}]
    set phis [expr {0.4 + $thermal * log($ndep / $intrinsic)}]
    expr {$type * ($vth0 + $delvto) + $k1 * (sqrt(1 + $lpe0 / $leff) - 1) * sqrt($phis)
        + $k3 * $toxe * $phis / ($weff + $w0) + $kt1 * (($temp + 273.15) / $nominal - 1)}
}

# on-resistance in ohm of one finger at gate drive vgs V (magnitude), drain near source: square
# law in deep triode with the BSIM4 mobility (mobmod 0) and the series rdsw and diffusion
# resistance; Inf below the threshold
proc ::kit::channel_resistance {constants temp vgs} {
    set vt [threshold $constants $temp]
    dict with constants {}
    set overdrive [expr {$vgs - $vt}]
    if {$overdrive <= 0} {
        return Inf
    }
    set ratio [expr {($temp + 273.15) / ($tnom + 273.15)}]
    set field [expr {($overdrive + 2 * $vt) / $toxe}]
    set mobility [expr {$u0 * pow($ratio, $ute) / (1 + ($ua + $ua1 * ($ratio - 1)) * $field
        + ($ub + $ub1 * ($ratio - 1)) * $field * $field)}]
    set channel [expr {$leff / ($weff * $mobility * $cox * $overdrive)}]
    set series [expr {($rdswmin + ($rdsw + $prt * ($ratio - 1)) / (1 + $prwg * $overdrive))
        / pow($weff * 1e6, $wr)}]
    expr {$channel + $series + $rsh * ($nrs + $nrd)}
}

# gate capacitance in F of one finger in inversion: drawn W L Cox and both overlaps
proc ::kit::gate_capacitance {constants} {
    dict with constants {}
    expr {$cox * $w * $l + ($cgso + $cgdo) * $w}
}

# zero-bias junction capacitance in F of one drain that reaches extension um from the gate
proc ::kit::drain_capacitance {constants extension} {
    dict with constants {}
    set reach [expr {$extension * 1e-6}]
    expr {$cjs * $w * $reach + $cjsws * ($w + 2 * $reach) + $cjswgs * $w}
}

# capacitance in F of one cap_mim_m3_1 of w by l um at a capacitor corner (nom, low, high)
proc ::kit::mim_capacitance {w l corner {capacitors ""} {global ""} {parameters ""}} {
    foreach {name size} [list width $w length $l] {
        if {![string is double -strict $size] || $size <= 0} {
            error "the $name must be a positive number of um, not \"$size\""
        }
    }
    if {$capacitors eq ""} { set capacitors [model_file models_capacitors.spice] }
    if {$global eq ""} { set global [model_file models_global.spice] }
    if {$parameters eq ""} { set parameters [model_file parameters_cap_$corner.spice] }
    set device sky130_fd_pr__cap_mim_m3_1
    set known [subckt_parameters $device $capacitors]
    if {![dict exists $known carea]} {
        error "$capacitors gives $device no carea expression"
    }
    dict set known w $w
    dict set known l $l
    dict set known mult 1
    expr {[evaluate carea [list $parameters $global] $known]}
}
