#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]
source [file join $chl::root char libread.tcl]

namespace eval chl::block {}

# chlkgen cells of the RTL
proc chl::block::masters {rtl} {
    set text [chl::read_file $rtl RTL]
    regsub -all {//[^\n]*|/\*.*?\*/} $text { } text
    set found {}
    foreach {- name} [regexp -all -inline {\m(chl_\w+)\s+(?:#\s*\([^;]*?\)\s*)?[\w\\\[\].]+\s*\(} $text] {
        if {$name ni $found} {lappend found $name}
    }
    return [lsort $found]
}

proc chl::block::cells {library} {
    set group [::chl::libread::parse [chl::read_file $library Liberty]]
    lmap cell [::chl::libread::children $group cell] {lindex [dict get $cell names] 0}
}

# masters in every Liberty file
proc chl::block::check {rtl libraries} {
    if {$libraries eq {}} {error "no Liberty file given"}
    set masters [masters $rtl]
    if {$masters eq {}} {error "$rtl instantiates no chlkgen cell"}
    set missing {}
    foreach library $libraries {
        set cells [cells $library]
        foreach master $masters {
            if {$master ni $cells} {lappend missing "$master has no Liberty cell in $library"}
        }
    }
    if {$missing ne {}} {error [join $missing \n]}
    return $masters
}

proc chl::block::masters_main {rtl library args} {
    if {[catch {check $rtl [list $library {*}$args]} message]} {
        error "$message\nthe flow stops here"
    }
    puts "block: [join $message {, }] have Liberty cells in every corner"
}

chl::main [info script] "RTL LIBERTY..." chl::block::masters_main
