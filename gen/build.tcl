#!/usr/bin/env tclsh
# tclsh gen/build.tcl CELL ?-kit KIT? ?-netlist FILE? ?-out DIR?
source [file join [file dirname [file normalize [info script]]] chlkgen.tcl]
source [file join $chl::root gen cells.tcl]

proc chl::build {cell args} {
    variable root
    variable cells
    set options [dict merge [dict create -kit ihp-sg13g2 \
        -netlist [file join build spice $cell.spice] -out build] $args]
    foreach key [dict keys $options] {
        if {$key ni {-kit -netlist -out}} {error "unknown option $key"}
    }
    set kit [dict get $options -kit]
    set out [dict get $options -out]

    # everything is checked before anything is written
    check_kit $kit
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell': known are [join [dict keys $cells] {, }]"
    }
    lassign [dict get $cells $cell] family drive
    load_template
    set netlist [read_netlist [dict get $options -netlist] $cell]
    set ports [dict get $netlist ports]
    set layout [plan $family $drive $netlist]
    set pins [lmap entry [dict get $layout labels] {lindex $entry 0}]
    if {[lsort $pins] ne [lsort $ports]} {
        error "the layout's pins ([join $pins]) differ from the schematic's ports ([join $ports])"
    }

    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {error "no magicrc for $kit under $::env(PDK_ROOT)"}

    set made_out [expr {![file exists $out]}]
    set work [file normalize [file join $out tmp $cell.[pid]]]
    file delete -force $work
    file mkdir $work
    try {
        set fd [open [file join $work plan.tcl] w]
        puts $fd [list dict set plan cell $cell]
        puts $fd [list dict set plan kit $kit]
        puts $fd [list dict set plan width [dict get $layout width]]
        puts $fd [list dict set plan height $::row::height]
        puts $fd [list dict set plan shapes [dict get $layout shapes]]
        puts $fd [list dict set plan labels [order_labels [dict get $layout labels] $ports]]
        close $fd

        set ::env(CHL_PLAN) [file join $work plan.tcl]
        set draw [file join $root gen draw.tcl]
        set log [file join $work magic.log]
        set here [pwd]
        cd $work
        try {
            exec magic -dnull -noconsole -rcfile $rc $draw < /dev/null > $log 2>@1
        } finally {
            cd $here
        }
        foreach ext {mag gds lef} {
            if {![file exists [file join $work $cell.$ext]]} {
                error "magic wrote no $cell.$ext; see [read_tail $log]"
            }
        }
        if {[regexp -line {^Error.*$} [read_tail $log] line]} {error "magic: $line"}

        set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        exec klayout -b -r [file join $root gen psd_band.py] \
            -rd in=[file join $work $cell.gds] -rd out=[file join $work $cell.band.gds] \
            -rd cell=$cell -rd template=[file join $root tech row_template.tcl] 2>@1

        foreach {from folder to} [list $cell.mag mag $cell.mag $cell.band.gds gds $cell.gds $cell.lef lef $cell.lef] {
            file mkdir [file join $out $folder]
        }
        foreach {from folder to} [list $cell.mag mag $cell.mag $cell.band.gds gds $cell.gds $cell.lef lef $cell.lef] {
            file rename -force [file join $work $from] [file join $out $folder $to]
        }
    } finally {
        file delete -force $work
        catch {file delete [file join $out tmp]}
        if {$made_out} {catch {file delete $out}}
    }
    return [dict get $layout width]
}

proc chl::order_labels {labels ports} {
    set ordered {}
    foreach port $ports {
        foreach entry $labels {
            if {[lindex $entry 0] eq $port} {lappend ordered $entry}
        }
    }
    return $ordered
}

proc chl::read_tail {path} {
    if {![file exists $path]} {return {}}
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [string range $text end-2000 end]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh gen/build.tcl CELL ?-kit KIT? ?-netlist FILE? ?-out DIR?"
        exit 2
    }
    if {[catch {chl::build {*}$argv} width]} {
        puts stderr "chlkgen: $width"
        exit 1
    }
    puts "[lindex $argv 0]: [format %.2f $width] um wide"
}
