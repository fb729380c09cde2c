package require Tcl 8.6

namespace eval chl::corners {}

# the [[corner]] tables of the locked limits: name, process, vdd, temp
proc chl::corners::read {path} {
    if {![file readable $path]} {error "limits file $path is missing"}
    set fd [open $path]
    set text [::read $fd]
    close $fd

    set corners {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} continue
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$current ne {}} {lappend corners [finish $current $path]}
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$current eq {}} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "$path line $number: $key = $value is neither a string nor a number"
        }
        if {[dict exists $current $key]} {error "$path line $number: $key is given twice"}
        dict set current $key $value
    }
    if {$current ne {}} {lappend corners [finish $current $path]}
    if {$corners eq {}} {error "$path has no \[\[corner\]\]"}
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path names a corner twice: [join $names]"
    }
    return $corners
}

proc chl::corners::finish {corner path} {
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {error "$path: the corner at line $line has no $key"}
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: the corner at line $line has $key [dict get $corner $key], which is no number"
        }
    }
    if {[dict get $corner vdd] <= 0} {error "$path: the corner at line $line has vdd [dict get $corner vdd]"}
    return [dict remove $corner line]
}

proc chl::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "no corner $name: known are [join [lmap corner $corners {dict get $corner name}] {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [join [lmap corner [chl::corners::read [lindex $argv 0]] {dict get $corner name}]]
}
