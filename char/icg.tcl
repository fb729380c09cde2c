namespace eval chl::char::icg {
    namespace path {::chl::char ::chl::spice}

    # most runs of a search
    variable searches 16

    # A disabling GATE edge fails at a cliff, so a search takes the closest
    # offset that passed. The cliff moves by a fraction of a ps in runs of
    # another length, such as the icg_gate bench's, so 1 ps is added. It
    # stays well inside the 5 ps by which that bench shortens a value.
    variable guard 1e-12

    # GCLK drives a clock net, so the high pulse of CLK is judged with the
    # middle load of the delay index on GCLK. The full pulse takes longer as
    # the load grows, and the 1 fF of the other runs would understate it.
    variable pulse_load [expr {[lindex $::chl::char::loads 3] * 1e-12}]
}

# Integrated clock gate, GCLK = CLK & int_GATE, with int_GATE latched while
# CLK is low. int_GATE is the core's y, so an enabled gate has x low and y
# high. A start with CLK low holds no level, because the open latch sets
# int_GATE from GATE. The arc has no when, so its fall is timed at both
# levels of GATE, but its energy is that of an enabled cycle: with GATE low
# the latch also opens to the new level, which is GATE's doing.
proc chl::char::icg::plan {drive} {
    set states {}
    foreach {clock gate stored} {0 0 0  0 1 1  1 0 0  1 0 1  1 1 0  1 1 1} {
        lappend states [dict create CLK $clock GATE $gate int_GATE $stored GCLK [expr {$clock && $stored}]]
    }
    return [dict create \
        inputs {CLK GATE} \
        outputs {GCLK} \
        internal {int_GATE} \
        storage {int_GATE {x 0 y 1}} \
        function {} \
        state_function {GCLK {CLK * int_GATE}} \
        group {{statetable ("CLK GATE", "int_GATE")} {table {L L : - : L, L H : - : H, H - : - : N}}} \
        attributes {
            cell {clock_gating_integrated_cell {"latch_posedge"}}
            CLK {clock_gate_clock_pin true}
            GATE {clock_gate_enable_pin true}
            GCLK {clock_gate_out_pin true}
        } \
        clocks {CLK} \
        delays {
            {pin GCLK related CLK type combinational sense positive_unate
             cases {rise {{CLK 0 GATE 1}} fall {{CLK 1 GATE 1 int_GATE 1} {CLK 1 GATE 0 int_GATE 1}}}
             power_from {fall {CLK 1 GATE 1 int_GATE 1}}}
        } \
        gate {clock CLK enable GATE output GCLK stored int_GATE} \
        states $states \
        named {CLK GATE GCLK} \
        quiet {
            {pin GATE when {CLK 0}}
            {pin GATE when {CLK 1} starts {{CLK 1 int_GATE 0} {CLK 1 int_GATE 1}}}
            {pin GATE when {} starts {{CLK 0} {CLK 1 int_GATE 0} {CLK 1 int_GATE 1}}}
            {pin CLK when {GATE 0} starts {{GATE 0 int_GATE 0}}}
        }]
}

# runs

# One run from the clock low, or high with a stored level. The delay runs
# from the clock's first rise to the output's, Inf where there is none, and
# the peak is a fraction of VDD from the start of that rise on.
proc chl::char::icg::gate_run {jobvar gate levels edges settle {load 1e-15}} {
    upvar 1 $jobvar job
    set vdd [dict get $job vdd]
    set output [node [dict get $gate output]]
    set edges [placed $edges]
    set rise [lsearch -inline -index 0 -all $edges [dict get $gate clock]]
    set rise [lsearch -inline -index 2 $rise rise]
    if {$rise eq {}} {error "a clock-gate run needs a rise of [dict get $gate clock]"}
    lassign $rise pin time direction slew
    set from [format %.12g [expr {$time - [::chl::spice::half_ramp $slew]}]]
    set values [transient job $levels $edges $load [expr {[::chl::spice::ramps_end $edges] + $settle}] [list \
        "o50 when v($output)=[expr {$vdd / 2}] rise=1 td=$from" \
        "peak max v($output) from=$from to=@end"]]
    need $values peak "in a clock-gate run of [dict get $job cell]"
    set delay [expr {[dict exists $values o50] ? [dict get $values o50] - $time : "Inf"}]
    return [list $delay [expr {[dict get $values peak] / $vdd}]]
}

proc chl::char::icg::reference {jobvar gate slew {load 1e-15}} {
    upvar 1 $jobvar job
    set clock [dict get $gate clock]
    lassign [gate_run job $gate [dict create $clock 0 [dict get $gate enable] 1] \
        [list [list $clock 0.0 rise $slew]] 1e-9 $load] delay peak
    if {$delay eq "Inf" || [retention_score [expr {1.0 - $peak}]] > 0} {
        error "[dict get $job cell]: the enabled gate gives no full pulse on a rise of $clock"
    }
    return $delay
}

# judgements

# full pulse: 90% of VDD and 10% push-out, the worse taken
proc chl::char::icg::full_score {delay peak reference} {
    if {$delay eq "Inf"} {return Inf}
    expr {max([pushout_score $delay $reference], [retention_score [expr {1.0 - $peak}]])}
}

# a rise before the clock or a fall after it enables
proc chl::char::icg::enabling {kind direction} {
    expr {($kind eq "setup") == ($direction eq "rise")}
}

# setup offsets run from the enable to the clock, hold offsets back
proc chl::char::icg::gate_score {jobvar gate kind direction eslew cslew reference offset} {
    upvar 1 $jobvar job
    set clock [list [dict get $gate clock] 0.0 rise $cslew]
    set enable [list [dict get $gate enable] 0.0 $direction $eslew]
    if {$kind eq "setup"} {lset clock 1 $offset} else {lset enable 1 $offset}
    set levels [dict create [dict get $gate clock] 0 [dict get $gate enable] [expr {$direction eq "rise" ? 0 : 1}]]
    lassign [gate_run job $gate $levels [list $enable $clock] [expr {4 * $reference + 0.2e-9}]] delay peak
    if {[enabling $kind $direction]} {return [full_score $delay $peak $reference]}
    return [retention_score $peak]
}

# high pulse, enabled, into the pulse load
proc chl::char::icg::high_pulse_score {jobvar gate slew reference width} {
    upvar 1 $jobvar job
    variable pulse_load
    set clock [dict get $gate clock]
    lassign [gate_run job $gate [dict create $clock 0 [dict get $gate enable] 1] \
        [list [list $clock 0.0 rise $slew] [list $clock $width fall $slew]] \
        [expr {4 * $reference + 0.2e-9}] $pulse_load] delay peak
    return [full_score $delay $peak $reference]
}

# low pulse, the other enable level stored
proc chl::char::icg::low_pulse_score {jobvar gate level slew reference width} {
    upvar 1 $jobvar job
    set clock [dict get $gate clock]
    set levels [dict create $clock 1 [dict get $gate enable] $level [dict get $gate stored] [expr {!$level}]]
    lassign [gate_run job $gate $levels [list [list $clock 0.0 fall $slew] [list $clock $width rise $slew]] \
        [expr {4 * $reference + 0.2e-9}]] delay peak
    if {$level} {return [full_score $delay $peak $reference]}
    return [retention_score $peak]
}

# table points

proc chl::char::icg::gate_maker {gate kind direction slews references i j} {
    set eslew [lindex $slews $i]
    set cslew [lindex $slews $j]
    list [list chl::char::icg::gate_score job $gate $kind $direction $eslew $cslew [lindex $references $j]] \
        [list $eslew $cslew]
}

proc chl::char::icg::pulse_maker {score slews references i j} {
    set slew [lindex $slews $i]
    list [list {*}$score $slew [lindex $references $i]] [list $slew $slew]
}

# setup, hold and pulses
proc chl::char::icg::constraints {jobvar} {
    upvar 1 $jobvar job
    variable searches
    variable guard
    variable pulse_load
    set gate [dict get $job plan gate]
    set clock [dict get $gate clock]
    set slews [lmap slew $::chl::char::constraint_slews {expr {$slew * 1e-9}}]
    set axes [list $slews $slews]
    set references [lmap slew $slews {reference job $gate $slew}]

    # index_1 is the enable's slew
    set found {}
    foreach kind {setup hold} {
        set entry [dict create pin [dict get $gate enable] related $clock type ${kind}_rising]
        set first [expr {$kind eq "setup" ? [lindex $references 0] : 0.0}]
        foreach direction {rise fall} {
            set table [search_table [list chl::char::icg::gate_maker $gate $kind $direction $slews $references] \
                $axes $first $searches passing $guard]
            dict set entry $direction [lmap row $table {plus $row $guard}]
        }
        lappend found $entry
    }

    # pulses, the low one at the greater of two levels
    set pulse [dict create pin $clock related $clock type min_pulse_width]
    set loaded [lmap slew $slews {reference job $gate $slew $pulse_load}]
    set ramp [expr {2 * [::chl::spice::half_ramp [lindex $slews 0]]}]
    set table [search_table [list chl::char::icg::pulse_maker [list chl::char::icg::high_pulse_score job $gate] \
        $slews $loaded] [list $slews {0}] [expr {[lindex $loaded 0] + $ramp}] $searches passing $guard]
    dict set pulse rise [plus [lmap row $table {lindex $row 0}] $guard]
    set widths {}
    foreach level {1 0} {
        set table [search_table [list chl::char::icg::pulse_maker [list chl::char::icg::low_pulse_score job $gate $level] \
            $slews $references] [list $slews {0}] [expr {[lindex $references 0] + $ramp}] $searches passing $guard]
        lappend widths [list [plus [lmap row $table {lindex $row 0}] $guard]]
    }
    dict set pulse fall [lindex [slowest $widths] 0]
    lappend found $pulse
    return $found
}
