#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]
source [file join $chl::root char libread.tcl]

namespace eval chl::icg_gate {
    # limits of the judgement, as fractions
    variable pushout 0.10
    variable full 0.90
    variable quiet 0.10
    variable shortening 0.30
    variable least_shortening 5e-12

    variable lead 10e-12
    variable load 1e-15

    # Table points judged, as {GATE slew index, CLK slew index}: the fastest
    # edges, and the two corners with one slow edge. Those two differ most,
    # so a table written with its axes swapped fails at one of them.
    variable points {{0 0} {0 2} {2 0}}
    variable constraints {{setup rise} {setup fall} {hold rise} {hold fall}}
}

# liberty

proc chl::icg_gate::library {path} {
    set library [::chl::libread::parse [chl::read_file $path "Liberty file"]]
    set unit [::chl::libread::attribute $library time_unit]
    if {$unit ne "1ns"} {error "$path gives times in $unit, not in 1ns"}
    return $library
}

proc chl::icg_gate::numbers {text what} {
    lmap word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {error "$what: '$word' is no number"}
        set word
    }
}

# one constraint table of GATE against rising CLK, in seconds: index_1 is
# the slew of GATE, index_2 that of CLK
proc chl::icg_gate::table {library cell kind direction} {
    set where "$cell, GATE, ${kind}_rising, ${direction}_constraint"
    set pin [::chl::libread::child [::chl::libread::child $library cell $cell] pin GATE]
    set found {}
    foreach timing [::chl::libread::children $pin timing] {
        if {![::chl::libread::has $timing related_pin] || ![::chl::libread::has $timing timing_type]} continue
        if {[::chl::libread::attribute $timing related_pin] ne "CLK"} continue
        if {[::chl::libread::attribute $timing timing_type] ne "${kind}_rising"} continue
        lappend found $timing
    }
    if {[llength $found] != 1} {error "$cell: pin GATE has [llength $found] ${kind}_rising groups against CLK"}
    set group [::chl::libread::child [lindex $found 0] ${direction}_constraint]
    set gate [numbers [lindex [::chl::libread::attribute $group index_1] 0] "$where, index_1"]
    set clock [numbers [lindex [::chl::libread::attribute $group index_2] 0] "$where, index_2"]
    set rows [::chl::libread::values $group]
    if {[llength $rows] != [llength $gate] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
            || [llength [lindex $rows 0]] != [llength $clock]} {
        error "$where: the values are not [llength $gate] by [llength $clock]"
    }
    set seconds {}
    foreach row $rows {lappend seconds [lmap value $row {expr {$value * 1e-9}}]}
    return [dict create gate [lmap slew $gate {expr {$slew * 1e-9}}] \
        clock [lmap slew $clock {expr {$slew * 1e-9}}] values $seconds]
}

# one point of a table: {value, GATE slew, CLK slew} in seconds
proc chl::icg_gate::point {table i j} {
    set rows [dict get $table values]
    if {$i < 0 || $j < 0 || $i >= [llength $rows] || $j >= [llength [lindex $rows 0]]} {
        error "the table has no point ($i, $j)"
    }
    list [lindex $rows $i $j] [lindex [dict get $table gate] $i] [lindex [dict get $table clock] $j]
}

# judgement

proc chl::icg_gate::shortened {value} {
    variable shortening
    variable least_shortening
    expr {$value - max($shortening * abs($value), $least_shortening)}
}

# enabled: a full pulse while CLK is high, pushed out by at most the limit
proc chl::icg_gate::enables {top delay reference vdd} {
    variable pushout
    variable full
    if {$reference <= 0} {error "a reference delay of $reference s"}
    expr {$top >= $full * $vdd && $delay ne "Inf" && $delay <= (1 + $pushout) * $reference}
}

# disabled: GCLK never rises above the limit
proc chl::icg_gate::blocks {peak vdd} {
    variable quiet
    expr {$peak <= $quiet * $vdd}
}

proc chl::icg_gate::misjudged {at_value at_shortened} {
    expr {!$at_value || $at_shortened}
}

# enable or disable: what a constraint asks of GCLK
proc chl::icg_gate::wanted {kind direction} {
    switch -- $kind/$direction {
        setup/rise - hold/fall {return enable}
        setup/fall - hold/rise {return disable}
        default {error "no constraint $kind $direction"}
    }
}

proc chl::icg_gate::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

# a run's measures, each a finite number, and top and peak always there
proc chl::icg_gate::checked {values} {
    foreach name {top peak} {
        if {![dict exists $values $name]} {error "ngspice measured no $name of GCLK"}
    }
    dict for {name value} $values {
        if {![finite $value]} {error "ngspice gave $value for $name of GCLK"}
    }
    return $values
}

# whether one run's measures meet what is wanted. A pulse that reaches half
# of VDD has a crossing, so its absence there is no fail but a broken run.
proc chl::icg_gate::works {values want clock reference vdd} {
    checked $values
    if {$want eq "disable"} {return [blocks [dict get $values peak] $vdd]}
    if {[dict exists $values rise50]} {
        set delay [expr {[dict get $values rise50] - $clock}]
    } elseif {[dict get $values top] >= 0.5 * $vdd} {
        error "GCLK went above half of VDD, and ngspice found no crossing"
    } else {
        set delay Inf
    }
    enables [dict get $values top] $delay $reference $vdd
}

# stimulus

# Edges are {pin time direction slew}, at 50% and in seconds, placed so
# that the earliest ramp starts at the lead. CLK falls once every other
# edge is over and a few reference delays have passed, and the run goes on
# as long again after that.
proc chl::icg_gate::stimulus {levels edges clock_slew reference} {
    variable lead
    set edges [::chl::spice::placed $edges $lead]
    set wait [expr {4 * $reference + 0.2e-9}]
    set half [::chl::spice::half_ramp $clock_slew]
    set fall [expr {[::chl::spice::ramps_end $edges] + $wait + $half}]
    lappend edges [list CLK $fall fall $clock_slew]
    set clock [lindex [lsearch -index 0 -inline $edges CLK] 1]
    return [dict create levels $levels edges $edges clock $clock fall $fall stop [expr {$fall + $half + $wait}]]
}

# the stimulus of one constraint at an offset; a setup offset runs from the
# GATE edge to the CLK edge, a hold offset from the CLK edge to the GATE edge
proc chl::icg_gate::constraint_stimulus {kind direction offset gate_slew clock_slew reference} {
    set before [expr {$direction eq "rise" ? 0 : 1}]
    if {$kind eq "setup"} {
        set edges [list [list GATE 0.0 $direction $gate_slew] [list CLK $offset rise $clock_slew]]
    } else {
        set edges [list [list CLK 0.0 rise $clock_slew] [list GATE $offset $direction $gate_slew]]
    }
    stimulus [dict create CLK 0 GATE $before] $edges $clock_slew $reference
}

# simulation

# the ports of a cell in a netlist, which must be exactly the clock gate's
proc chl::icg_gate::ports {netlist cell} {
    set ports [lmap port [dict get [chl::subckt $netlist $cell] ports] {string toupper $port}]
    if {[lsort $ports] ne {CLK GATE GCLK VDD VSS}} {
        error "netlist $netlist: $cell has the ports [join $ports], not CLK GATE GCLK VDD VSS"
    }
    return $ports
}

# a bench holds one ngspice session for one cell
proc chl::icg_gate::open_bench {cell header netlist vdd folder} {
    variable load
    if {![file readable $header]} {error "header $header is missing"}
    set lines [list "* $cell, icg_gate bench"]
    lappend lines ".include \"[file normalize $header]\"" ".include \"[file normalize $netlist]\""
    lappend lines {*}[::chl::spice::fixture $cell [ports $netlist $cell] {CLK GATE} {GCLK} $vdd $load]
    lappend lines ".option $::chl::spice::options"
    set session [::chl::spice::open_session $folder [join $lines \n]]
    return [dict create cell $cell vdd $vdd session $session runs 0 references {}]
}

proc chl::icg_gate::close_bench {bench} {
    ::chl::spice::close_session [dict get $bench session]
}

# one transient; the measures of GCLK by name
proc chl::icg_gate::simulate {benchvar stimulus} {
    upvar 1 $benchvar bench
    set vdd [dict get $bench vdd]
    set commands [::chl::spice::sources {CLK GATE} [dict get $stimulus levels] [dict get $stimulus edges] $vdd]
    # ngspice gives 0 for a maximum whose window lies outside the run
    set stop [dict get $stimulus stop]
    if {[dict get $stimulus fall] >= $stop || [dict get $stimulus clock] >= [dict get $stimulus fall]} {
        error "the window of CLK high does not lie inside the run"
    }
    set end [format %.12g [expr {$stop - 1e-13}]]
    set measures [list \
        [format "top max v(gclk) from=%.12g to=%.12g" [dict get $stimulus clock] [dict get $stimulus fall]] \
        "peak max v(gclk) from=0 to=$end" \
        "rise50 when v(gclk)=[expr {$vdd / 2}] rise=1"]
    dict incr bench runs
    ::chl::spice::run [dict get $bench session] $commands $stop $measures
}

# delay of GCLK after a CLK rise with GATE long settled high, for one CLK slew
proc chl::icg_gate::reference {benchvar clock_slew} {
    upvar 1 $benchvar bench
    set key [format %.6g $clock_slew]
    if {[dict exists $bench references $key]} {return [dict get $bench references $key]}
    set vdd [dict get $bench vdd]
    set stimulus [stimulus {CLK 0 GATE 1} [list [list CLK 0.0 rise $clock_slew]] $clock_slew 1e-9]
    set values [checked [simulate bench $stimulus]]
    if {![dict exists $values rise50] || [dict get $values top] < $::chl::icg_gate::full * $vdd} {
        error "[dict get $bench cell]: GCLK gives no full pulse on a CLK rise of [format %.4g $clock_slew] s slew with GATE high"
    }
    set delay [expr {[dict get $values rise50] - [dict get $stimulus clock]}]
    if {$delay <= 0} {error "[dict get $bench cell]: GCLK crosses half of VDD before CLK does"}
    dict set bench references $key $delay
    return $delay
}

# whether the cell meets a constraint at one offset
proc chl::icg_gate::trial {benchvar kind direction offset gate_slew clock_slew} {
    upvar 1 $benchvar bench
    set reference [reference bench $clock_slew]
    set stimulus [constraint_stimulus $kind $direction $offset $gate_slew $clock_slew $reference]
    set values [simulate bench $stimulus]
    works $values [wanted $kind $direction] [dict get $stimulus clock] $reference [dict get $bench vdd]
}

# one constraint at one table point, judged at its value and shortened
proc chl::icg_gate::judge {benchvar library kind direction i j} {
    upvar 1 $benchvar bench
    lassign [point [table $library [dict get $bench cell] $kind $direction] $i $j] value gate_slew clock_slew
    set short [shortened $value]
    set at_value [trial bench $kind $direction $value $gate_slew $clock_slew]
    set at_short [trial bench $kind $direction $short $gate_slew $clock_slew]
    return [dict create value $value shortened $short gate_slew $gate_slew clock_slew $clock_slew \
        at_value $at_value at_shortened $at_short misjudged [misjudged $at_value $at_short]]
}

# a readable line, with no '=' so that signoff reads no figure in it
proc chl::icg_gate::report {cell kind direction judged} {
    set words {fails passes}
    format "%s %s %s at GATE slew %.4g ns, CLK slew %.4g ns: %s at %.4g ps, %s at %.4g ps shortened%s" \
        $cell $kind $direction \
        [expr {[dict get $judged gate_slew] * 1e9}] [expr {[dict get $judged clock_slew] * 1e9}] \
        [lindex $words [dict get $judged at_value]] [expr {[dict get $judged value] * 1e12}] \
        [lindex $words [dict get $judged at_shortened]] [expr {[dict get $judged shortened] * 1e12}] \
        [expr {[dict get $judged misjudged] ? ", misjudged" : ""}]
}

# every chosen point of every constraint of each cell, a line said for
# each; the count misjudged and the count of transients
proc chl::icg_gate::run {cells library_path header netlist vdd folder {say puts}} {
    variable points
    variable constraints
    if {$cells eq {}} {error "no cell to judge"}
    set library [library $library_path]
    file delete -force $folder
    ::chl::spice::prepare $folder
    set count 0
    set runs 0
    foreach cell $cells {
        foreach constraint $constraints {table $library $cell {*}$constraint}
        set bench [open_bench $cell $header $netlist $vdd $folder]
        # a session that died cannot be closed, and its cause must show
        try {
            foreach constraint $constraints {
                foreach point $points {
                    set judged [judge bench $library {*}$constraint {*}$point]
                    {*}$say [report $cell {*}$constraint $judged]
                    incr count [dict get $judged misjudged]
                }
            }
        } on error {message options} {
            catch {close_bench $bench}
            return -options $options $message
        }
        close_bench $bench
        incr runs [dict get $bench runs]
    }
    return [list $count $runs]
}

proc chl::icg_gate::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {error "$name is not set"}
    return $::env($name)
}

# the Liberty of the corner, or another one given with -liberty
proc chl::icg_gate::main {first args} {
    set args [linsert $args 0 $first]
    set corner [setting SIGNOFF_CORNER]
    set library [file join $::chl::root build lib chlkgen_$corner.lib]
    if {[lindex $args 0] eq "-liberty"} {
        if {[llength $args] < 2} {error "-liberty needs a path"}
        set library [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {$args eq {}} {error "no cell to judge"}
    set vdd [setting SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {error "SIGNOFF_VDD is $vdd"}
    set folder [file join [setting SIGNOFF_DIR] icg_gate]
    set start [clock milliseconds]
    lassign [run $args $library [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] $vdd $folder] count runs
    puts [format "icg_gate at %s: %d transients in %.1f s" $corner $runs [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "misjudged = $count"
}

chl::main [info script] {?-liberty PATH? CELL...} chl::icg_gate::main
