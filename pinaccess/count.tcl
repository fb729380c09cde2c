source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl::pinaccess {
    # Seven sites (3.36 um) make a whole period of the 0.42 um Metal2
    # tracks, and eight rows (30.24 um) one of the 0.48 um Metal1 tracks.
    variable x_phases 7
    variable y_phases 8
    variable orients {N FS}
}

# Metal2 track offset and pitch
proc chl::pinaccess::metal2_tracks {path} {
    set text [chl::read_file $path "track script"]
    if {![regexp -line {^\s*make_tracks\s+Metal2\s+.*-x_offset\s+([0-9.]+)\s+-x_pitch\s+([0-9.]+)} $text -> offset pitch]} {
        error "$path sets no x offset and pitch for Metal2"
    }
    return [list [expr {round($offset * 1000)}] [expr {round($pitch * 1000)}]]
}

proc chl::pinaccess::on_track {x offset pitch} {
    expr {($x - $offset) % $pitch == 0}
}

# points, on-track points, tracks
proc chl::pinaccess::count {points offset pitch} {
    set on 0
    set tracks {}
    foreach point $points {
        lassign $point x
        if {[on_track $x $offset $pitch]} {
            incr on
            if {$x ni $tracks} {lappend tracks $x}
        }
    }
    return [list [llength $points] $on [llength $tracks]]
}

# one run's output, read whole
proc chl::pinaccess::read_run {path cells} {
    set found [dict create]
    set closed 0
    set number 0
    foreach line [split [chl::read_file $path "grader output"] \n] {
        incr number
        if {$line eq {}} continue
        if {$closed} {error "$path, line $number: '$line' after the closing line"}
        if {[regexp {^pin (\S+) (\S+)$} $line -> cell pin]} {
            dict set found [list $cell $pin] {}
        } elseif {[regexp {^ap (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$} $line -> cell pin x y layer]} {
            if {![dict exists $found [list $cell $pin]]} {error "$path, line $number: an access point of $cell $pin, which was not listed"}
            dict lappend found [list $cell $pin] [list $x $y $layer]
        } elseif {[regexp {^placed (\d+) cells$} $line -> placed]} {
            if {$placed != [llength $cells]} {error "$path: $placed cells placed, not [llength $cells]"}
            set closed 1
        } else {
            error "$path, line $number: cannot read '$line'"
        }
    }
    if {!$closed} {error "$path has no closing line: the run did not finish"}
    foreach cell $cells {
        if {![llength [dict keys $found [list $cell *]]]} {error "$path lists no signal pin of $cell"}
    }
    return $found
}

# rows {cell pin x y orient points on_track tracks}
proc chl::pinaccess::table {runs offset pitch} {
    set rows {}
    foreach {config found} $runs {
        lassign $config x y orient
        dict for {key points} $found {
            lassign $key cell pin
            lappend rows [concat [list $cell $pin $x $y $orient] [count $points $offset $pitch]]
        }
    }
    return $rows
}

# least of a column, with its row
proc chl::pinaccess::least {rows column cells} {
    set index [dict get {points 5 on_track 6 tracks 7} $column]
    set best {}
    foreach row $rows {
        if {[lindex $row 0] ni $cells} continue
        if {$best eq {} || [lindex $row $index] < [lindex $best $index]} {set best $row}
    }
    if {$best eq {}} {error "no row of [join $cells {, }]"}
    return [list [lindex $best $index] $best]
}

# least of each pin
proc chl::pinaccess::by_pin {rows} {
    set found [dict create]
    foreach row $rows {
        lassign $row cell pin - - - - on tracks
        set key [list $cell $pin]
        if {[dict exists $found $key]} {
            lassign [dict get $found $key] least_on least_tracks
            set on [expr {min($on, $least_on)}]
            set tracks [expr {min($tracks, $least_tracks)}]
        }
        dict set found $key [list $on $tracks]
    }
    return $found
}

# signal pins off their pin track
proc chl::pinaccess::off_track {lef pitch} {
    set text [chl::read_file $lef LEF]
    set off {}
    set pins 0
    foreach {- name body} [regexp -all -inline {(?w)^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$} $text] {
        if {[regexp {\mUSE\s+(POWER|GROUND)\M} $body]} continue
        incr pins
        set layer {}
        set shapes 0
        set on 1
        foreach line [split $body \n] {
            if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} continue
            if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x0 y0 x1 y1]} continue
            foreach value [list $x0 $y0 $x1 $y1] {
                if {![string is double -strict $value]} {error "$lef: pin $name has a rectangle that cannot be read"}
            }
            incr shapes
            # centre in DBU
            set centre [expr {round(($y0 + $y1) * 500)}]
            if {$layer ne "Metal1" || $centre % $pitch != 0} {set on 0}
        }
        if {$shapes == 0} {error "$lef: pin $name has no rectangle"}
        if {!$on} {lappend off $name}
    }
    if {$pins == 0} {error "$lef has no signal pin"}
    return $off
}
