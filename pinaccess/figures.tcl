#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] count.tcl]
source [file join $chl::root block netlist.tcl]

proc chl::pinaccess::read_table {path} {
    set lines [split [string trim [chl::read_file $path "grader table"]] \n]
    if {[lindex $lines 0] ne "cell,pin,x_phase,y_phase,orient,access_points,on_track_points,distinct_tracks"} {
        error "$path does not start with the grader's header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [split $line ,]
        if {[llength $row] != 8 || ![string is integer -strict [lindex $row 5]]
                || ![string is integer -strict [lindex $row 6]] || ![string is integer -strict [lindex $row 7]]} {
            error "$path, line $number: cannot read '$line'"
        }
        lappend rows $row
    }
    if {$rows eq {}} {error "$path has no rows"}
    return $rows
}

# pin grid of the row template
proc chl::pinaccess::pin_pitch {} {
    namespace eval ::row {}
    uplevel #0 [list source [file join $chl::root tech row_template.tcl]]
    return [expr {round($::row::pin_pitch * 1000)}]
}

# every configuration of every pin
proc chl::pinaccess::complete {rows cells} {
    variable x_phases
    variable y_phases
    variable orients
    set wanted [expr {$x_phases * $y_phases * [llength $orients]}]
    set counts [dict create]
    foreach row $rows {
        lassign $row cell pin
        if {$cell ni $cells} continue
        dict incr counts [list $cell $pin]
    }
    foreach cell $cells {
        if {![llength [dict keys $counts [list $cell *]]]} {error "the table has no row of $cell"}
    }
    dict for {key count} $counts {
        if {$count != $wanted} {error "the table has $count rows of [join $key], not $wanted"}
    }
}

proc chl::pinaccess::figures {table cells lefs} {
    foreach lef $lefs {
        if {![file exists $table] || [file mtime $lef] > [file mtime $table]} {
            error "$table is older than $lef: run make pinaccess"
        }
    }
    set rows [read_table $table]
    complete $rows $cells
    set pitch [pin_pitch]
    set off {}
    foreach cell $cells lef $lefs {
        foreach pin [off_track $lef $pitch] {lappend off [list $cell $pin]}
    }
    lassign [least $rows on_track $cells] points
    lassign [least $rows tracks $cells] tracks
    return [list [by_pin $rows] $points $tracks $off]
}

proc chl::pinaccess::figures_main {} {
    set root $chl::root
    set cells [dict keys [chl::cell_list]]
    set lefs [lmap cell $cells {file join $root build lef $cell.lef}]
    chl::block::check_signoff_cells $cells "pin access"
    lassign [figures [file join $root build pinaccess table.csv] $cells $lefs] pins points tracks off
    dict for {key least} $pins {
        lassign $key cell pin
        if {$cell ni $cells} continue
        lassign $least on distinct
        puts "$cell $pin: at least $on on-track access points and $distinct distinct Metal2 tracks"
    }
    foreach entry $off {puts "[join $entry { }] is off its pin track"}
    puts "least_points = $points"
    puts "least_tracks = $tracks"
    puts "pins_off_track = [llength $off]"
}

chl::main [info script] "" chl::pinaccess::figures_main
