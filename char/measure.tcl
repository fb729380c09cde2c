#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval chl::char {
    # start of the first edge
    variable lead 10e-12
    # measures end this much early
    variable tail 1e-13
}

# a job: one cell at one corner, a session per stored state

proc chl::char::job {cell corner netlist folder} {
    set plan [plan $cell]
    set ports [ports $netlist $cell]
    set pins [concat [dict get $plan inputs] [dict get $plan outputs] VDD VSS]
    foreach pin $pins {
        if {$pin ni $ports} {error "netlist $netlist: $cell has no port $pin"}
    }
    foreach port $ports {
        if {$port ni $pins} {error "netlist $netlist: $cell has the port $port, which its plan does not drive"}
    }
    file delete -force $folder
    ::chl::spice::prepare $folder
    return [dict create cell $cell family [family $cell] corner $corner netlist [file normalize $netlist] \
        folder $folder plan $plan ports $ports vdd [dict get $corner vdd] sessions {}]
}

# .ic lines of a stored state
proc chl::char::held {job stored} {
    set lines {}
    set vdd [dict get $job vdd]
    dict for {name value} $stored {
        if {![dict exists $job plan storage $name]} {
            error "[dict get $job cell]: $name stores nothing, so it has no level to hold"
        }
        dict for {node level} [dict get $job plan storage $name] {
            if {!$value} {set level [expr {1 - $level}]}
            lappend lines ".ic v(xdut.$node)=[expr {$level * $vdd}]"
        }
    }
    return $lines
}

# Latches of a plan's follow take their level from a start: an open one
# shows its data and a closed one the stored level. A start never sets them
# itself, so the open latch's .ic agrees with its input and no run opens with
# a glitch.
proc chl::char::completed {plan levels} {
    if {![dict exists $plan follow]} {return $levels}
    dict for {name latch} [dict get $plan follow] {
        if {[dict exists $levels $name]} {
            error "$name follows [dict get $latch data] or [dict get $latch stored], so it takes no level of its own"
        }
        set enable [dict get $latch enable]
        if {![dict exists $levels $enable]} {error "no level of $enable, which opens and closes $name"}
        set open [expr {[dict get $levels $enable] == [dict get $latch open]}]
        set source [dict get $latch [expr {$open ? "data" : "stored"}]]
        if {![dict exists $levels $source]} {
            error "$name shows $source while $enable is [dict get $levels $enable], and no level of $source is given"
        }
        dict set levels $name [dict get $levels $source]
    }
    return $levels
}

# stored levels that followers hold
proc chl::char::held_names {plan} {
    if {![dict exists $plan follow]} return
    lsort -unique [lmap latch [dict values [dict get $plan follow]] {dict get $latch stored}]
}

# ngspice ignores an .ic or .nodeset on a net that the netlist lacks, with
# only a warning, so a renamed storage net would start every run wrong
proc chl::char::check_nodes {job names} {
    set nets {}
    foreach line [dict get [chl::subckt [dict get $job netlist] [dict get $job cell]] lines] {
        foreach word [lrange $line 1 end] {
            if {[string first = $word] < 0} {lappend nets [string tolower $word]}
        }
    }
    foreach name $names {
        if {![dict exists $job plan storage $name]} continue
        foreach node [dict keys [dict get $job plan storage $name]] {
            if {[string tolower $node] ni $nets} {
                error "netlist [dict get $job netlist]: [dict get $job cell] has no net $node, which holds $name"
            }
        }
    }
}

proc chl::char::session {jobvar stored} {
    upvar 1 $jobvar job
    set key [lsort -stride 2 $stored]
    if {[dict exists $job sessions $key]} {return [dict get $job sessions $key]}
    check_nodes $job [dict keys $key]
    set plan [dict get $job plan]
    set lines [list "* [dict get $job cell] at [dict get $job corner name]"]
    lappend lines [::chl::spice::header [dict get $job corner]]
    lappend lines ".include \"[dict get $job netlist]\""
    lappend lines {*}[::chl::spice::fixture [dict get $job cell] [dict get $job ports] \
        [dict get $plan inputs] [dict get $plan outputs] [dict get $job vdd] 1f]
    lappend lines {*}[held $job $key]
    lappend lines ".option $::chl::spice::options"
    set session [::chl::spice::open_session [dict get $job folder] [join $lines \n]]
    dict set job sessions $key $session
    return $session
}

proc chl::char::finish {job} {
    foreach session [dict values [dict get $job sessions]] {
        ::chl::spice::close_session $session
    }
}

# One transient. levels gives every input's level at 0 and the level of a
# stored node that the inputs do not set. Edges are {pin time direction
# slew}, at 50% and in seconds.
proc chl::char::transient {jobvar levels edges load stop measures} {
    upvar 1 $jobvar job
    variable tail
    set plan [dict get $job plan]
    set levels [completed $plan $levels]
    set stored [dict create]
    foreach name [dict keys [dict get $plan storage]] {
        if {[dict exists $levels $name]} {dict set stored $name [dict get $levels $name]}
    }
    foreach name [dict keys $levels] {
        if {$name ni [dict get $plan inputs] && ![dict exists $stored $name] && $name ni [held_names $plan]} {
            error "[dict get $job cell]: $name stores nothing, so it has no level to hold"
        }
    }
    set session [session job $stored]
    set commands [::chl::spice::sources [dict get $plan inputs] $levels $edges [dict get $job vdd]]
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

# within 10% of VDD
proc chl::char::near_level {volts level vdd} {
    expr {abs($volts - $level) <= 0.1 * $vdd}
}

proc chl::char::other {direction} {expr {$direction eq "rise" ? "fall" : "rise"}}

# delay tables

# one point of an arc, in s and J
proc chl::char::delay_point {jobvar arc edge levels slew load settle} {
    upvar 1 $jobvar job
    variable lead
    variable tail
    set vdd [dict get $job vdd]
    set output [node [dict get $arc pin]]
    set related [dict get $arc related]
    set direction [expr {[dict get $levels $related] ? "fall" : "rise"}]
    set half [::chl::spice::half_ramp $slew]
    set time [expr {$lead + $half}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [expr {$edge eq "rise" ? "o20 when v($output)=$low rise=1" : "o80 when v($output)=$high fall=1"}]
    set second [expr {$edge eq "rise" ? "o80 when v($output)=$high rise=1" : "o20 when v($output)=$low fall=1"}]
    set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set target [expr {$edge eq "rise" ? $vdd : 0.0}]
    for {set tries 0} {$tries < 4} {incr tries} {
        set stop [expr {$time + $half + $settle}]
        set values [transient job $levels [list [list $related $time $direction $slew]] $load $stop [list \
            "o50 when v($output)=[expr {$vdd / 2}] $edge=1" $first $second \
            "first find v($output) at=[expr {$lead / 2}]" "last find v($output) at=@end" \
            "qdd integ i(vvdd) from=0 to=@end" "idd find i(vvdd) at=@end" "still find i(vvdd) at=[expr {$lead / 2}]"]]
        need $values {first last qdd idd still} "in a delay run of [dict get $job cell]"
        if {![near_level [dict get $values first] $start $vdd]} {
            error "[dict get $job cell]: $output starts at [dict get $values first] V before the $related edge, not at $start V"
        }
        if {[settled $values $target $vdd]} break
        set settle [expr {$settle * 2}]
    }
    if {$tries == 4} {error "[dict get $job cell]: $output never settles after the $related edge"}
    need $values {o50 o20 o80} "in a delay run of [dict get $job cell]"
    set end [expr {$stop - $tail}]

    # leakage is the current before the edge, and the load takes C dV from
    # VDD while it rises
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
# supply current. The storage inverter goes on switching after the output
# has crossed, and a tail of 1 uA holds about 0.1 fJ.
proc chl::char::settled {values target vdd} {
    expr {abs([dict get $values last] - $target) < 0.01 * $vdd
          && abs([dict get $values idd] - [dict get $values still]) < 1e-6}
}

# The settling time of the next point, from the trend of delay plus slew
# along the row. The first step assumes 20 kohm of drive.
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

proc chl::char::delay_table {jobvar arc edge levels} {
    upvar 1 $jobvar job
    variable slews
    variable loads
    set tables [dict create delay {} transition {} energy {}]
    set farads [lmap load $loads {expr {$load * 1e-12}}]
    foreach slew $slews {
        set rows [dict create delay {} transition {} energy {}]
        set trend {}
        for {set at 0} {$at < [llength $farads]} {incr at} {
            set point [delay_point job $arc $edge $levels [expr {$slew * 1e-9}] [lindex $farads $at] \
                [settle_for $trend $farads $at]]
            dict for {kind value} $point {dict lappend rows $kind $value}
            lappend trend [list [dict get $point delay] [dict get $point transition]]
        }
        dict for {kind row} $rows {dict lappend tables $kind $row}
    }
    return $tables
}

# when against the starts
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

proc chl::char::measure_delays {jobvar} {
    upvar 1 $jobvar job
    foreach arc [dict get $job plan delays] {
        check_when $arc
        if {[dict exists $arc power_from]} {
            dict for {edge levels} [dict get $arc power_from] {start_index [dict get $arc cases $edge] $levels}
        }
    }
    set arcs {}
    foreach arc [dict get $job plan delays] {
        set result [dict remove $arc cases power_from]
        dict for {edge starts} [dict get $arc cases] {
            set found {}
            foreach levels $starts {lappend found [delay_table job $arc $edge $levels]}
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

# start by its levels
proc chl::char::start_index {starts levels} {
    set at 0
    foreach start $starts {
        if {[lsort -stride 2 $start] eq [lsort -stride 2 $levels]} {return $at}
        incr at
    }
    error "the energy is asked of [when_text $levels], which is none of the starts [join [lmap start $starts {when_text $start}] {, }]"
}

# constraint runs

proc chl::char::placed {edges} {
    variable lead
    ::chl::spice::placed $edges $lead
}

# push-out past the limit
proc chl::char::pushout_score {delay reference} {
    variable pushout
    if {$delay eq "Inf"} {return Inf}
    if {$reference <= 0} {error "a reference delay of $reference s"}
    expr {($delay - $reference) / $reference - $pushout}
}

# each value with a guard added
proc chl::char::plus {values guard} {
    lmap value $values {expr {$value + $guard}}
}

# movement past the limit
proc chl::char::retention_score {moved} {
    variable retention
    expr {$moved - $retention}
}

proc chl::char::measure_constraints {jobvar} {
    upvar 1 $jobvar job
    set family [dict get $job family]
    if {[info commands ::chl::char::${family}::constraints] eq {}} {
        error "[dict get $job cell]: the family $family has no constraints procedure"
    }
    dict create constraints [${family}::constraints job]
}

# searches

# evaluate takes an offset and returns a score, which is at most 0 where the
# cell works and Inf where it fails outright. A larger offset is easier. The
# search brackets from the guess and then halves, since a latch that resolves
# or not makes the score jump. It returns the offset where the score crosses
# 0, interpolated between the closest failing and the closest passing offset,
# or the passing one where the failing score is Inf. With answer "passing"
# it returns the closest passing offset, which was simulated and met the
# limit.
#
# Without a guard the search spends exactly count evaluations. Given the
# guard that its caller adds to the answer, it ends as soon as the bracket
# is narrow, and count is the most it may spend.
proc chl::char::search {evaluate guess step count {answer crossing} {guard {}}} {
    if {$answer ni {crossing passing}} {error "a search answers with the crossing or the passing offset, not '$answer'"}
    if {$count < 2} {error "a search needs at least two evaluations"}
    if {$step <= 0} {error "a search step must be positive"}
    if {$guard ne {} && (![string is double -strict $guard] || $guard < 0)} {error "a guard of '$guard' s"}
    set tried {}
    set x $guess
    for {set i 0} {$i < $count} {incr i} {
        set score [uplevel 1 [list {*}$evaluate $x]]
        if {![string is double -strict $score] || [string match -nocase *nan* $score]} {
            error "an evaluation at $x gave '$score', which is no score"
        }
        lappend tried [list $x $score]
        lassign [bracket $tried] fail pass
        if {$pass eq {}} {
            set x [expr {[lindex $fail 0] + $step}]
            set step [expr {$step * 2}]
        } elseif {$fail eq {}} {
            set x [expr {[lindex $pass 0] - $step}]
            set step [expr {$step * 2}]
        } elseif {$guard ne {} && [narrow $fail $pass $answer $guard]} {
            break
        } else {
            set x [expr {([lindex $fail 0] + [lindex $pass 0]) / 2.0}]
        }
    }
    lassign [bracket $tried] fail pass
    if {$pass eq {}} {error "the search found no working offset in $count runs, the last at [lindex $tried end 0]"}
    if {$fail eq {}} {error "the search found no failing offset in $count runs, the last at [lindex $tried end 0]"}
    if {$guard ne {} && ![narrow $fail $pass $answer $guard]} {
        set widest [widest [expr {[found $fail $pass $answer] + $guard}] $guard]
        error "the search left a bracket from [lindex $fail 0] to [lindex $pass 0] after $count runs, wider than [format %.3g $widest] s"
    }
    found $fail $pass $answer
}

proc chl::char::found {fail pass answer} {
    lassign $fail low low_score
    lassign $pass high high_score
    if {$low_score eq "Inf" || $answer eq "passing"} {return $high}
    return [crossing $low $low_score $high $high_score]
}

# A written value may stray from a second simulation by its bound. The
# bracket takes at most half of what the guard leaves of it, and the other
# half is left to runs of other lengths and time steps.
proc chl::char::widest {written guard} {
    expr {([bound $written] - $guard) / 2.0}
}

proc chl::char::narrow {fail pass answer guard} {
    set written [expr {[found $fail $pass $answer] + $guard}]
    expr {[lindex $pass 0] - [lindex $fail 0] <= [widest $written $guard]}
}

# closest fail and pass
proc chl::char::bracket {tried} {
    set fail {}
    foreach entry $tried {
        if {[lindex $entry 1] > 0 && ($fail eq {} || [lindex $entry 0] > [lindex $fail 0])} {
            set fail $entry
        }
    }
    set pass {}
    foreach entry $tried {
        lassign $entry x score
        if {$score > 0 || ($fail ne {} && $x <= [lindex $fail 0])} continue
        if {$pass eq {} || $x < [lindex $pass 0]} {set pass $entry}
    }
    return [list $fail $pass]
}

proc chl::char::crossing {low low_score high high_score} {
    return [expr {$low + ($high - $low) * $low_score / double($low_score - $high_score)}]
}

# first step of a search
proc chl::char::first_step {guess slews} {
    expr {max(10e-12, 0.1 * (abs($guess) + [::chl::spice::half_ramp [tcl::mathop::+ {*}$slews]]))}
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
proc chl::char::search_table {maker axes first count {answer crossing} {guard {}}} {
    lassign $axes rows columns
    set points [dict create]
    for {set i 0} {$i < [llength $rows]} {incr i} {
        for {set j 0} {$j < [llength $columns]} {incr j} {
            lassign [guess_at $points $axes $i $j $first] guess share
            lassign [uplevel 1 [list {*}$maker $i $j]] evaluate slews
            dict set points [list $i $j] [uplevel 1 [list chl::char::search $evaluate $guess \
                [first_step $guess $slews] [expr {$share * $count}] $answer $guard]]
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

# leakage, input energy and capacitance

proc chl::char::when_text {levels} {
    join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] &
}

proc chl::char::measure_leakage {jobvar} {
    upvar 1 $jobvar job
    set plan [dict get $job plan]
    set vdd [dict get $job vdd]
    set lines [list "* [dict get $job cell] leakage at [dict get $job corner name]"]
    lappend lines [::chl::spice::header [dict get $job corner]]
    lappend lines ".include \"[dict get $job netlist]\""
    set states [dict get $plan states]
    set prints {}
    set k 0
    foreach state $states {
        set nodes [lmap port [dict get $job ports] {expr {"[node $port]$k"}}]
        lappend lines "xs$k [join $nodes] [dict get $job cell]"
        lappend lines "vvdd$k vdd$k 0 $vdd" "vvss$k vss$k 0 0"
        foreach pin [dict get $plan inputs] {
            lappend lines "v[node $pin]$k [node $pin]$k 0 [expr {[dict get $state $pin] * $vdd}]"
        }
        set held [completed $plan $state]
        dict for {name nodes} [dict get $plan storage] {
            if {![dict exists $held $name]} {error "the leakage state [when_text $state] gives $name no level"}
            dict for {inner level} $nodes {
                if {![dict get $held $name]} {set level [expr {1 - $level}]}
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
    check_nodes $job [dict keys [dict get $plan storage]]
    set session [::chl::spice::open_session [dict get $job folder] [join $lines \n]]
    set output [::chl::spice::ask $session [concat op $prints]]
    ::chl::spice::check $session $output "in the leakage operating point"
    ::chl::spice::close_session $session
    set values [::chl::spice::values $output]
    set found {}
    set k 0
    foreach state $states {
        need $values leak$k "in the leakage operating point of [dict get $job cell]"
        foreach output [dict get $plan outputs] {
            set volts [dict get $values out${k}_[node $output]]
            if {![near_level $volts [expr {[dict get $state $output] * $vdd}] $vdd]} {
                error "[dict get $job cell]: the state [when_text $state] is not held at the operating point ($output at $volts V)"
            }
        }
        lappend found [list $state [dict get $values leak$k]]
        incr k
    }
    return $found
}

# input edge, energy and charge
proc chl::char::input_edge {jobvar levels pin direction slew quiet} {
    upvar 1 $jobvar job
    variable lead
    variable tail
    set vdd [dict get $job vdd]
    set half [::chl::spice::half_ramp $slew]
    set time [expr {$lead + $half}]
    set source v[node $pin]
    set measures [list "qdd integ i(vvdd) from=0 to=@end" "idd find i(vvdd) at=@end" \
        "still find i(vvdd) at=[expr {$lead / 2}]" \
        "qin integ i($source) from=0 to=@end" "iin find i($source) at=@end" \
        "instill find i($source) at=[expr {$lead / 2}]"]
    foreach output [dict get $job plan outputs] {
        lappend measures "top_[node $output] max v([node $output]) from=0 to=@end" \
            "bottom_[node $output] min v([node $output]) from=0 to=@end"
    }
    set settle 1e-9
    for {set tries 0} {$tries < 4} {incr tries} {
        set stop [expr {$time + $half + $settle}]
        set values [transient job $levels [list [list $pin $time $direction $slew]] 1e-15 $stop $measures]
        need $values {qdd idd still qin iin instill} "in an input run of [dict get $job cell]"
        if {abs([dict get $values idd] - [dict get $values still]) < 1e-6
                && abs([dict get $values iin] - [dict get $values instill]) < 1e-6} break
        set settle [expr {$settle * 2}]
    }
    if {$tries == 4} {error "[dict get $job cell]: the currents never settle after an edge of $pin"}
    if {$quiet} {
        foreach output [dict get $job plan outputs] {
            set name [node $output]
            need $values [list top_$name bottom_$name] "in an input run of [dict get $job cell]"
            if {![near_level [dict get $values top_$name] [dict get $values bottom_$name] $vdd]} {
                error "[dict get $job cell]: $output moves when $pin makes a quiet $direction from [when_text $levels]"
            }
        }
    }
    set end [expr {$stop - $tail}]
    return [dict create \
        energy [expr {-$vdd * ([dict get $values qdd] - [dict get $values still] * $end)}] \
        charge [expr {-([dict get $values qin] - [dict get $values instill] * $end)}]]
}

# when against the starts
proc chl::char::check_starts {pin when starts} {
    foreach start $starts {
        dict for {name level} $when {
            if {![dict exists $start $name] || [dict get $start $name] ne $level} {
                error "the quiet energy of $pin with when [when_text $when] starts from [when_text $start]"
            }
        }
    }
}

# charge drawn on either edge
proc chl::char::drawn {direction charge} {
    expr {$direction eq "rise" ? $charge : -$charge}
}

proc chl::char::measure_power {jobvar} {
    upvar 1 $jobvar job
    variable slews
    set plan [dict get $job plan]
    set vdd [dict get $job vdd]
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
        check_starts $pin [dict get $entry when] $starts
        set result [dict remove $entry starts]
        foreach direction {rise fall} {
            set rows {}
            foreach start $starts {
                set levels [lsort -stride 2 [dict merge $start [list $pin [expr {$direction eq "rise" ? 0 : 1}]]]]
                set row {}
                foreach slew $slews {
                    set key [list $levels $pin $direction $slew]
                    if {![dict exists $done $key]} {
                        set edge [input_edge job $levels $pin $direction [expr {$slew * 1e-9}] 1]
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
                set found [input_edge job $levels $pin $direction $quick 0]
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
    return [dict create leakage [measure_leakage job] passive $passive capacitance $capacitance]
}

proc chl::char::measure {cell corner_name group netlist out {limits {}}} {
    if {$limits eq {}} {set limits [file join $::chl::root signoff chlkgen.limits.toml]}
    if {$group ni {delays constraints power}} {error "unknown group '$group': delays, constraints or power"}
    set corner [::chl::corners::find [::chl::corners::read $limits] $corner_name]
    set folder [file normalize [file join $out $cell $corner_name $group.run]]
    set job [job $cell $corner $netlist $folder]
    set start [clock milliseconds]
    try {
        set data [measure_$group job]
    } finally {
        finish $job
    }
    set runs 0
    foreach log [glob -nocomplain -directory $folder session*.log] {
        incr runs [regexp -all -line {^ngspice \d+ -> (tran|op)\M} [chl::read_file $log]]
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
