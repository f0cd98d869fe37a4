# readers of the flattened layout and its extraction, in plain Tcl

namespace eval ::invariants {}

proc ::invariants::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::invariants::checked_rect {values where} {
    if {[llength $values] != 4} {
        error "$where: \"$values\" is not a rectangle"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$where: \"$values\" is not a rectangle"
        }
    }
    lassign $values x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$where: \"$values\" has no area"
    }
    return $values
}

# {layers {layer {rect ...}} labels {{layer x1 y1 x2 y2 text} ...} uses {{cell CELL id ID
# transform {a b c d e f}} ...} boundary {x1 y1 x2 y2}} in internal units, the boundary
# empty without a FIXED_BBOX; a file without "magscale 1 2" is in lambda, two internal
# units each, and a flat layout must hold no cell instance
proc ::invariants::read_mag {path {flat 1}} {
    set lines [split [read_text $path layout] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set scale 2
    if {"magscale 1 2" in $lines} {
        set scale 1
    }
    set layers {}
    set labels {}
    set uses {}
    set use {}
    set boundary {}
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"

        # an instance runs from its use line to the next use or section
        if {[llength $use] && ([string match "use *" $line] || [string match "<< *" $line])} {
            if {![dict exists $use transform]} {
                error "$where: the instance [dict get $use id] has no transform"
            }
            lappend uses $use
            set use {}
        }

        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[string match "rect *" $line]} {
            if {$layer in {"" labels properties end}} {
                error "$where: a rectangle outside a layer"
            }

            # magic's record of the area it last checked, not a drawn layer
            if {$layer eq "checkpaint"} {
                continue
            }
            set rect [lmap value [checked_rect [lrange $line 1 end] $where] {expr {$value * $scale}}]
            dict lappend layers $layer $rect
        } elseif {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.+)$} $line -> on x1 y1 x2 y2 text]} {
            lappend labels [list $on {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}] $text]
        } elseif {[string match "*label *" $line]} {
            error "$where: cannot read the label \"$line\""
        } elseif {[string match "use *" $line]} {
            if {$flat} {
                error "$where: a cell instance in a layout read as flat"
            }
            if {![regexp {^use (\S+) +(\S+)} $line -> cell id]} {
                error "$where: cannot read the instance \"$line\""
            }
            set use [dict create cell $cell id $id]
        } elseif {[string match "transform *" $line]} {
            set values [lrange $line 1 end]
            if {[llength $use] == 0 || [llength $values] != 6 ||
                    [llength [lsearch -all -not -regexp $values {^-?[0-9]+$}]]} {
                error "$where: cannot read the transform \"$line\""
            }
            lassign [lmap value $values {scan $value %d}] a b c d e f
            dict set use transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        } elseif {[string match "array *" $line]} {
            error "$where: the arrayed instance [dict get $use id] cannot be followed"
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> values]} {
            set boundary [lmap value [checked_rect $values $where] {expr {$value * $scale}}]
        }
    }
    if {"<< end >>" ni $lines} {
        error "$path has no end line"
    }
    dict create layers $layers labels $labels uses $uses boundary $boundary
}

# devices of a flat extraction: {name model x y gate body terms} with terms the
# diffusion nets in file order, or {name model x y plates} for a capacitor;
# x y is the reference corner that magic writes
proc ::invariants::read_ext {path} {
    set lines [split [read_text $path extraction] \n]
    if {![string match "timestamp *" [lindex $lines 0]]} {
        error "$path is not a Magic extraction"
    }
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line]} {
            continue
        }
        if {[string match "device csubckt *" $line]} {
            lappend devices [read_capacitor $line d$number "$path line $number"]
            continue
        }
        if {![regexp {^device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (?:\S+=\S+ )*"([^"]+)" "([^"]+)" \S+ \S+ (.*)$} \
                $line -> model x y body gate rest]} {
            error "$path line $number: cannot read the device \"$line\""
        }
        set terms [lmap {match net} [regexp -all -inline {"([^"]+)" \S+ \S+} $rest] {set net}]
        if {[llength $terms] != 2} {
            error "$path line $number: a device with [llength $terms] diffusion terminals"
        }
        lappend devices [dict create name d$number model $model x $x y $y gate $gate body $body terms $terms kind fet]
    }
    return $devices
}

# the substrate comes first, then the top plate and the bottom plate
proc ::invariants::read_capacitor {line name where} {
    if {![regexp {^device csubckt (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (?:\S+=\S+ )*"[^"]+" (.*)$} \
            $line -> model x y rest]} {
        error "$where: cannot read the capacitor \"$line\""
    }
    if {![regexp {^"([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+$} $rest -> top bottom]} {
        error "$where: a capacitor needs two plate nets, the line names [regexp -all {"[^"]+"} $rest]"
    }
    dict create name $name model $model x $x y $y plates [list $top $bottom] kind cap
}

# rectangles that touch or overlap, merged into the bounding boxes of their groups
proc ::invariants::merge_touching {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set kept {}
        foreach group $groups {
            lassign $group gx1 gy1 gx2 gy2
            if {$x1 <= $gx2 && $gx1 <= $x2 && $y1 <= $gy2 && $gy1 <= $y2} {
                set x1 [expr {min($x1, $gx1)}]
                set y1 [expr {min($y1, $gy1)}]
                set x2 [expr {max($x2, $gx2)}]
                set y2 [expr {max($y2, $gy2)}]
            } else {
                lappend kept $group
            }
        }
        set groups [linsert $kept end [list $x1 $y1 $x2 $y2]]
    }
    if {[llength $groups] < [llength $rects] && [llength $groups] > 1} {
        return [merge_touching $groups]
    }
    return $groups
}

# the gate shape that holds each device's reference corner, or for a capacitor the
# plate, which magic stores as mimcap around its mimcapcontact
proc ::invariants::place_devices {devices layers} {
    set shapes {fet {} cap {}}
    foreach layer {nmos pmos} type {nfet pfet} {
        if {[dict exists $layers $layer]} {
            foreach rect [merge_touching [dict get $layers $layer]] {
                dict lappend shapes fet [list $type $rect]
            }
        }
    }
    set plates {}
    foreach layer {mimcap mimcapcontact} {
        if {[dict exists $layers $layer]} {
            lappend plates {*}[dict get $layers $layer]
        }
    }
    if {[llength $plates]} {
        foreach rect [merge_touching $plates] {
            dict lappend shapes cap [list mim $rect]
        }
    }
    set placed {}
    foreach device $devices {
        set kind [dict get $device kind]
        set hits {}
        foreach shape [dict get $shapes $kind] {
            lassign [lindex $shape 1] x1 y1 x2 y2
            if {[dict get $device x] >= $x1 && [dict get $device x] < $x2 &&
                    [dict get $device y] >= $y1 && [dict get $device y] < $y2} {
                lappend hits $shape
            }
        }
        if {[llength $hits] != 1} {
            set what [dict get {fet gate cap capacitor} $kind]
            error "device [dict get $device model] at [dict get $device x] [dict get $device y] lies in [llength $hits] $what shapes, not one"
        }
        lassign [lindex $hits 0] type rect
        lappend placed [dict merge $device [dict create type $type rect $rect]]
    }
    return $placed
}
