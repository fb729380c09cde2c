package require Tcl 8.6

namespace eval chl::block {}

proc chl::block::read_file {path what} {
    if {![file readable $path]} {error "$what $path is missing"}
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# chlkgen cells that a gate-level netlist instantiates, each once
proc chl::block::used_cells {text} {
    set found {}
    foreach {line name} [regexp -all -inline -line {^\s*(chl_\w+)\s+\S} $text] {
        lappend found $name
    }
    return [lsort -unique $found]
}

# Under signoff, $SIGNOFF_NETLIST holds the configuration's cells. The
# block must use none other, or the figure would not be about them.
proc chl::block::check_signoff_cells {cells} {
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq {}} return
    set text [read_file $::env(SIGNOFF_NETLIST) "the signoff netlist"]
    set defined {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend defined $name
    }
    set missing [lmap cell $cells {expr {$cell in $defined ? [continue] : $cell}}]
    if {$missing ne {}} {
        error "the block uses [join $missing {, }], which the signoff netlist does not define"
    }
}
