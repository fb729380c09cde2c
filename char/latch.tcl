namespace eval chl::char::latch {
    namespace path {::chl::char ::chl::spice}

    # most runs of a search
    variable searches 16
}

# D latch, transparent while GATE is high. x is the core's output and y the
# storage inverter's, so a stored 1 has x low and y high.
proc chl::char::latch::plan {drive} {
    set states {}
    foreach {d gate q} {0 0 0  0 0 1  0 1 0  1 0 0  1 0 1  1 1 1} {
        lappend states [dict create D $d GATE $gate Q $q]
    }
    return [dict create \
        inputs {D GATE} \
        outputs {Q} \
        storage {Q {x 0 y 1}} \
        function {Q IQ} \
        group {{latch (IQ,IQN)} {data_in D enable GATE}} \
        clocks {GATE} \
        delays {
            {pin Q related D type combinational sense positive_unate
             cases {rise {{D 0 GATE 1}} fall {{D 1 GATE 1}}}}
            {pin Q related GATE type rising_edge sense non_unate
             cases {rise {{D 1 GATE 0 Q 0}} fall {{D 0 GATE 0 Q 1}}}}
        } \
        latch {data D enable GATE open 1 output Q} \
        states $states \
        quiet {
            {pin D when {GATE 0 Q 1}}
            {pin D when {GATE 0 Q 0}}
            {pin GATE when {D 0 Q 0}}
            {pin GATE when {D 1 Q 1}}
        }]
}

# runs

proc chl::char::latch::levels {latch data enable stored} {
    set levels [dict create [dict get $latch data] $data [dict get $latch enable] $enable]
    if {$stored ne {}} {dict set levels [dict get $latch output] $stored}
    return $levels
}

# output crossing, Inf unless it ends at the rail
proc chl::char::latch::crossing_time {jobvar levels edges load settle output direction} {
    upvar 1 $jobvar job
    set vdd [dict get $job vdd]
    set edges [placed $edges]
    set values [transient job $levels $edges $load [expr {[::chl::spice::ramps_end $edges] + $settle}] [list \
        "o50 when v([node $output])=[expr {$vdd / 2}] $direction=1" \
        "last find v([node $output]) at=@end"]]
    need $values last "at the end of a constraint run of [dict get $job cell]"
    set target [expr {$direction eq "rise" ? $vdd : 0.0}]
    if {![near_level [dict get $values last] $target $vdd] || ![dict exists $values o50]} {
        return [list Inf $edges]
    }
    return [list [dict get $values o50] $edges]
}

# judgements

# setup offsets run from data to the closing edge
proc chl::char::latch::setup_score {jobvar latch direction dslew eslew reference offset} {
    upvar 1 $jobvar job
    set open [dict get $latch open]
    set data [expr {$direction eq "rise" ? 0 : 1}]
    set closing [expr {$open ? "fall" : "rise"}]
    lassign [crossing_time job [levels $latch $data $open {}] \
        [list [list [dict get $latch data] 0.0 $direction $dslew] \
              [list [dict get $latch enable] $offset $closing $eslew]] \
        1e-15 [expr {4 * $reference + 0.2e-9}] [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {return Inf}
    return [pushout_score [expr {$time - [lindex $edges 0 1]}] $reference]
}

proc chl::char::latch::data_delay {jobvar latch direction dslew} {
    upvar 1 $jobvar job
    set data [expr {$direction eq "rise" ? 0 : 1}]
    lassign [crossing_time job [levels $latch $data [dict get $latch open] {}] \
        [list [list [dict get $latch data] 0.0 $direction $dslew]] \
        1e-15 1e-9 [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {error "[dict get $job cell]: the open latch does not pass a $direction of [dict get $latch data]"}
    return [expr {$time - [lindex $edges 0 1]}]
}

# hold offsets run from the closing edge to data
proc chl::char::latch::hold_score {jobvar latch direction dslew eslew settle offset} {
    upvar 1 $jobvar job
    set vdd [dict get $job vdd]
    set open [dict get $latch open]
    set data [expr {$direction eq "rise" ? 0 : 1}]
    set closing [expr {$open ? "fall" : "rise"}]
    set output [node [dict get $latch output]]
    set edges [placed [list \
        [list [dict get $latch enable] 0.0 $closing $eslew] \
        [list [dict get $latch data] $offset $direction $dslew]]]
    set from [expr {[lindex $edges 0 1] - [::chl::spice::half_ramp $eslew]}]
    set extreme [expr {$data ? "min" : "max"}]
    set values [transient job [levels $latch $data $open {}] $edges 1e-15 \
        [expr {[::chl::spice::ramps_end $edges] + $settle}] [list "peak $extreme v($output) from=$from to=@end"]]
    need $values peak "in a hold run of [dict get $job cell]"
    set moved [expr {$data ? ($vdd - [dict get $values peak]) / $vdd : [dict get $values peak] / $vdd}]
    return [retention_score $moved]
}

# open pulse, data waiting
proc chl::char::latch::pulse_score {jobvar latch data eslew reference width} {
    upvar 1 $jobvar job
    set open [dict get $latch open]
    set opening [expr {$open ? "rise" : "fall"}]
    set direction [expr {$data ? "rise" : "fall"}]
    set edges [list [list [dict get $latch enable] 0.0 $opening $eslew]]
    if {$width ne "Inf"} {lappend edges [list [dict get $latch enable] $width [other $opening] $eslew]}
    lassign [crossing_time job [levels $latch $data [expr {!$open}] [expr {!$data}]] \
        $edges 1e-15 [expr {4 * $reference + 0.2e-9}] [dict get $latch output] $direction] time edges
    if {$time eq "Inf"} {return Inf}
    set delay [expr {$time - [lindex $edges 0 1]}]
    if {$width eq "Inf"} {return $delay}
    return [pushout_score $delay $reference]
}

# table points

proc chl::char::latch::setup_maker {latch direction slews references i j} {
    set dslew [lindex $slews $i]
    set eslew [lindex $slews $j]
    list [list chl::char::latch::setup_score job $latch $direction $dslew $eslew [lindex $references $i]] \
        [list $dslew $eslew]
}

proc chl::char::latch::hold_maker {latch direction slews references i j} {
    set dslew [lindex $slews $i]
    set eslew [lindex $slews $j]
    set settle [expr {4 * [lindex $references $i] + 0.2e-9}]
    list [list chl::char::latch::hold_score job $latch $direction $dslew $eslew $settle] [list $dslew $eslew]
}

proc chl::char::latch::pulse_maker {latch data slews references i j} {
    set slew [lindex $slews $i]
    list [list chl::char::latch::pulse_score job $latch $data $slew [lindex $references $i]] [list $slew $slew]
}

# setup, hold and pulse
proc chl::char::latch::constraints {jobvar} {
    upvar 1 $jobvar job
    variable searches
    set latch [dict get $job plan latch]
    set slews [lmap slew $::chl::char::constraint_slews {expr {$slew * 1e-9}}]
    set axes [list $slews $slews]
    set closing [expr {[dict get $latch open] ? "falling" : "rising"}]

    # index_1 is the data slew
    set setup [dict create pin [dict get $latch data] related [dict get $latch enable] type setup_$closing]
    set hold [dict create pin [dict get $latch data] related [dict get $latch enable] type hold_$closing]
    foreach direction {rise fall} {
        set references [lmap slew $slews {data_delay job $latch $direction $slew}]
        dict set setup $direction [search_table [list chl::char::latch::setup_maker $latch $direction $slews $references] \
            $axes [lindex $references 0] $searches crossing 0.0]
        dict set hold $direction [search_table [list chl::char::latch::hold_maker $latch $direction $slews $references] \
            $axes 0.0 $searches crossing 0.0]
    }

    # the greater of the two data levels
    set opening [expr {[dict get $latch open] ? "rise" : "fall"}]
    set widths {}
    foreach data {1 0} {
        set references [lmap slew $slews {pulse_score job $latch $data $slew 1e-9 Inf}]
        set first [expr {[lindex $references 0] + 2 * [::chl::spice::half_ramp [lindex $slews 0]]}]
        set table [search_table [list chl::char::latch::pulse_maker $latch $data $slews $references] \
            [list $slews {0}] $first $searches crossing 0.0]
        lappend widths [lmap row $table {lindex $row 0}]
    }
    set pulse [dict create pin [dict get $latch enable] related [dict get $latch enable] type min_pulse_width]
    dict set pulse $opening [lindex [slowest [lmap row $widths {list $row}]] 0]
    return [list $setup $hold $pulse]
}
