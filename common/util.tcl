package require Tcl 8.6

namespace eval chl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# whole files

proc chl::read_file {path {what {}}} {
    set name [string trim "$what $path"]
    if {![file readable $path]} {error "$name is missing"}
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# a file is written under a temporary name and moved into place whole
proc chl::write_file {path text} {
    file mkdir [file dirname $path]
    set fd [open $path.tmp w]
    puts -nonewline $fd $text
    close $fd
    file rename -force $path.tmp $path
}

# the cell list, cell to {family drive}
proc chl::cell_list {} {
    uplevel #0 [list source [file join $::chl::root gen cells.tcl]]
    return $::chl::cells
}

# netlists

# The ports and the card lines of one .subckt, with continuation lines
# joined and comments and blank lines dropped.
proc chl::subckt {path cell} {
    set text [read_file $path netlist]
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$inside && $first eq ".subckt"} {
            break
        } elseif {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [dict create ports $ports lines $lines]
        } elseif {$inside} {
            lappend lines [join $words]
        }
    }
    if {$inside} {error "netlist $path: .subckt $cell has no .ends"}
    error "netlist $path has no .subckt $cell"
}

# the cells that a netlist's text defines
proc chl::subckt_names {text} {
    lmap {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {set name}
}

# command line

# A script runs its command only when it is the one that tclsh was given,
# so tests can source it. The words after the script are the command's
# arguments, and their count must fit the command's own.
proc chl::main {script usage command} {
    global argv argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} return
    set least 0
    set most 0
    foreach name [info args $command] {
        if {$name eq "args"} {
            set most Inf
        } elseif {![info default $command $name -]} {
            incr least
            incr most
        } else {
            incr most
        }
    }
    set name [file rootname [file tail $script]]
    if {[llength $argv] < $least || [llength $argv] > $most} {
        puts stderr "usage: [file tail $script] $usage"
        exit 2
    }
    if {[catch {$command {*}$argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
