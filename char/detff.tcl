namespace eval chl::char::detff {
    namespace path {::chl::char ::chl::spice}

    # Setup, hold and pulse width all fail at a cliff somewhere in the
    # table: at a slow clock D passes the half-open latch and multiplexer,
    # so push-out stays under 10% until the capture is lost. The table
    # guesses miss by about a first step, so each search runs ten times to
    # bring the bracket, with the guard below, under 5 ps or 30% of the
    # value; nine left one point of the tt tables of chl_detff_x1 short.
    variable searches 10

    # Every value gets 2 ps on top. Plain transients with other time steps,
    # started by earlier clock edges in place of an .ic, put the hold cliff
    # up to 1.2 ps later than these runs, and the cliff alone moved 0.4 ps
    # between steps of 10 ps and 1 ps.
    variable guard 2e-12

    # Setup is judged with 2 ps added to clock-to-Q as well. The same plain
    # transients gave clock-to-Q up to 0.9 ps apart near the limit, and
    # where push-out falls slowly with the offset the guard covers less.
    variable late 2e-12
}

# Dual-edge D flip-flop. Latch H (ah, bh = !ah) is open while CLK is high and
# latch L (al, bl = !al) while CLK is low; the multiplexer gives Q from the
# latch that holds. A start names D, CLK and Q: the holding latch keeps Q and
# the open one shows D.
proc chl::char::detff::plan {drive} {
    set states {}
    foreach {d clock q} {0 0 0  0 0 1  0 1 0  0 1 1  1 0 0  1 0 1  1 1 0  1 1 1} {
        lappend states [dict create D $d CLK $clock Q $q]
    }
    return [dict create \
        inputs {D CLK} \
        outputs {Q} \
        storage {IQH {ah 1 bh 0} IQL {al 1 bl 0}} \
        follow {
            IQH {enable CLK open 1 data D stored Q}
            IQL {enable CLK open 0 data D stored Q}
        } \
        function {Q IQ} \
        group {{ff (IQ,IQN)} {clocked_on CLK clocked_on_also !CLK next_state D}} \
        clocks {CLK} \
        delays {
            {pin Q related CLK type rising_edge sense non_unate
             cases {rise {{D 1 CLK 0 Q 0}} fall {{D 0 CLK 0 Q 1}}}}
            {pin Q related CLK type falling_edge sense non_unate
             cases {rise {{D 1 CLK 1 Q 0}} fall {{D 0 CLK 1 Q 1}}}}
        } \
        flop {data D clock CLK output Q} \
        states $states \
        named {D CLK Q} \
        quiet {
            {pin D when {CLK 1} starts {{CLK 1 Q 0} {CLK 1 Q 1}}}
            {pin D when {CLK 0} starts {{CLK 0 Q 0} {CLK 0 Q 1}}}
            {pin D when {} starts {{CLK 0 Q 0} {CLK 0 Q 1} {CLK 1 Q 0} {CLK 1 Q 1}}}
            {pin CLK when {D 0 Q 0}}
            {pin CLK when {D 1 Q 1}}
        }]
}

# runs

proc chl::char::detff::levels {flop data clock stored} {
    dict create [dict get $flop data] $data [dict get $flop clock] $clock [dict get $flop output] $stored
}

# the clock level before an edge
proc chl::char::detff::before {edge} {expr {$edge eq "rise" ? 0 : 1}}

# One run. The delay runs from the first clock edge of the list to Q's
# crossing in direction, Inf unless Q ends within 10% of VDD of that rail.
# moved is the share of VDD between Q and that rail at the end, and left
# tells whether Q, once within 10% of VDD of the rail, fell out again.
proc chl::char::detff::capture {jobvar flop levels edges settle direction} {
    upvar 1 $jobvar job
    set vdd [dict get $job vdd]
    set output [node [dict get $flop output]]
    set edges [placed $edges]
    set clock [lsearch -inline -index 0 $edges [dict get $flop clock]]
    if {$clock eq {}} {error "a flip-flop run needs an edge of [dict get $flop clock]"}
    lassign $clock pin time edge slew
    set from [format %.12g [expr {$time - [::chl::spice::half_ramp $slew]}]]
    set target [expr {$direction eq "rise" ? $vdd : 0.0}]
    set band [format %.6g [expr {$direction eq "rise" ? 0.9 * $vdd : 0.1 * $vdd}]]
    set values [transient job $levels $edges 1e-15 [expr {[::chl::spice::ramps_end $edges] + $settle}] [list \
        "o50 when v($output)=[expr {$vdd / 2}] $direction=1 td=$from" \
        "back when v($output)=$band [other $direction]=1 td=$from" \
        "last find v($output) at=@end"]]
    need $values last "in a flip-flop run of [dict get $job cell]"
    set delay Inf
    if {[dict exists $values o50] && [near_level [dict get $values last] $target $vdd]} {
        set delay [expr {[dict get $values o50] - $time}]
    }
    return [dict create delay $delay moved [expr {abs([dict get $values last] - $target) / $vdd}] \
        left [dict exists $values back]]
}

# clock-to-Q with D long settled
proc chl::char::detff::reference {jobvar flop edge direction slew} {
    upvar 1 $jobvar job
    set data [expr {$direction eq "rise" ? 1 : 0}]
    set found [capture job $flop [levels $flop $data [before $edge] [expr {!$data}]] \
        [list [list [dict get $flop clock] 0.0 $edge $slew]] 1e-9 $direction]
    if {[dict get $found delay] eq "Inf"} {
        error "[dict get $job cell]: Q does not $direction on a $edge of [dict get $flop clock]"
    }
    return [dict get $found delay]
}

# judgements

# Q takes the level and keeps it within 10% of VDD; a Q that reverses or
# dips after taking it fails outright
proc chl::char::detff::kept_score {found} {
    if {[dict get $found left]} {return Inf}
    retention_score [dict get $found moved]
}

# setup offsets run from D to the clock edge
proc chl::char::detff::setup_score {jobvar flop edge direction dslew cslew reference offset} {
    upvar 1 $jobvar job
    variable late
    set data [expr {$direction eq "rise" ? 1 : 0}]
    set found [capture job $flop [levels $flop [expr {!$data}] [before $edge] [expr {!$data}]] \
        [list [list [dict get $flop data] 0.0 $direction $dslew] \
              [list [dict get $flop clock] $offset $edge $cslew]] \
        [expr {4 * $reference + 0.2e-9}] $direction]
    return [pushout_score [expr {[dict get $found delay] + $late}] $reference]
}

# Hold offsets run from the clock edge to D, and Q switches at the edge to
# the old D. The multiplexer's node then pulls the closing latch towards the
# new D, which gave a later limit at every point tried than a start in which
# Q already shows the old D.
proc chl::char::detff::hold_score {jobvar flop edge direction dslew cslew reference offset} {
    upvar 1 $jobvar job
    set data [expr {$direction eq "rise" ? 0 : 1}]
    set found [capture job $flop [levels $flop $data [before $edge] [expr {!$data}]] \
        [list [list [dict get $flop clock] 0.0 $edge $cslew] \
              [list [dict get $flop data] $offset $direction $dslew]] \
        [expr {4 * $reference + 0.2e-9}] [expr {$data ? "rise" : "fall"}]]
    return [kept_score $found]
}

# A pulse of the clock with D waiting: the first edge gives Q the data from
# the latch that was open, the second hands Q to the latch that was open
# during the pulse, which must have taken the data by then.
proc chl::char::detff::pulse_score {jobvar flop first data cslew reference width} {
    upvar 1 $jobvar job
    set found [capture job $flop [levels $flop $data [before $first] [expr {!$data}]] \
        [list [list [dict get $flop clock] 0.0 $first $cslew] \
              [list [dict get $flop clock] $width [other $first] $cslew]] \
        [expr {4 * $reference + 0.2e-9}] [expr {$data ? "rise" : "fall"}]]
    return [kept_score $found]
}

# table points

proc chl::char::detff::constraint_maker {score flop edge direction slews references i j} {
    set dslew [lindex $slews $i]
    set cslew [lindex $slews $j]
    list [list chl::char::detff::$score job $flop $edge $direction $dslew $cslew [lindex $references $j]] \
        [list $dslew $cslew]
}

proc chl::char::detff::pulse_maker {flop first data slews references i j} {
    set slew [lindex $slews $i]
    list [list chl::char::detff::pulse_score job $flop $first $data $slew [lindex $references $i]] [list $slew $slew]
}

# setup and hold on each edge, both pulses
proc chl::char::detff::constraints {jobvar} {
    upvar 1 $jobvar job
    variable searches
    variable guard
    set flop [dict get $job plan flop]
    set data [dict get $flop data]
    set clock [dict get $flop clock]
    set slews [lmap slew $::chl::char::constraint_slews {expr {$slew * 1e-9}}]
    set axes [list $slews $slews]
    set ramp [expr {2 * [::chl::spice::half_ramp [lindex $slews 0]]}]

    # clock-to-Q by clock edge and Q's direction, at each clock slew
    set references [dict create]
    foreach edge {rise fall} {
        foreach direction {rise fall} {
            dict set references $edge $direction [lmap slew $slews {reference job $flop $edge $direction $slew}]
        }
    }

    # index_1 is the data slew, index_2 the clock's
    set found {}
    foreach edge {rise fall} word {rising falling} {
        set setup [dict create pin $data related $clock type setup_$word]
        set hold [dict create pin $data related $clock type hold_$word]
        foreach direction {rise fall} {
            set pushed [dict get $references $edge $direction]
            set table [search_table \
                [list chl::char::detff::constraint_maker setup_score $flop $edge $direction $slews $pushed] \
                $axes [lindex $pushed 0] $searches]
            dict set setup $direction [lmap row $table {plus $row $guard}]
            set kept [dict get $references $edge [other $direction]]
            set table [search_table \
                [list chl::char::detff::constraint_maker hold_score $flop $edge $direction $slews $kept] \
                $axes 0.0 $searches passing]
            dict set hold $direction [lmap row $table {plus $row $guard}]
        }
        lappend found $setup $hold
    }

    # the high pulse starts on a rise, the low one on a fall; each at the
    # greater of the two data levels
    set pulse [dict create pin $clock related $clock type min_pulse_width]
    foreach first {rise fall} {
        set widths {}
        foreach level {1 0} {
            set delays [dict get $references $first [expr {$level ? "rise" : "fall"}]]
            set table [search_table [list chl::char::detff::pulse_maker $flop $first $level $slews $delays] \
                [list $slews {0}] [expr {[lindex $delays 0] + $ramp}] $searches passing]
            lappend widths [list [lmap row $table {lindex $row 0}]]
        }
        dict set pulse $first [plus [lindex [slowest $widths] 0] $guard]
    }
    lappend found $pulse
    return $found
}
