package require Tcl 8.6

namespace eval chl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits {ihp-sg13g2}
    variable families {}
    variable shapes {}
    variable labels {}
}

# template

proc chl::load_template {{path {}}} {
    variable root
    if {$path eq {}} {set path [file join $root tech row_template.tcl]}
    if {![file readable $path]} {error "row template $path is missing"}
    namespace eval ::row {}
    uplevel #0 [list source $path]
    foreach name {site_width height rail_width subtap_bottom subtap_top subtap_psd_top
                  welltap_bottom welltap_top nwell_bottom nwell_top nwell_overhang
                  psd_bottom psd_top rail_cont_pitch rail_cont_first cont_size
                  pin_pitch gate_length least_width} {
        if {![info exists ::row::$name] || ![string is double -strict [set ::row::$name]]} {
            error "row template $path has no number for $name"
        }
    }
}

proc chl::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "unknown kit '$kit': chlkgen draws for [join $kits {, }] only"
    }
}

# netlist

proc chl::um {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munp]?)$} $text -> value unit]} {
        error "'$text' is not a length"
    }
    set scale [dict get {{} 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6} $unit]
    return [expr {double($value) * $scale}]
}

proc chl::read_netlist {path cell} {
    if {![file readable $path]} {error "netlist $path is missing"}
    set fd [open $path]
    set text [read $fd]
    close $fd

    # join continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {![regexp -nocase {^x?(m\S+)$} [lindex $words 0] -> name]} {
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
    if {!$found} {error "netlist $path has no .subckt $cell"}
    if {$inside} {error "netlist $path: .subckt $cell has no .ends"}
    return [dict create ports $ports devices $devices]
}

# device limits

proc chl::nmos_bottom {} {
    # nfet gates keep pSD.j (0.30) from the substrate tap's pSD
    return [expr {$::row::subtap_psd_top + 0.30}]
}

proc chl::pmos_top {} {
    # pfet gates keep pSD.i (0.30) inside the template's pSD band
    return [expr {$::row::psd_top - 0.30}]
}

proc chl::row_limit {type} {
    if {$type eq "nmos"} {
        # 0.31 from NWell
        return [expr {round(($::row::nwell_bottom - 0.31 - [nmos_bottom]) * 1000) / 1000.0}]
    }
    return [expr {round(([pmos_top] - ($::row::psd_bottom + 0.30)) * 1000) / 1000.0}]
}

proc chl::need_devices {netlist names} {
    set devices [dict get $netlist devices]
    foreach name $names {
        if {![dict exists $devices $name]} {
            error "device $name is missing from the netlist"
        }
        set device [dict get $devices $name]
        set expected [expr {[string match MN* $name] ? "nmos" : "pmos"}]
        if {[dict get $device type] ne $expected} {
            error "device $name is [dict get $device type], the family wants $expected"
        }
        if {abs([dict get $device l] - $::row::gate_length) > 1e-6} {
            error "device $name has l=[dict get $device l] um, the row is drawn for $::row::gate_length um"
        }
        if {[dict get $device m] != 1} {
            error "device $name has m=[dict get $device m], the generator draws m=1 only"
        }
    }
}

proc chl::finger_width {netlist name} {
    set device [dict get $netlist devices $name]
    return [expr {[dict get $device w] / [dict get $device ng]}]
}

# a width must lie between the least contacted width and min(row, family limit)
proc chl::check_width {netlist name {low {}} {high {}}} {
    set device [dict get $netlist devices $name]
    set w [finger_width $netlist $name]
    set least $::row::least_width
    if {$low ne {} && $low > $least} {set least [expr {round($low * 1000) / 1000.0}]}
    set most [row_limit [dict get $device type]]
    set holder "the row holds"
    if {$high ne {} && $high < $most} {
        set most [expr {round($high * 1000) / 1000.0}]
        set holder "the row holds for $name in this family"
    }
    if {$w < $least - 1e-6} {
        error "device $name is [format %.3f $w] um wide, below the least of $least um"
    }
    if {$w > $most + 1e-6} {
        error "device $name is [format %.3f $w] um wide, above the $most um that $holder"
    }
    return $w
}

# drawing primitives: each appends to the cell's shape list

proc chl::reset {} {
    variable shapes {}
    variable labels {}
}

proc chl::rect {layer x0 y0 x1 y1} {
    variable shapes
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    lappend shapes [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc chl::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# metal1 wire of width w through the given points (manhattan)
proc chl::wire {points {w 0.16}} {
    set half [expr {$w / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        rect m1 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# contact cuts centred at x from y0 to y1 on diffusion of the given kind
proc chl::diff_contacts {kind x y0 y1} {
    set size $::row::cont_size
    set pitch [expr {$size + 0.18}]
    set span [expr {$y1 - $y0 - 0.14}]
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
    # metal1 over the column with 0.05 end caps
    rect m1 [expr {$x - $h}] [expr {[lindex $ys 0] - $h - 0.05}] \
        [expr {$x + $h}] [expr {[lindex $ys end] + $h + 0.05}]
    return $ys
}

# single contact at (x, y) on diffusion
proc chl::diff_contact {kind x y} {
    return [diff_contacts $kind $x [expr {$y - 0.15}] [expr {$y + 0.15}]]
}

# one contact at the channel side of an nmos and a pmos, joined by metal1
proc chl::drain_strip {x wn wp} {
    set n [diff_contact n $x [expr {[nmos_bottom] + $wn - 0.15}]]
    set p [diff_contact p $x [expr {[pmos_top] - $wp + 0.15}]]
    wire [list $x $n $x $p]
}

# poly contact with its pad; the pad may sit off the gate column
proc chl::poly_contact {x y} {
    set h [expr {$::row::cont_size / 2.0}]
    rect poly [expr {$x - $h - 0.07}] [expr {$y - $h - 0.07}] [expr {$x + $h + 0.07}] [expr {$y + $h + 0.07}]
    rect pc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m1 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
}

proc chl::label {name x0 y0 x1 y1 class use} {
    variable labels
    lappend labels [list $name [snap $x0] [snap $y0] [snap $x1] [snap $y1] $class $use]
}

# row frame: boundary, rails, taps, well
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

# families register a procedure: family NAME DRIVES PROC
proc chl::family {name drives procname} {
    variable families
    dict set families $name [dict create drives $drives proc $procname]
}

proc chl::plan {family drive netlist} {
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

foreach file [glob -nocomplain -directory [file join $chl::root gen families] *.tcl] {
    source $file
}
