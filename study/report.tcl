#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] testbench.tcl]
source [file join $chl::root study width.tcl]

namespace eval chl::study {
    # the flip-flop that every other one is set beside
    variable reference sg13g2_dfrbp_1

    # drawn latches beside whose LEF widths the estimates are set
    variable calibration {chl_dlhq_x1 sg13g2_dlhq_1}
}

proc chl::study::result {build name stimulus} {
    set path [file join $build study $name $stimulus.tcl]
    set result [chl::read_file $path "study result"]
    foreach key {energies split delays seconds} {
        if {[catch {dict exists $result $key} found] || !$found} {error "study result $path has no $key"}
    }
    return $result
}

proc chl::study::femto {value} {format %.2f [expr {$value * 1e15}]}
proc chl::study::pico {value} {format %.1f [expr {$value * 1e12}]}

proc chl::study::shown {worst edge} {
    if {![dict exists $worst $edge]} {return -}
    set value [dict get $worst $edge]
    expr {$value eq "fails" ? $value : [pico $value]}
}

proc chl::study::transistors {path cell} {
    llength [dict get [chl::subckt $path $cell] lines]
}

# the width of a macro in its LEF, in sites
proc chl::study::lef_sites {path macro} {
    set inside 0
    foreach line [split [chl::read_file $path LEF] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {set inside [expr {[lindex $words 1] eq $macro}]}
        if {!$inside || [lindex $words 0] ne "SIZE"} continue
        set width [lindex $words 1]
        if {![string is double -strict $width] || [lindex $words 2] ne "BY"} {
            error "$path: cannot read '[string trim $line]' of $macro"
        }
        return [chl::width::in_sites $width]
    }
    error "$path has no SIZE of $macro"
}

proc chl::study::kit_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef
}

# drawn, by the generator's stages and by the contacted poly pitch
proc chl::study::sites {name path lef} {
    set netlist [chl::width::netlist $path $name]
    set drawn [expr {$lef eq {} ? "-" : [lef_sites $lef $name]}]
    set stages -
    set pitch -
    if {[dict exists $::chl::width::stages $name]} {
        set stages [chl::width::in_sites [chl::width::stages $name $netlist]]
    }
    if {[dict exists $::chl::width::islands $name]} {
        set pitch [chl::width::in_sites [chl::width::pitch [chl::width::columns $name $netlist]]]
    }
    list $drawn $stages $pitch
}

proc chl::study::report_command {build out} {
    variable devices
    variable stimuli
    variable reference
    set names [dict keys $devices]
    set results {}
    foreach name $names {
        foreach stimulus [dict keys $stimuli] {
            dict set results $name $stimulus [result $build $name $stimulus]
        }
    }

    set lines {}
    lappend lines "energy in fJ a bit at 1 Gb/s, tt, and the total as a share of that of $reference"
    lappend lines [format "%-16s %-12s %10s %11s %9s %8s %6s" device stimulus local_data local_clock internal total share]
    foreach name $names {
        foreach stimulus [dict keys $stimuli] {
            set split [dict get $results $name $stimulus split]
            set total [dict get $split total]
            set base [dict get $results $reference $stimulus split total]
            lappend lines [format "%-16s %-12s %10s %11s %9s %8s %6.3f" $name $stimulus \
                [femto [dict get $split local_data]] [femto [dict get $split local_clock]] \
                [femto [dict get $split internal]] [femto $total] [expr {$total / $base}]]
        }
    }

    lappend lines {} "worst clock-to-Q in ps over the stimuli alternating and half, transistors, width in sites"
    lappend lines [format "%-16s %8s %8s %11s %6s %7s %6s" device rising falling transistors drawn stages pitch]
    foreach name $names {
        set device [device $name]
        set path [netlist $device $build]
        set delays [concat [dict get $results $name alternating delays] [dict get $results $name half delays]]
        set worst [worst $delays]
        foreach stimulus {alternating half} {
            if {[dict exists $results $name $stimulus failure]} {
                foreach edge {rise fall} {dict set worst $edge fails}
            }
        }
        set lef [expr {$name eq $reference ? [kit_lef] : {}}]
        lappend lines [format "%-16s %8s %8s %11d %6s %7s %6s" $name \
            [shown $worst rise] [shown $worst fall] [transistors $path $name] {*}[sites $name $path $lef]]
    }
    variable calibration
    foreach name $calibration {
        if {[string match sg13g2_* $name]} {
            set path [kit_netlist]
            set lef [kit_lef]
        } else {
            set path [file join $build spice $name.spice]
            set lef [file join $chl::root lef $name.lef]
        }
        lappend lines [format "%-16s %8s %8s %11d %6s %7s %6s" $name - - [transistors $path $name] \
            {*}[sites $name $path $lef]]
    }

    set failures {}
    foreach name $names {
        foreach stimulus [dict keys $stimuli] {
            if {[dict exists $results $name $stimulus failure]} {
                lappend failures "$name, $stimulus: [dict get $results $name $stimulus failure]"
            }
        }
    }
    if {$failures ne {}} {lappend lines {} "devices that miss a bit" {*}$failures}

    lappend lines {} "run time in s, one ngspice thread each"
    foreach name $names {
        lappend lines [format "%-16s %s" $name [join [lmap stimulus [dict keys $stimuli] {
            format "%s %.1f" $stimulus [dict get $results $name $stimulus seconds]
        }] {, }]]
    }
    chl::write_file $out "[join $lines \n]\n"
    puts [join $lines \n]
}

chl::main [info script] {BUILD OUT} chl::study::report_command
