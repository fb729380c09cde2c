#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] char libread.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]

# the chlkgen cells that the RTL instantiates, each once
proc chl::block::masters {rtl} {
    set text [read_file $rtl RTL]
    regsub -all {//[^\n]*|/\*.*?\*/} $text { } text
    set found {}
    foreach {- name} [regexp -all -inline {\m(chl_\w+)\s+(?:#\s*\([^;]*?\)\s*)?[\w\\\[\].]+\s*\(} $text] {
        if {$name ni $found} {lappend found $name}
    }
    return [lsort $found]
}

proc chl::block::cells {library} {
    set group [::chl::libread::parse [read_file $library Liberty]]
    lmap cell [::chl::libread::children $group cell] {lindex [dict get $cell names] 0}
}

# every master must have a Liberty cell in every library, or the flow stops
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: masters.tcl RTL LIBERTY..."
        exit 2
    }
    if {[catch {chl::block::check [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "block: $message"
        puts stderr "block: the flow stops here"
        exit 1
    }
    puts "block: [join $message {, }] have Liberty cells in every corner"
}
