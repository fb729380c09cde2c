#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval chl::char {
    # first edge starts this long after time 0
    variable lead 10e-12
    # measures close this long before the end of a run
    variable tail 1e-13
}

# bench: one cell at one corner, with a session for each stored state

proc chl::char::bench {cell corner netlist folder} {
    set plan [plan $cell]
    set ports [ports $netlist $cell]
    foreach pin [concat [dict get $plan inputs] [dict get $plan outputs] VDD VSS] {
        if {$pin ni $ports} {error "netlist $netlist: $cell has no port $pin"}
    }
    foreach port $ports {
        if {$port ni [concat [dict get $plan inputs] [dict get $plan outputs] VDD VSS]} {
            error "netlist $netlist: $cell has the port $port, which its plan does not drive"
        }
    }
    file delete -force $folder
    ::chl::spice::prepare $folder
    return [dict create cell $cell corner $corner netlist [file normalize $netlist] \
        folder $folder plan $plan ports $ports vdd [dict get $corner vdd] sessions {}]
}

proc chl::char::node {pin} {string tolower $pin}

# the .ic lines that hold a stored state while the operating point is found
proc chl::char::held {bench stored} {
    set lines {}
    set vdd [dict get $bench vdd]
    dict for {name value} $stored {
        if {![dict exists $bench plan storage $name]} {
            error "[dict get $bench cell]: $name stores nothing, so it has no level to hold"
        }
        dict for {node level} [dict get $bench plan storage $name] {
            if {!$value} {set level [expr {1 - $level}]}
            lappend lines ".ic v(xdut.$node)=[expr {$level * $vdd}]"
        }
    }
    return $lines
}

proc chl::char::session {benchvar stored} {
    upvar 1 $benchvar bench
    set key [lsort -stride 2 $stored]
    if {[dict exists $bench sessions $key]} {return [dict get $bench sessions $key]}
    set plan [dict get $bench plan]
    set lines [list "* [dict get $bench cell] at [dict get $bench corner name]"]
    lappend lines [::chl::spice::header [dict get $bench corner]]
    lappend lines ".include \"[dict get $bench netlist]\""
    lappend lines "xdut [join [lmap port [dict get $bench ports] {node $port}]] [dict get $bench cell]"
    lappend lines "vvdd vdd 0 [dict get $bench vdd]" "vvss vss 0 0"
    foreach pin [dict get $plan inputs] {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $plan outputs] {
        lappend lines "cload_[node $pin] [node $pin] 0 1f"
    }
    lappend lines {*}[held $bench $key]
    lappend lines ".option $::chl::spice::options"
    set session [::chl::spice::open_session [dict get $bench folder] [join $lines \n]]
    dict set bench sessions $key $session
    return $session
}

proc chl::char::finish {bench} {
    foreach session [dict values [dict get $bench sessions]] {
        ::chl::spice::close_session $session
    }
}

# one transient. levels gives every input's level at time 0 and, for a
# stored output or node that is not set by the inputs, its stored level.
# edges lists {pin time direction slew}, times at 50% and slews in seconds.
proc chl::char::transient {benchvar levels edges load stop measures} {
    upvar 1 $benchvar bench
    variable tail
    set plan [dict get $bench plan]
    set vdd [dict get $bench vdd]
    set stored [dict create]
    foreach name [dict keys [dict get $plan storage]] {
        if {[dict exists $levels $name]} {dict set stored $name [dict get $levels $name]}
    }
    foreach name [dict keys $levels] {
        if {$name ni [dict get $plan inputs] && ![dict exists $stored $name]} {
            error "[dict get $bench cell]: $name stores nothing, so it has no level to hold"
        }
    }
    set session [session bench $stored]
    set commands {}
    foreach pin [dict get $plan inputs] {
        if {![dict exists $levels $pin]} {error "no level for input $pin"}
        set mine [lmap edge $edges {
            if {[lindex $edge 0] ne $pin} continue
            lrange $edge 1 end
        }]
        set points [::chl::spice::ramp [dict get $levels $pin] $mine $vdd]
        lappend commands "alter @v[node $pin]\[pwl\] = \[ [join $points] \]"
    }
    foreach output [dict get $plan outputs] {
        lappend commands [format "alter cload_%s = %.6g" [node $output] $load]
    }
    set end [expr {$stop - $tail}]
    set measures [string map [list @end [format %.12g $end]] $measures]
    return [::chl::spice::run $session $commands $stop $measures]
}

proc chl::char::need {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {error "ngspice measured no $name $what"}
    }
}

# a node counts as at a level within 10% of VDD of it
proc chl::char::near_level {volts level vdd} {
    expr {abs($volts - $level) <= 0.1 * $vdd}
}

proc chl::char::other {direction} {expr {$direction eq "rise" ? "fall" : "rise"}}

# delay tables

# one point of an arc: delay and slew in s, internal energy in J
proc chl::char::delay_point {benchvar arc edge levels slew load settle} {
    upvar 1 $benchvar bench
    variable lead
    variable tail
    set vdd [dict get $bench vdd]
    set output [node [dict get $arc pin]]
    set related [dict get $arc related]
    set direction [expr {[dict get $levels $related] ? "fall" : "rise"}]
    set half [expr {$slew / 0.6 / 2}]
    set time [expr {$lead + $half}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [expr {$edge eq "rise" ? "o20 when v($output)=$low rise=1" : "o80 when v($output)=$high fall=1"}]
    set second [expr {$edge eq "rise" ? "o80 when v($output)=$high rise=1" : "o20 when v($output)=$low fall=1"}]
    set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set target [expr {$edge eq "rise" ? $vdd : 0.0}]
    for {set tries 0} {$tries < 4} {incr tries} {
        set stop [expr {$time + $half + $settle}]
        set values [transient bench $levels [list [list $related $time $direction $slew]] $load $stop [list \
            "o50 when v($output)=[expr {$vdd / 2}] $edge=1" $first $second \
            "first find v($output) at=[expr {$lead / 2}]" "last find v($output) at=@end" \
            "qdd integ i(vvdd) from=0 to=@end" "idd find i(vvdd) at=@end" "still find i(vvdd) at=[expr {$lead / 2}]"]]
        need $values {first last qdd idd still} "in a delay run of [dict get $bench cell]"
        if {![near_level [dict get $values first] $start $vdd]} {
            error "[dict get $bench cell]: $output starts at [dict get $values first] V before the $related edge, not at $start V"
        }
        if {[settled $values $target $vdd]} break
        set settle [expr {$settle * 2}]
    }
    if {$tries == 4} {error "[dict get $bench cell]: $output never settles after the $related edge"}
    need $values {o50 o20 o80} "in a delay run of [dict get $bench cell]"
    set end [expr {$stop - $tail}]

    # leakage is the current before the edge; the load takes C dV from VDD
    # while it rises, and the rest is the cell's
    set energy [expr {-$vdd * ([dict get $values qdd] - [dict get $values still] * $end)}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * ([dict get $values last] - [dict get $values first])}]
    }
    return [dict create \
        delay [expr {[dict get $values o50] - $time}] \
        transition [expr {abs([dict get $values o80] - [dict get $values o20])}] \
        energy $energy]
}

# Settled means the output within 1% of its rail and under 1 uA left of the
# supply current. The second matters for energy, because the storage
# inverter goes on switching after the output has crossed; a tail of 1 uA
# holds about 0.1 fJ.
proc chl::char::settled {values target vdd} {
    expr {abs([dict get $values last] - $target) < 0.01 * $vdd
          && abs([dict get $values idd] - [dict get $values still]) < 1e-6}
}

# the settling time of the next point, from the trend of delay plus slew
# along the row; the first step assumes 20 kohm of drive
proc chl::char::settle_for {row loads at} {
    if {$at == 0} {return 1e-9}
    set last [expr {[lindex $row $at-1 0] + [lindex $row $at-1 1]}]
    set slope 20e3
    if {$at >= 2} {
        set before [expr {[lindex $row $at-2 0] + [lindex $row $at-2 1]}]
        set slope [expr {max(0.0, ($last - $before) / ([lindex $loads $at-1] - [lindex $loads $at-2]))}]
    }
    set predicted [expr {$last + $slope * ([lindex $loads $at] - [lindex $loads $at-1])}]
    return [expr {max(0.5e-9, 4 * $predicted)}]
}

proc chl::char::delay_table {benchvar arc edge levels} {
    upvar 1 $benchvar bench
    variable slews
    variable loads
    set tables [dict create delay {} transition {} energy {}]
    set farads [lmap load $loads {expr {$load * 1e-12}}]
    foreach slew $slews {
        set rows [dict create delay {} transition {} energy {}]
        set trend {}
        for {set at 0} {$at < [llength $farads]} {incr at} {
            set point [delay_point bench $arc $edge $levels [expr {$slew * 1e-9}] [lindex $farads $at] \
                [settle_for $trend $farads $at]]
            dict for {kind value} $point {dict lappend rows $kind $value}
            lappend trend [list [dict get $point delay] [dict get $point transition]]
        }
        dict for {kind row} $rows {dict lappend tables $kind $row}
    }
    return $tables
}

# an arc's when must hold in every state that its tables start from
proc chl::char::check_when {arc} {
    if {![dict exists $arc when]} return
    dict for {edge starts} [dict get $arc cases] {
        foreach levels $starts {
            dict for {pin level} [dict get $arc when] {
                if {![dict exists $levels $pin] || [dict get $levels $pin] ne $level} {
                    error "the arc from [dict get $arc related] to [dict get $arc pin] with when [when_text [dict get $arc when]] starts its $edge from [when_text $levels]"
                }
            }
        }
    }
}

proc chl::char::measure_delays {benchvar} {
    upvar 1 $benchvar bench
    foreach arc [dict get $bench plan delays] {
        check_when $arc
        if {[dict exists $arc power_from]} {
            dict for {edge levels} [dict get $arc power_from] {start_index [dict get $arc cases $edge] $levels}
        }
    }
    set arcs {}
    foreach arc [dict get $bench plan delays] {
        set result [dict remove $arc cases power_from]
        dict for {edge starts} [dict get $arc cases] {
            set found {}
            foreach levels $starts {lappend found [delay_table bench $arc $edge $levels]}
            foreach kind {delay transition energy} {
                dict set result $edge $kind [slowest [lmap tables $found {dict get $tables $kind}]]
            }
            if {[dict exists $arc power_from $edge]} {
                set at [start_index $starts [dict get $arc power_from $edge]]
                dict set result $edge energy [dict get [lindex $found $at] energy]
            }
        }
        lappend arcs $result
    }
    return [dict create arcs $arcs]
}

# the place of a start among an edge's starts, in any order of its pins
proc chl::char::start_index {starts levels} {
    set at 0
    foreach start $starts {
        if {[lsort -stride 2 $start] eq [lsort -stride 2 $levels]} {return $at}
        incr at
    }
    error "the energy is asked of [when_text $levels], which is none of the starts [join [lmap start $starts {when_text $start}] {, }]"
}

# constraints of a latch

proc chl::char::latch_levels {latch data enable stored} {
    set levels [dict create [dict get $latch data] $data [dict get $latch enable] $enable]
    if {$stored ne {}} {dict set levels [dict get $latch output] $stored}
    return $levels
}

# edge times shifted so that the earliest ramp starts at the lead
proc chl::char::placed {edges} {
    variable lead
    set earliest Inf
    foreach edge $edges {
        lassign $edge pin time direction slew
        set earliest [expr {min($earliest, $time - $slew / 1.2)}]
    }
    return [lmap edge $edges {lreplace $edge 1 1 [expr {[lindex $edge 1] - $earliest + $lead}]}]
}

proc chl::char::crossing_time {benchvar levels edges load settle output direction} {
    upvar 1 $benchvar bench
    set vdd [dict get $bench vdd]
    set edges [placed $edges]
    set latest 0
    foreach edge $edges {set latest [expr {max($latest, [lindex $edge 1] + [lindex $edge 3] / 1.2)}]}
    set values [transient bench $levels $edges $load [expr {$latest + $settle}] [list \
        "o50 when v([node $output])=[expr {$vdd / 2}] $direction=1" \
        "last find v([node $output]) at=@end"]]
    need $values last "at the end of a constraint run of [dict get $bench cell]"
    set target [expr {$direction eq "rise" ? $vdd : 0.0}]
    if {![near_level [dict get $values last] $target $vdd] || ![dict exists $values o50]} {
        return [list Inf $edges]
    }
    return [list [dict get $values o50] $edges]
}

# the share by which a delay exceeds its reference, less the limit
proc chl::char::pushout_score {delay reference} {
    variable pushout
    if {$delay eq "Inf"} {return Inf}
    if {$reference <= 0} {error "a reference delay of $reference s"}
    expr {($delay - $reference) / $reference - $pushout}
}

# the share of VDD by which a stored level moved, less the limit
proc chl::char::retention_score {moved} {
    variable retention
    expr {$moved - $retention}
}

# setup: data moves to level at 0, the enable closes offset later
proc chl::char::setup_score {benchvar latch direction dslew eslew reference offset} {
    upvar 1 $benchvar bench
    set open [dict get $latch open]
    set data [expr {$direction eq "rise" ? 0 : 1}]
    set closing [expr {$open ? "fall" : "rise"}]
    lassign [crossing_time bench [latch_levels $latch $data $open {}] \
        [list [list [dict get $latch data] 0.0 $direction $dslew] \
              [list [dict get $latch enable] $offset $closing $eslew]] \
        1e-15 [expr {4 * $reference + 0.2e-9}] [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {return Inf}
    return [pushout_score [expr {$time - [lindex $edges 0 1]}] $reference]
}

proc chl::char::data_delay {benchvar latch direction dslew} {
    upvar 1 $benchvar bench
    set data [expr {$direction eq "rise" ? 0 : 1}]
    lassign [crossing_time bench [latch_levels $latch $data [dict get $latch open] {}] \
        [list [list [dict get $latch data] 0.0 $direction $dslew]] \
        1e-15 1e-9 [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {error "[dict get $bench cell]: the open latch does not pass a $direction of [dict get $latch data]"}
    return [expr {$time - [lindex $edges 0 1]}]
}

# hold: the enable closes at 0, data leaves the stored level offset later
proc chl::char::hold_score {benchvar latch direction dslew eslew settle offset} {
    upvar 1 $benchvar bench
    set vdd [dict get $bench vdd]
    set open [dict get $latch open]
    set data [expr {$direction eq "rise" ? 0 : 1}]
    set closing [expr {$open ? "fall" : "rise"}]
    set output [node [dict get $latch output]]
    set edges [placed [list \
        [list [dict get $latch enable] 0.0 $closing $eslew] \
        [list [dict get $latch data] $offset $direction $dslew]]]
    set latest 0
    foreach edge $edges {set latest [expr {max($latest, [lindex $edge 1] + [lindex $edge 3] / 1.2)}]}
    set from [expr {[lindex $edges 0 1] - $eslew / 1.2}]
    set extreme [expr {$data ? "min" : "max"}]
    set values [transient bench [latch_levels $latch $data $open {}] $edges 1e-15 [expr {$latest + $settle}] [list \
        "peak $extreme v($output) from=$from to=@end"]]
    need $values peak "in a hold run of [dict get $bench cell]"
    set moved [expr {$data ? ($vdd - [dict get $values peak]) / $vdd : [dict get $values peak] / $vdd}]
    return [retention_score $moved]
}

# pulse: the enable opens at 0 and closes width later, data waits at level
proc chl::char::pulse_score {benchvar latch data eslew reference width} {
    upvar 1 $benchvar bench
    set open [dict get $latch open]
    set opening [expr {$open ? "rise" : "fall"}]
    set direction [expr {$data ? "rise" : "fall"}]
    set edges [list [list [dict get $latch enable] 0.0 $opening $eslew]]
    if {$width ne "Inf"} {lappend edges [list [dict get $latch enable] $width [other $opening] $eslew]}
    lassign [crossing_time bench [latch_levels $latch $data [expr {!$open}] [expr {!$data}]] \
        $edges 1e-15 [expr {4 * $reference + 0.2e-9}] [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {return Inf}
    set delay [expr {$time - [lindex $edges 0 1]}]
    if {$width eq "Inf"} {return $delay}
    return [pushout_score $delay $reference]
}

proc chl::char::first_step {guess slews} {
    expr {max(10e-12, 0.1 * (abs($guess) + [tcl::mathop::+ {*}$slews] / 1.2))}
}

# A table's points are searched row by row. A point starts from a guess made
# of the points already found: the sum of its two neighbours less their
# shared corner inside the table, a straight line through the last two points
# on its first row or column, or else its one neighbour. A point with no
# such line gets twice the runs.
proc chl::char::guess_at {points axes i j first} {
    lassign $axes rows columns
    set left [expr {$j > 0 && [dict exists $points [list $i [expr {$j - 1}]]]}]
    set above [expr {$i > 0 && [dict exists $points [list [expr {$i - 1}] $j]]}]
    if {$left && $above} {
        return [list [expr {[dict get $points [list $i [expr {$j - 1}]]] + [dict get $points [list [expr {$i - 1}] $j]] \
            - [dict get $points [list [expr {$i - 1}] [expr {$j - 1}]]]}] 1]
    }
    if {$left && $j > 1} {
        return [list [line [lindex $columns [expr {$j - 2}]] [dict get $points [list $i [expr {$j - 2}]]] \
            [lindex $columns [expr {$j - 1}]] [dict get $points [list $i [expr {$j - 1}]]] [lindex $columns $j]] 1]
    }
    if {$above && $i > 1} {
        return [list [line [lindex $rows [expr {$i - 2}]] [dict get $points [list [expr {$i - 2}] $j]] \
            [lindex $rows [expr {$i - 1}]] [dict get $points [list [expr {$i - 1}] $j]] [lindex $rows $i]] 1]
    }
    if {$left} {return [list [dict get $points [list $i [expr {$j - 1}]]] 2]}
    if {$above} {return [list [dict get $points [list [expr {$i - 1}] $j]] 2]}
    return [list $first 2]
}

proc chl::char::line {x0 y0 x1 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

# maker is a command that takes i and j and returns {evaluate command, slews}
proc chl::char::search_table {maker axes first {count {}} {answer crossing}} {
    variable searches
    if {$count eq {}} {set count $searches}
    lassign $axes rows columns
    set points [dict create]
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength $columns]} {incr j} {
            lassign [guess_at $points $axes $i $j $first] guess share
            lassign [uplevel 1 [list {*}$maker $i $j]] evaluate slews
            dict set points [list $i $j] [uplevel 1 [list chl::char::search $evaluate $guess \
                [first_step $guess $slews] [expr {$share * $count}] $answer]]
        }
    }
    set table {}
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $columns]} {incr j} {lappend row [dict get $points [list $i $j]]}
        lappend table $row
    }
    return $table
}

proc chl::char::setup_maker {latch direction slews references i j} {
    set dslew [lindex $slews $i]
    set eslew [lindex $slews $j]
    list [list chl::char::setup_score bench $latch $direction $dslew $eslew [lindex $references $i]] [list $dslew $eslew]
}

proc chl::char::hold_maker {latch direction slews references i j} {
    set dslew [lindex $slews $i]
    set eslew [lindex $slews $j]
    set settle [expr {4 * [lindex $references $i] + 0.2e-9}]
    list [list chl::char::hold_score bench $latch $direction $dslew $eslew $settle] [list $dslew $eslew]
}

proc chl::char::pulse_maker {latch data slews references i j} {
    set slew [lindex $slews $i]
    list [list chl::char::pulse_score bench $latch $data $slew [lindex $references $i]] [list $slew $slew]
}

proc chl::char::measure_constraints {benchvar} {
    upvar 1 $benchvar bench
    variable constraint_slews
    if {[dict exists $bench plan gate]} {return [gate_constraints bench]}
    set latch [dict get $bench plan latch]
    if {$latch eq {}} {return [dict create constraints {}]}
    set slews [lmap slew $constraint_slews {expr {$slew * 1e-9}}]
    set axes [list $slews $slews]
    set closing [expr {[dict get $latch open] ? "falling" : "rising"}]

    # setup and hold against the closing edge; index_1 is the data slew
    set setup [dict create pin [dict get $latch data] related [dict get $latch enable] type setup_$closing]
    set hold [dict create pin [dict get $latch data] related [dict get $latch enable] type hold_$closing]
    foreach direction {rise fall} {
        set references [lmap slew $slews {data_delay bench $latch $direction $slew}]
        dict set setup $direction [search_table [list chl::char::setup_maker $latch $direction $slews $references] \
            $axes [lindex $references 0]]
        dict set hold $direction [search_table [list chl::char::hold_maker $latch $direction $slews $references] \
            $axes 0.0]
    }

    # the shortest open pulse that still takes either level
    set opening [expr {[dict get $latch open] ? "rise" : "fall"}]
    set widths {}
    foreach data {1 0} {
        set references [lmap slew $slews {pulse_score bench $latch $data $slew 1e-9 Inf}]
        set first [expr {[lindex $references 0] + [lindex $slews 0] / 0.6}]
        set table [search_table [list chl::char::pulse_maker $latch $data $slews $references] [list $slews {0}] $first]
        lappend widths [lmap row $table {lindex $row 0}]
    }
    set pulse [dict create pin [dict get $latch enable] related [dict get $latch enable] type min_pulse_width]
    dict set pulse $opening [lindex [slowest [lmap row $widths {list $row}]] 0]
    return [dict create constraints [list $setup $hold $pulse]]
}

# constraints of a clock gate

# One run that starts with the clock low, or high with the given stored
# level. It gives the delay from the first rise of the clock to the 50% rise
# of the output, Inf where there is none, and the output's highest level from
# the start of that rise on, as a share of VDD.
proc chl::char::gate_run {benchvar gate levels edges settle} {
    upvar 1 $benchvar bench
    set vdd [dict get $bench vdd]
    set output [node [dict get $gate output]]
    set edges [placed $edges]
    set rise {}
    set latest 0
    foreach edge $edges {
        lassign $edge pin time direction slew
        set latest [expr {max($latest, $time + $slew / 1.2)}]
        if {$rise eq {} && $pin eq [dict get $gate clock] && $direction eq "rise"} {set rise $edge}
    }
    if {$rise eq {}} {error "a clock-gate run needs a rise of [dict get $gate clock]"}
    lassign $rise pin time direction slew
    set from [format %.12g [expr {$time - $slew / 1.2}]]
    set values [transient bench $levels $edges 1e-15 [expr {$latest + $settle}] [list \
        "o50 when v($output)=[expr {$vdd / 2}] rise=1 td=$from" \
        "peak max v($output) from=$from to=@end"]]
    need $values peak "in a clock-gate run of [dict get $bench cell]"
    set delay [expr {[dict exists $values o50] ? [dict get $values o50] - $time : "Inf"}]
    return [list $delay [expr {[dict get $values peak] / $vdd}]]
}

# A full pulse reaches 90% of VDD and crosses 50% at most 10% later than its
# reference. The score is the worse of the two shares past their limits.
proc chl::char::full_score {delay peak reference} {
    if {$delay eq "Inf"} {return Inf}
    expr {max([pushout_score $delay $reference], [retention_score [expr {1.0 - $peak}]])}
}

# whether an enable edge turns the gate on: a rise before the clock's rise
# (setup) or a fall after it (hold)
proc chl::char::enabling {kind direction} {
    expr {($kind eq "setup") == ($direction eq "rise")}
}

proc chl::char::gate_reference {benchvar gate slew} {
    upvar 1 $benchvar bench
    set clock [dict get $gate clock]
    lassign [gate_run bench $gate [dict create $clock 0 [dict get $gate enable] 1] \
        [list [list $clock 0.0 rise $slew]] 1e-9] delay peak
    if {$delay eq "Inf" || [retention_score [expr {1.0 - $peak}]] > 0} {
        error "[dict get $bench cell]: the enabled gate gives no full pulse on a rise of $clock"
    }
    return $delay
}

# setup: the enable moves at 0 and the clock rises offset later; hold: the
# clock rises at 0 and the enable moves offset later
proc chl::char::gate_score {benchvar gate kind direction eslew cslew reference offset} {
    upvar 1 $benchvar bench
    set clock [list [dict get $gate clock] 0.0 rise $cslew]
    set enable [list [dict get $gate enable] 0.0 $direction $eslew]
    if {$kind eq "setup"} {lset clock 1 $offset} else {lset enable 1 $offset}
    set levels [dict create [dict get $gate clock] 0 [dict get $gate enable] [expr {$direction eq "rise" ? 0 : 1}]]
    lassign [gate_run bench $gate $levels [list $enable $clock] [expr {4 * $reference + 0.2e-9}]] delay peak
    if {[enabling $kind $direction]} {return [full_score $delay $peak $reference]}
    return [retention_score $peak]
}

# high pulse: the enabled clock rises at 0 and falls width later
proc chl::char::high_pulse_score {benchvar gate slew reference width} {
    upvar 1 $benchvar bench
    set clock [dict get $gate clock]
    lassign [gate_run bench $gate [dict create $clock 0 [dict get $gate enable] 1] \
        [list [list $clock 0.0 rise $slew] [list $clock $width fall $slew]] \
        [expr {4 * $reference + 0.2e-9}]] delay peak
    return [full_score $delay $peak $reference]
}

# low pulse: the clock falls at 0 and rises width later, and the enable waits
# at the level that the latch must take, the other one stored
proc chl::char::low_pulse_score {benchvar gate level slew reference width} {
    upvar 1 $benchvar bench
    set clock [dict get $gate clock]
    set levels [dict create $clock 1 [dict get $gate enable] $level [dict get $gate stored] [expr {!$level}]]
    lassign [gate_run bench $gate $levels [list [list $clock 0.0 fall $slew] [list $clock $width rise $slew]] \
        [expr {4 * $reference + 0.2e-9}]] delay peak
    if {$level} {return [full_score $delay $peak $reference]}
    return [retention_score $peak]
}

proc chl::char::gate_maker {gate kind direction slews references i j} {
    set eslew [lindex $slews $i]
    set cslew [lindex $slews $j]
    list [list chl::char::gate_score bench $gate $kind $direction $eslew $cslew [lindex $references $j]] [list $eslew $cslew]
}

proc chl::char::gate_pulse_maker {score slews references i j} {
    set slew [lindex $slews $i]
    list [list {*}$score $slew [lindex $references $i]] [list $slew $slew]
}

proc chl::char::gate_constraints {benchvar} {
    upvar 1 $benchvar bench
    variable constraint_slews
    set gate [dict get $bench plan gate]
    set clock [dict get $gate clock]
    set slews [lmap slew $constraint_slews {expr {$slew * 1e-9}}]
    set axes [list $slews $slews]
    set references [lmap slew $slews {gate_reference bench $gate $slew}]

    # Setup and hold against the rising clock; index_1 is the enable's slew.
    # A disabling run fails at a cliff, so the search narrows its bracket
    # further and takes the closest offset that passed. The cliff moves by a
    # fraction of a ps between runs of another length, so the guard is added.
    variable gate_searches
    variable gate_guard
    set found {}
    foreach kind {setup hold} {
        set entry [dict create pin [dict get $gate enable] related $clock type ${kind}_rising]
        set first [expr {$kind eq "setup" ? [lindex $references 0] : 0.0}]
        foreach direction {rise fall} {
            set table [search_table [list chl::char::gate_maker $gate $kind $direction $slews $references] \
                $axes $first $gate_searches passing]
            dict set entry $direction [lmap row $table {lmap value $row {expr {$value + $gate_guard}}}]
        }
        lappend found $entry
    }

    # the shortest high pulse that still passes, and the shortest low pulse
    # that takes either level, searched and guarded as above
    set first [expr {[lindex $references 0] + [lindex $slews 0] / 0.6}]
    set pulse [dict create pin $clock related $clock type min_pulse_width]
    set table [search_table [list chl::char::gate_pulse_maker [list chl::char::high_pulse_score bench $gate] \
        $slews $references] [list $slews {0}] $first $gate_searches passing]
    dict set pulse rise [lmap row $table {expr {[lindex $row 0] + $gate_guard}}]
    set widths {}
    foreach level {1 0} {
        set table [search_table [list chl::char::gate_pulse_maker [list chl::char::low_pulse_score bench $gate $level] \
            $slews $references] [list $slews {0}] $first $gate_searches passing]
        lappend widths [list [lmap row $table {expr {[lindex $row 0] + $gate_guard}}]]
    }
    dict set pulse fall [lindex [slowest $widths] 0]
    lappend found $pulse
    return [dict create constraints $found]
}

# leakage, input energy and capacitance

proc chl::char::when_text {levels} {
    join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] &
}

proc chl::char::measure_leakage {benchvar} {
    upvar 1 $benchvar bench
    set plan [dict get $bench plan]
    set vdd [dict get $bench vdd]
    set lines [list "* [dict get $bench cell] leakage at [dict get $bench corner name]"]
    lappend lines [::chl::spice::header [dict get $bench corner]]
    lappend lines ".include \"[dict get $bench netlist]\""
    set states [dict get $plan states]
    set prints {}
    set k 0
    foreach state $states {
        set nodes [lmap port [dict get $bench ports] {expr {"[node $port]$k"}}]
        lappend lines "xs$k [join $nodes] [dict get $bench cell]"
        lappend lines "vvdd$k vdd$k 0 $vdd" "vvss$k vss$k 0 0"
        foreach pin [dict get $plan inputs] {
            lappend lines "v[node $pin]$k [node $pin]$k 0 [expr {[dict get $state $pin] * $vdd}]"
        }
        dict for {name nodes} [dict get $plan storage] {
            if {![dict exists $state $name]} {error "the leakage state [when_text $state] gives $name no level"}
            dict for {inner level} $nodes {
                if {![dict get $state $name]} {set level [expr {1 - $level}]}
                lappend lines ".nodeset v(xs$k.$inner)=[expr {$level * $vdd}]"
            }
        }
        foreach output [dict get $plan outputs] {
            lappend prints "let out${k}_[node $output] = v([node $output]$k)" "print out${k}_[node $output]"
        }
        # inputs held high feed gate leakage, which a driver draws from its own VDD
        set sum "-vvdd$k#branch"
        foreach pin [dict get $plan inputs] {
            if {[dict get $state $pin]} {append sum " - v[node $pin]$k#branch"}
        }
        lappend prints "let leak$k = ($sum) * $vdd" "print leak$k"
        incr k
    }
    lappend lines ".option $::chl::spice::options"
    set session [::chl::spice::open_session [dict get $bench folder] [join $lines \n]]
    set output [::chl::spice::ask $session [concat op $prints]]
    ::chl::spice::check $session $output "in the leakage operating point"
    ::chl::spice::close_session $session
    set values [::chl::spice::values $output]
    set found {}
    set k 0
    foreach state $states {
        need $values leak$k "in the leakage operating point of [dict get $bench cell]"
        foreach output [dict get $plan outputs] {
            set volts [dict get $values out${k}_[node $output]]
            if {![near_level $volts [expr {[dict get $state $output] * $vdd}] $vdd]} {
                error "[dict get $bench cell]: the state [when_text $state] is not held at the operating point ($output at $volts V)"
            }
        }
        lappend found [list $state [dict get $values leak$k]]
        incr k
    }
    return $found
}

# an input edge: energy drawn from VDD in J and charge drawn through the pin in C
proc chl::char::input_edge {benchvar levels pin direction slew quiet} {
    upvar 1 $benchvar bench
    variable lead
    variable tail
    set vdd [dict get $bench vdd]
    set half [expr {$slew / 0.6 / 2}]
    set time [expr {$lead + $half}]
    set source v[node $pin]
    set measures [list "qdd integ i(vvdd) from=0 to=@end" "idd find i(vvdd) at=@end" \
        "still find i(vvdd) at=[expr {$lead / 2}]" \
        "qin integ i($source) from=0 to=@end" "iin find i($source) at=@end" \
        "instill find i($source) at=[expr {$lead / 2}]"]
    foreach output [dict get $bench plan outputs] {
        lappend measures "top_[node $output] max v([node $output]) from=0 to=@end" \
            "bottom_[node $output] min v([node $output]) from=0 to=@end"
    }
    set settle 1e-9
    for {set tries 0} {$tries < 4} {incr tries} {
        set stop [expr {$time + $half + $settle}]
        set values [transient bench $levels [list [list $pin $time $direction $slew]] 1e-15 $stop $measures]
        need $values {qdd idd still qin iin instill} "in an input run of [dict get $bench cell]"
        if {abs([dict get $values idd] - [dict get $values still]) < 1e-6
                && abs([dict get $values iin] - [dict get $values instill]) < 1e-6} break
        set settle [expr {$settle * 2}]
    }
    if {$tries == 4} {error "[dict get $bench cell]: the currents never settle after an edge of $pin"}
    if {$quiet} {
        foreach output [dict get $bench plan outputs] {
            set name [node $output]
            need $values [list top_$name bottom_$name] "in an input run of [dict get $bench cell]"
            if {![near_level [dict get $values top_$name] [dict get $values bottom_$name] $vdd]} {
                error "[dict get $bench cell]: $output moves when $pin makes a quiet $direction from [when_text $levels]"
            }
        }
    }
    set end [expr {$stop - $tail}]
    return [dict create \
        energy [expr {-$vdd * ([dict get $values qdd] - [dict get $values still] * $end)}] \
        charge [expr {-([dict get $values qin] - [dict get $values instill] * $end)}]]
}

# a falling input gives its charge back, so its size is what counts
proc chl::char::drawn {direction charge} {
    expr {$direction eq "rise" ? $charge : -$charge}
}

proc chl::char::measure_power {benchvar} {
    upvar 1 $benchvar bench
    variable slews
    set plan [dict get $bench plan]
    set vdd [dict get $bench vdd]
    set quick [expr {[lindex $slews 0] * 1e-9}]
    set charges [dict create]

    # An entry runs from its when, or from each of its starts where the when
    # does not set every level, and takes the greatest energy. A start that
    # two entries share is run once.
    set passive {}
    set done [dict create]
    foreach entry [dict get $plan quiet] {
        set pin [dict get $entry pin]
        set starts [expr {[dict exists $entry starts] ? [dict get $entry starts] : [list [dict get $entry when]]}]
        set result [dict remove $entry starts]
        foreach direction {rise fall} {
            set rows {}
            foreach start $starts {
                set levels [lsort -stride 2 [dict merge $start [list $pin [expr {$direction eq "rise" ? 0 : 1}]]]]
                set row {}
                foreach slew $slews {
                    set key [list $levels $pin $direction $slew]
                    if {![dict exists $done $key]} {
                        set edge [input_edge bench $levels $pin $direction [expr {$slew * 1e-9}] 1]
                        dict set done $key [dict get $edge energy]
                        if {$slew == [lindex $slews 0]} {dict lappend charges $pin,$direction [drawn $direction [dict get $edge charge]]}
                    }
                    lappend row [dict get $done $key]
                }
                lappend rows [list $row]
            }
            dict set result $direction [lindex [slowest $rows] 0]
        }
        lappend passive $result
    }

    # inputs that switch the output draw Miller charge too
    foreach arc [dict get $plan delays] {
        set pin [dict get $arc related]
        dict for {edge starts} [dict get $arc cases] {
            foreach levels $starts {
                set direction [expr {[dict get $levels $pin] ? "fall" : "rise"}]
                set found [input_edge bench $levels $pin $direction $quick 0]
                dict lappend charges $pin,$direction [drawn $direction [dict get $found charge]]
            }
        }
    }
    set capacitance [dict create]
    foreach pin [dict get $plan inputs] {
        foreach direction {rise fall} {
            if {![dict exists $charges $pin,$direction]} {error "no run moves $pin in a $direction"}
            dict set capacitance $pin $direction [expr {[greatest [dict get $charges $pin,$direction]] / $vdd}]
        }
    }
    return [dict create leakage [measure_leakage bench] passive $passive capacitance $capacitance]
}

proc chl::char::measure {cell corner_name group netlist out {limits {}}} {
    variable root
    if {$limits eq {}} {set limits [file join $root signoff chlkgen.limits.toml]}
    if {$group ni {delays constraints power}} {error "unknown group '$group': delays, constraints or power"}
    set corner [::chl::corners::find [::chl::corners::read $limits] $corner_name]
    set folder [file normalize [file join $out $cell $corner_name $group.run]]
    set bench [bench $cell $corner $netlist $folder]
    set start [clock milliseconds]
    try {
        set data [measure_$group bench]
    } finally {
        finish $bench
    }
    set runs 0
    foreach log [glob -nocomplain -directory $folder session*.log] {
        set fd [open $log]
        incr runs [regexp -all -line {^ngspice \d+ -> (tran|op)\M} [read $fd]]
        close $fd
    }
    set data [dict merge [dict create cell $cell corner $corner_name group $group \
        vdd [dict get $corner vdd] temp [dict get $corner temp] \
        runs $runs seconds [expr {([clock milliseconds] - $start) / 1000.0}]] $data]
    write_raw [file join $out $cell $corner_name $group.tcl] $data
    return $data
}

proc chl::char::measure_command {cell corner group netlist out} {
    set data [measure $cell $corner $group $netlist $out]
    puts "$cell $corner $group: [dict get $data runs] runs in [dict get $data seconds] s"
}

chl::main [info script] {CELL CORNER GROUP NETLIST OUT} chl::char::measure_command
