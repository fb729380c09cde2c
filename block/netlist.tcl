package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl::block {}

# chlkgen cells of a netlist
proc chl::block::used_cells {text} {
    set found {}
    foreach {line name} [regexp -all -inline -line {^\s*(chl_\w+)\s+\S} $text] {
        lappend found $name
    }
    return [lsort -unique $found]
}

# cells the signoff netlist lacks
proc chl::block::check_signoff_cells {cells {user "the block"}} {
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq {}} return
    set defined [chl::subckt_names [chl::read_file $::env(SIGNOFF_NETLIST) "the signoff netlist"]]
    set missing [lmap cell $cells {expr {$cell in $defined ? [continue] : $cell}}]
    if {$missing ne {}} {
        error "$user uses [join $missing {, }], which the signoff netlist does not define"
    }
}
