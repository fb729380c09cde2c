#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] count.tcl]

namespace eval chl::pinaccess {
    variable here [file dirname [file normalize [info script]]]
    variable running 0
    variable failures {}
    variable usage {FOLDER CELL... -lefs LEFS -tracks TRACKS.tcl [-workers N]}
}

# one openroad run per configuration
proc chl::pinaccess::run_all {folder lefs cells tracks workers} {
    variable here
    variable running
    variable failures
    variable x_phases
    variable y_phases
    variable orients
    set queue {}
    foreach orient $orients {
        for {set y 0} {$y < $y_phases} {incr y} {
            for {set x 0} {$x < $x_phases} {incr x} {lappend queue [list $x $y $orient]}
        }
    }
    file mkdir [file join $folder runs]
    set ::env(PINACCESS_LEFS) $lefs
    set ::env(PINACCESS_CELLS) $cells
    set ::env(PINACCESS_TRACKS) $tracks
    set failures {}
    set outputs {}
    while {[llength $queue] || $running} {
        # After a failure the runs under way finish and no more start.
        if {$failures ne {}} {set queue {}}
        while {$running < $workers && [llength $queue]} {
            set config [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign $config x y orient
            set name [file join $folder runs ${x}_${y}_$orient]
            set ::env(PINACCESS_X) $x
            set ::env(PINACCESS_Y) $y
            set ::env(PINACCESS_ORIENT) $orient
            set ::env(PINACCESS_OUT) $name.txt
            file delete $name.txt
            set chan [open |[list openroad -no_init -exit [file join $here place.tcl] 2>@1] r]
            fconfigure $chan -blocking 0
            set log [open $name.log w]
            fileevent $chan readable [list chl::pinaccess::drain $chan $log $name.log $config]
            incr running
            lappend outputs $config $name.txt
        }
        vwait chl::pinaccess::running
    }
    if {$failures ne {}} {error "openroad failed in [llength $failures] runs, first at [lindex [lsort $failures] 0]"}
    return $outputs
}

# a run's output into its log
proc chl::pinaccess::drain {chan log path config} {
    variable running
    variable failures
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} message]
    close $log
    if {$failed} {
        set said [lsearch -all -inline -regexp [split [chl::read_file $path "openroad log"] \n] {^\[?ERROR|^Error}]
        lappend failures "[join $config { }]: [expr {$said ne {} ? [lindex $said end] : $message}]"
    }
    incr running -1
}

proc chl::pinaccess::grade {folder lefs cells tracks workers} {
    lassign [metal2_tracks $tracks] offset pitch
    set runs {}
    foreach {config path} [run_all $folder $lefs $cells $tracks $workers] {
        lappend runs $config [read_run $path $cells]
    }
    set rows [table $runs $offset $pitch]
    set lines [list "cell,pin,x_phase,y_phase,orient,access_points,on_track_points,distinct_tracks"]
    foreach row [lsort -dictionary $rows] {lappend lines [join $row ,]}
    chl::write_file [file join $folder table.csv] [join $lines \n]\n
    return $rows
}

proc chl::pinaccess::grade_main {args} {
    variable usage
    set options [dict create -workers 1 -lefs {} -tracks {}]
    set cells {}
    set folder {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set word [lindex $args $i]
        if {[dict exists $options $word]} {
            dict set options $word [lindex $args [incr i]]
        } elseif {$folder eq {}} {
            set folder $word
        } else {
            lappend cells $word
        }
    }
    if {$folder eq {} || $cells eq {} || [dict get $options -lefs] eq {} || [dict get $options -tracks] eq {}} {
        puts stderr "usage: grade.tcl $usage"
        exit 2
    }
    set start [clock milliseconds]
    set rows [grade $folder [dict get $options -lefs] $cells [dict get $options -tracks] [dict get $options -workers]]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "pinaccess: [llength $rows] rows of [llength $cells] cells in $seconds s, in [file join $folder table.csv]"
}

chl::main [info script] $chl::pinaccess::usage chl::pinaccess::grade_main
