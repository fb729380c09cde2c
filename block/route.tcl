#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval chl::block {
    variable results build/block/results/ihp-sg13g2/serial_adder/base
    variable route_log build/block/logs/ihp-sg13g2/serial_adder/base/5_2_route.log
}

# A count after the last completion line belongs to a route that never
# finished, so it fails rather than being dropped.
proc chl::block::violations {text} {
    set counts {}
    set completed -1
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> count]} {
                error "line $number: cannot read a violation count from '[string trim $line]'"
            }
            lappend counts [list $number [scan $count %d]]
        } elseif {[string match {*DRT-0198*} $line]} {
            if {![regexp {^\[INFO DRT-0198\] Complete detail routing\.\s*$} $line]} {
                error "line $number: cannot read '[string trim $line]'"
            }
            set completed $number
        }
    }
    if {$completed < 0} {error "detailed routing never completed: no DRT-0198 line"}
    set before {}
    foreach pair $counts {
        lassign $pair at count
        if {$at > $completed} {
            error "line $at: a violation count after the completion on line $completed"
        }
        lappend before $count
    }
    if {$before eq {}} {error "no violation count before the completion on line $completed"}
    return [dict create violations [lindex $before end] iterations [llength $before]]
}

proc chl::block::route_main {} {
    variable results
    variable route_log
    check_signoff_cells [used_cells [chl::read_file [file join $chl::root $results 6_final.v] "the routed netlist"]]
    set found [violations [chl::read_file [file join $chl::root $route_log] "the detailed-routing log"]]
    puts "block_route: serial_adder routed in [dict get $found iterations] iterations of detailed routing"
    puts "violations = [dict get $found violations]"
}

chl::main [info script] "" chl::block::route_main
