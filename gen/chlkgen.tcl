package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl {
    variable kits {ihp-sg13g2}
    variable families {}
    variable shapes {}
    variable labels {}
    variable layers {nwell psd nsd ndiff pdiff poly ndc pdc pc psc nsc m1 m2 via1}
    variable band row
}

# template and rules

proc chl::load_template {{path {}} {rules {}}} {
    variable root
    if {$path eq {}} {set path [file join $root tech row_template.tcl]}
    if {$rules eq {}} {set rules [file join $root tech rules.tcl]}
    foreach {file space names} [list $path row {
        site_width height rail_width subtap_bottom subtap_top subtap_psd_top
        welltap_bottom welltap_top nwell_bottom nwell_top nwell_overhang
        psd_bottom psd_top rail_cont_pitch rail_cont_first cont_size
        pin_pitch gate_length least_width
    } $rules rule {
        contact_size contact_spacing diff_surround poly_surround metal_surround
        metal_width metal_spacing metal_area diff_spacing poly_spacing gate_extension
        diff_poly_space gate_to_diffcont gate_to_polycont sub_surround
        implant_gate_space via_size via_metal_surround via_metal_endcap via_spacing
        metal2_width metal2_spacing metal2_via_surround metal2_via_endcap
    }] {
        if {![file readable $file]} {error "[file tail $file] ($file) is missing"}
        namespace eval ::$space {}
        uplevel #0 [list source $file]
        foreach name $names {
            if {![info exists ::${space}::$name] || ![string is double -strict [set ::${space}::$name]]} {
                error "$file has no number for $name"
            }
        }
    }
}

proc chl::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "unknown kit '$kit': chlkgen draws for [join $kits {, }] only"
    }
}

# netlist reading

proc chl::um {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)$} $text -> value unit]} {
        error "'$text' is not a length"
    }
    set scale [dict get {{} 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6} $unit]
    return [expr {double($value) * $scale}]
}

# Device names start with M, after the X of a subcircuit call. A reader of
# other netlists gives its own pattern, whose first group is the name.
proc chl::read_netlist {path cell {names {^x?(m\S+)$}}} {
    set subckt [subckt $path $cell]
    set devices [dict create]
    foreach line [dict get $subckt lines] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase $names [lindex $words 0] -> name]} {
            error "netlist $path: cannot read line '$line'"
        }
        if {[llength $words] < 7} {error "netlist $path: device line '$line' is short"}
        lassign [lrange $words 1 5] drain gate source bulk model
        switch -- $model {
            sg13_lv_nmos {set type nmos}
            sg13_lv_pmos {set type pmos}
            default {error "netlist $path: $name uses model '$model', not sg13_lv_nmos or sg13_lv_pmos"}
        }
        set device [dict create type $type d $drain g $gate s $source b $bulk ng 1 m 1]
        foreach param [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $param -> key value]} {
                error "netlist $path: cannot read '$param' of $name"
            }
            if {[string tolower $key] in {w l} && [catch {um $value} length]} {
                error "netlist $path: $name has $key=$value, which is not a length"
            }
            switch -- [string tolower $key] {
                w {dict set device w $length}
                l {dict set device l $length}
                ng {dict set device ng $value}
                m {dict set device m $value}
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {error "netlist $path: $name has no $key"}
        }
        foreach key {ng m} {
            if {![string is integer -strict [dict get $device $key]] || [dict get $device $key] < 1} {
                error "netlist $path: $name has $key=[dict get $device $key]"
            }
        }
        dict set devices $name $device
    }
    return [dict create ports [dict get $subckt ports] devices $devices]
}

# device limits

# The laned band raises the nmos and lowers the pmos to make room for a
# poly lane under the nmos and one over the pmos. A device there reaches at
# most to the pads on the lowest and highest routing tracks.
proc chl::lane_low {} {
    set bottom [expr {$::row::subtap_top + $::rule::diff_poly_space}]
    list $bottom [expr {$bottom + $::row::gate_length}]
}

proc chl::lane_high {} {
    set top [expr {$::row::welltap_bottom - $::rule::diff_poly_space}]
    list [expr {$top - $::row::gate_length}] $top
}

proc chl::nmos_bottom {} {
    variable band
    set bottom [expr {$::row::subtap_psd_top + $::rule::implant_gate_space}]
    if {$band eq "laned"} {
        set bottom [expr {max($bottom, [lindex [lane_low] 1] + $::rule::poly_spacing + $::rule::gate_extension)}]
    }
    return $bottom
}

proc chl::pmos_top {} {
    variable band
    set top [expr {$::row::psd_top - $::rule::implant_gate_space}]
    if {$band eq "laned"} {
        set top [expr {min($top, [lindex [lane_high] 0] - $::rule::poly_spacing - $::rule::gate_extension)}]
    }
    return $top
}

proc chl::row_limit {type} {
    variable band
    if {$type eq "nmos"} {
        set limit [expr {$::row::nwell_bottom - $::rule::sub_surround - [nmos_bottom]}]
        if {$band eq "laned"} {
            set limit [expr {min($limit, [lindex [routing_tracks] 0] - $::rule::gate_to_polycont - [nmos_bottom])}]
        }
    } else {
        set limit [expr {[pmos_top] - ($::row::psd_bottom + $::rule::implant_gate_space)}]
        if {$band eq "laned"} {
            set limit [expr {min($limit, [pmos_top] - ([track 6] + $::rule::gate_to_polycont))}]
        }
    }
    return [expr {round($limit * 1000) / 1000.0}]
}

proc chl::use_band {name} {
    variable band
    if {$name ni {row laned}} {error "unknown band '$name': the row or the laned band"}
    set band $name
}

proc chl::finger_width {netlist name} {
    set device [dict get $netlist devices $name]
    return [expr {[dict get $device w] / [dict get $device ng]}]
}

proc chl::check_width {netlist name {low {}} {high {}}} {
    set device [dict get $netlist devices $name]
    set w [finger_width $netlist $name]
    set least $::row::least_width
    if {$low ne {} && $low > $least} {set least [expr {round($low * 1000) / 1000.0}]}
    set most [row_limit [dict get $device type]]
    set holder "the row holds"
    if {$high ne {} && $high < $most} {
        set most [expr {round($high * 1000) / 1000.0}]
        set holder "the row holds for $name in this stage"
    }
    if {$w < $least - 1e-6} {
        error "device $name is [format %.3f $w] um wide, below the least of $least um"
    }
    if {$w > $most + 1e-6} {
        error "device $name is [format %.3f $w] um wide, above the $most um that $holder"
    }
    return $w
}

# row geometry

proc chl::track {n} {expr {$n * $::row::pin_pitch}}

# low, middle and high tracks
proc chl::routing_tracks {} {list [track 3] [track 4] [track 5]}

# the four tracks between the nmos and the pmos of the laned band
proc chl::lane_tracks {} {list [track 3] [track 4] [track 5] [track 6]}

# metal1 pitch and clearance
proc chl::line_pitch {} {expr {$::rule::metal_width + $::rule::metal_spacing}}
proc chl::line_clear {} {expr {$::rule::metal_width / 2.0 + $::rule::metal_spacing}}

proc chl::pad_half {} {expr {$::rule::contact_size / 2.0 + $::rule::poly_surround}}

# contact inset from diffusion end
proc chl::inset {} {expr {$::rule::diff_surround + $::rule::contact_size / 2.0}}

# pin bar half height
proc chl::bar_half {} {expr {$::rule::via_size / 2.0 + $::rule::via_metal_surround}}

# Diffusion and signal metal1 stay half their spacing inside the cell edge,
# so that chlkgen cells abut each other and the kit's cells, which keep at
# least 0.11 um of Activ and 0.105 um of metal1 there.
proc chl::diff_margin {} {expr {$::rule::diff_spacing / 2.0}}
proc chl::metal_margin {} {expr {$::rule::metal_spacing / 2.0}}

# Metal2 tracks lie 0.42 um apart and the sites 0.48 um, so over the seven
# placements of a cell against the tracks, track positions fall on every
# multiple of 0.06 um from the cell's origin. A pin bar reaches a track where
# a via1 fits inside it.
proc chl::pin_tracks {left right} {
    set step [expr {$::row::site_width - $::row::pin_pitch}]
    set phases [expr {int(round($::row::pin_pitch / $step))}]
    set reach [expr {$::rule::via_size / 2.0 + $::rule::metal_surround}]
    set low [expr {$left + $reach}]
    set high [expr {$right - $reach}]
    set least Inf
    for {set phase 0} {$phase < $phases} {incr phase} {
        set offset [expr {$phase * $step}]
        set first [expr {int(ceil(($low - $offset) / $::row::pin_pitch - 1e-9))}]
        set last [expr {int(floor(($high - $offset) / $::row::pin_pitch + 1e-9))}]
        set least [expr {min($least, max(0, $last - $first + 1))}]
    }
    return $least
}

# drawing primitives

proc chl::reset {} {
    variable shapes {}
    variable labels {}
    variable band row
}

proc chl::coordinates {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a coordinate"
        }
    }
}

proc chl::rect {layer x0 y0 x1 y1} {
    variable shapes
    variable layers
    if {$layer ni $layers} {error "$layer rectangle ($x0 $y0 $x1 $y1): unknown layer"}
    coordinates "$layer rectangle ($x0 $y0 $x1 $y1)" [list $x0 $y0 $x1 $y1]
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    lappend shapes [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc chl::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# 5 nm grid, rounding up
proc chl::grid_up {value} {
    expr {ceil($value * 200.0 - 1e-6) / 200.0}
}

# manhattan metal1 wire
proc chl::wire {points {width {}}} {
    if {$width eq {}} {set width $::rule::metal_width}
    coordinates "metal1 wire ($points)" $points
    if {[llength $points] < 4 || [llength $points] % 2} {error "metal1 wire ($points): needs two or more x y points"}
    set half [expr {$width / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        rect m1 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# contact column on diffusion
proc chl::diff_contacts {kind x y0 y1} {
    coordinates "$kind diffusion contacts ($x $y0 $y1)" [list $x $y0 $y1]
    set size $::rule::contact_size
    set pitch [expr {$size + $::rule::contact_spacing}]
    set span [expr {$y1 - $y0 - 2 * $::rule::diff_surround}]
    set count [expr {max(1, int(floor(($span - $size) / $pitch + 1e-6)) + 1)}]
    set first [expr {($y0 + $y1) / 2.0 - ($count - 1) * $pitch / 2.0}]
    set layer [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set h [expr {$size / 2.0}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $i * $pitch}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        lappend ys $y
    }
    # In the laned band a lone contact is capped to the sides, which keeps
    # its metal1 0.05 um further from the tracks above the nmos and below
    # the pmos.
    variable band
    set cap $::rule::metal_surround
    if {$band eq "laned" && $count == 1} {
        rect m1 [expr {$x - $h - $cap}] [expr {$y - $h}] [expr {$x + $h + $cap}] [expr {$y + $h}]
    } else {
        rect m1 [expr {$x - $h}] [expr {[lindex $ys 0] - $h - $cap}] \
            [expr {$x + $h}] [expr {[lindex $ys end] + $h + $cap}]
    }
    return $ys
}

proc chl::diff_contact {kind x y} {
    set h [inset]
    return [diff_contacts $kind $x [expr {$y - $h}] [expr {$y + $h}]]
}

# contacts strapped to a rail
proc chl::rail_contacts {kind x y0 y1} {
    set ys [diff_contacts $kind $x $y0 $y1]
    set h [expr {$::rule::contact_size / 2.0}]
    if {$kind eq "n"} {
        rect m1 [expr {$x - $h}] 0 [expr {$x + $h}] [lindex $ys end]
    } else {
        rect m1 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] $::row::height
    }
}

proc chl::rail_contact {kind x y} {
    set h [inset]
    rail_contacts $kind $x [expr {$y - $h}] [expr {$y + $h}]
}

# poly contact and pad, the metal1 capped above and below or to the sides
proc chl::poly_contact {x y {caps vertical}} {
    coordinates "poly contact ($x $y)" [list $x $y]
    set h [expr {$::rule::contact_size / 2.0}]
    set pad [expr {$h + $::rule::poly_surround}]
    set cap $::rule::metal_surround
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    switch -- $caps {
        vertical {rect m1 [expr {$x - $h}] [expr {$y - $h - $cap}] [expr {$x + $h}] [expr {$y + $h + $cap}]}
        horizontal {rect m1 [expr {$x - $h - $cap}] [expr {$y - $h}] [expr {$x + $h + $cap}] [expr {$y + $h}]}
        default {error "poly contact ($x $y): caps are vertical or horizontal, not '$caps'"}
    }
}

# via1 with its metal1 capped to the sides and metal2 capped above and below
proc chl::via {x y} {
    coordinates "via ($x $y)" [list $x $y]
    set h [expr {$::rule::via_size / 2.0}]
    set side [expr {$h + $::rule::via_metal_endcap}]
    set edge [expr {$h + $::rule::via_metal_surround}]
    # magic's via1 is the cut with its metal2 surround, and it cuts no via
    # into a smaller square
    set outer [expr {$h + $::rule::metal2_via_surround}]
    rect via1 [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect m1 [expr {$x - $side}] [expr {$y - $edge}] [expr {$x + $side}] [expr {$y + $edge}]
}

# a metal2 column through vias at ys
proc chl::jumper {x ys} {
    coordinates "metal2 jumper ($x $ys)" [concat [list $x] $ys]
    if {[llength $ys] < 2} {error "metal2 jumper at $x: needs two or more vias"}
    set ys [lsort -real $ys]
    set pitch [expr {$::rule::via_size + $::rule::via_spacing}]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low < $pitch - 1e-6} {error "metal2 jumper at $x: vias at $low and $high are closer than [format %.3g $pitch] um"}
    }
    foreach y $ys {via $x $y}
    set half [expr {$::rule::via_size / 2.0 + $::rule::metal2_via_surround}]
    set end [expr {$::rule::via_size / 2.0 + $::rule::metal2_via_endcap}]
    rect m2 [expr {$x - $half}] [expr {[lindex $ys 0] - $end}] [expr {$x + $half}] [expr {[lindex $ys end] + $end}]
}

# pin bar and label
proc chl::pin {name left right y class} {
    coordinates "pin $name ($left $right $y)" [list $left $right $y]
    set reached [pin_tracks $left $right]
    if {$reached < 2} {
        error "pin $name from $left to $right um reaches $reached Metal2 tracks at some placement, not 2"
    }
    set half [bar_half]
    rect m1 $left [expr {$y - $half}] $right [expr {$y + $half}]
    label $name $left [expr {$y - $half}] $right [expr {$y + $half}] $class signal
}

proc chl::label {name x0 y0 x1 y1 class use} {
    variable labels
    coordinates "label $name ($x0 $y0 $x1 $y1)" [list $x0 $y0 $x1 $y1]
    lappend labels [list $name [snap $x0] [snap $y0] [snap $x1] [snap $y1] $class $use]
}

# rails, taps and well
proc chl::frame {width} {
    set h $::row::height
    set r [expr {$::row::rail_width / 2.0}]
    rect m1 0 [expr {-$r}] $width $r
    rect m1 0 [expr {$h - $r}] $width [expr {$h + $r}]
    rect psd 0 $::row::subtap_bottom $width $::row::subtap_top
    rect nsd 0 [expr {$::row::welltap_bottom}] $width [expr {$::row::welltap_top}]
    set o $::row::nwell_overhang
    rect nwell [expr {-$o}] $::row::nwell_bottom [expr {$width + $o}] $::row::nwell_top
    set s $::row::cont_size
    for {set x $::row::rail_cont_first} {$x + $s <= $width + 1e-6} {set x [expr {$x + $::row::rail_cont_pitch}]} {
        rect psc $x [expr {-$s / 2.0}] [expr {$x + $s}] [expr {$s / 2.0}]
        rect nsc $x [expr {$h - $s / 2.0}] [expr {$x + $s}] [expr {$h + $s / 2.0}]
    }
    label VDD 0 [expr {$h - $r}] $width [expr {$h + $r}] inout power
    label VSS 0 [expr {-$r}] $width $r inout ground
}

proc chl::sites {width} {
    set site $::row::site_width
    return [expr {int(ceil($width / $site - 1e-6)) * $site}]
}

# family registry
proc chl::family {name drives procname} {
    variable families
    dict set families $name [dict create drives $drives proc $procname]
}

proc chl::layout {family drive netlist} {
    variable families
    if {![dict exists $families $family]} {
        error "unknown family '$family': known are [join [dict keys $families] {, }]"
    }
    set entry [dict get $families $family]
    if {$drive ni [dict get $entry drives]} {
        error "family $family has no drive $drive: known are [join [dict get $entry drives] {, }]"
    }
    reset
    set width [[dict get $entry proc] $drive $netlist]
    variable shapes
    variable labels
    return [dict create width $width shapes $shapes labels $labels]
}

# stages and families
source [file join $chl::root gen stages.tcl]
foreach file [lsort [glob -nocomplain -directory [file join $chl::root gen families] *.tcl]] {
    source $file
}
