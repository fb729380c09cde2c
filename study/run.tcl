#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] testbench.tcl]

# one device at one stimulus, in its own run folder, to BUILD/study/DEVICE/STIMULUS.tcl
proc chl::study::run_command {name stimulus build} {
    set device [device $name]
    set stimulus [stimulus $stimulus]
    set tag [dict get $device name]-[dict get $stimulus name]
    set result [simulate $device [netlist $device $build] $stimulus [file join $build study run $tag]]
    set path [file join $build study [dict get $device name] [dict get $stimulus name].tcl]
    chl::write_file $path "$result\n"
    set line "$tag: [format %.2f [expr {[dict get $result split total] * 1e15}]] fJ a bit, [dict get $result seconds] s"
    if {[dict exists $result failure]} {append line ", misses a bit: [dict get $result failure]"}
    puts $line
}

chl::main [info script] {DEVICE STIMULUS BUILD} chl::study::run_command
