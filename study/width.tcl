source [file join [file dirname [file dirname [file normalize [info script]]]] gen chlkgen.tcl]

namespace eval chl::width {
    # Diffusion islands, left to right, each a list of gate columns given
    # as {nmos pmos}. A column whose two devices take different gate nets is
    # a split column.
    variable islands {
        chl_dlhq_x1 {
            {{MN0 MP0}}
            {{MN1 MP1} {MN2 MP2} {MN3 MP3} {MN4 MP4}}
            {{MN5 MP5} {MN6 MP6}}
        }
        study_detff_aoi {
            {{MN0 MP0} {MN15 MP15}}
            {{MN1 MP1} {MN2 MP2} {MN3 MP3} {MN4 MP4}}
            {{MN5 MP5} {MN10 MP10}}
            {{MN6 MP6} {MN7 MP7} {MN8 MP8} {MN9 MP9}}
            {{MN11 MP11} {MN12 MP12} {MN13 MP13} {MN14 MP14}}
        }
        sg13g2_dlhq_1 {
            {{XN2 XP2} {XN4 XP3} {XN3 XP4} {XN5 XP6} {XN6 XP5} {XN7 XP7}}
            {{XN1 XP1} {XN0 XP0}}
            {{XN8 XP8}}
        }
        study_detff_tg {
            {{MN0 MP0} {MN11 MP11}}
            {{MN2 MP2} {MN4 MP4} {MN3 MP3} {MN1 MP1} {MN5 MP5} {MN7 MP7} {MN8 MP8} {MN6 MP6}}
            {{MN9 MP9} {MN10 MP10}}
        }
    }

    # The stages of the generator, left to right, as {kind inputs output
    # ?joint?}. An open inverter leaves its rail column to a sharing one, as
    # the latch's storage and output inverters do.
    variable stages {
        chl_dlhq_x1 {
            {inverter GATE gn}
            {aoi22 {D GATE gn y} x}
            {inverter x y open}
            {inverter x Q share}
        }
        study_detff_aoi {
            {inverter CLK clkn}
            {aoi22 {D CLK clkn yh} xh}
            {inverter xh yh open}
            {inverter xl yl share}
            {aoi22 {D clkn CLK yl} xl}
            {aoi22 {yl CLK clkn yh} qn}
            {inverter qn Q}
        }
    }
}

# The kit names its devices XN and XP, where chlkgen's schematics give XM.
proc chl::width::netlist {path cell} {
    if {[namespace which -variable ::row::site_width] eq {}} {chl::load_template}
    chl::read_netlist $path $cell {^(?:x(?=m))?(\S+)$}
}

# Neighbouring devices on a strip share a diffusion net; the first one may
# face either way.
proc chl::width::chained {devices names} {
    foreach facing {0 1} {
        set shared {}
        set joined 1
        foreach name $names {
            set ends [list [dict get $devices $name d] [dict get $devices $name s]]
            if {$shared eq {}} {
                set shared [lindex $ends $facing]
                continue
            }
            set at [lsearch -exact $ends $shared]
            if {$at < 0} {
                set joined 0
                break
            }
            set shared [lindex $ends [expr {1 - $at}]]
        }
        if {$joined} {return 1}
    }
    return 0
}

# Every device must sit in exactly one column, and the devices of an
# island must chain on both strips. Gives {columns split} of each island.
proc chl::width::columns {cell netlist} {
    variable islands
    if {![dict exists $islands $cell]} {error "no diffusion islands are planned for $cell"}
    set devices [dict get $netlist devices]
    set seen {}
    set counts {}
    foreach island [dict get $islands $cell] {
        set split 0
        set strips {nmos {} pmos {}}
        foreach column $island {
            if {[llength $column] != 2} {error "$cell: a column is {nmos pmos}, not '$column'"}
            set gates {}
            foreach name $column type {nmos pmos} {
                if {![dict exists $devices $name]} {error "$cell has no device $name"}
                if {$name in $seen} {error "$cell: $name sits in two columns"}
                if {[dict get $devices $name type] ne $type} {error "$cell: $name is no $type"}
                lappend seen $name
                dict lappend strips $type $name
                lappend gates [dict get $devices $name g]
            }
            if {[lindex $gates 0] ne [lindex $gates 1]} {incr split}
        }
        dict for {type names} $strips {
            if {![chained $devices $names]} {
                error "$cell: the $type devices [join $names {, }] share no diffusion from one to the next"
            }
        }
        lappend counts [list [llength $island] $split]
    }
    set missing [lmap name [dict keys $devices] {if {$name in $seen} continue; set name}]
    if {$missing ne {}} {error "$cell: [join $missing {, }] sit in no column"}
    return $counts
}

# Contacted poly pitch: each island is its two end contacts and one
# contacted pitch for each gate column, islands are a diffusion spacing
# apart, and the cell keeps half that spacing at each edge.
proc chl::width::pitch {counts} {
    set pitch [expr {2 * $::rule::gate_to_diffcont + $::row::gate_length}]
    set width [expr {2 * [chl::diff_margin] + ([llength $counts] - 1) * $::rule::diff_spacing}]
    foreach count $counts {
        lassign $count columns
        set width [expr {$width + 2 * [chl::inset] + $columns * $pitch}]
    }
    return [chl::sites $width]
}

# The generator's own stages, drawn without Magic at the diffusion spacing
# from each other. The routing room that a family leaves between stages is
# not in it.
proc chl::width::stages {cell netlist} {
    variable stages
    if {![dict exists $stages $cell]} {error "no stages are planned for $cell"}
    lassign [chl::routing_tracks] low
    chl::reset
    set origin [chl::diff_margin]
    set drawn {}
    foreach stage [dict get $stages $cell] {
        lassign $stage kind inputs output joint
        switch -- $kind/$joint {
            inverter/ {set drawn [chl::inverter $origin $inputs $output $netlist -output left]}
            inverter/open {set drawn [chl::inverter $origin $inputs $output $netlist -output left -open 1]}
            inverter/share {set drawn [chl::inverter {} $inputs $output $netlist -output right -after $drawn]}
            aoi22/ {set drawn [chl::aoi22 $origin $inputs $output $netlist -join $low]}
            default {error "$cell: unknown stage '$kind $joint'"}
        }
        set origin [expr {[dict get $drawn right] + $::rule::diff_spacing}]
    }
    return [chl::sites [expr {$origin - $::rule::diff_spacing + [chl::diff_margin]}]]
}

proc chl::width::in_sites {width} {
    expr {round($width / $::row::site_width)}
}
