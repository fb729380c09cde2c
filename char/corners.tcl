source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl::corners {}

# [[corner]] tables of the limits
proc chl::corners::read {path} {
    set text [chl::read_file $path "limits file"]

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

proc chl::corners::names {path} {
    puts [join [lmap corner [read $path] {dict get $corner name}]]
}

chl::main [info script] LIMITS chl::corners::names
