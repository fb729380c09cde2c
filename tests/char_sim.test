source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The characteriser's figures that signoff compares only loosely, against
# decks of tests/cases that are run here on their own. The library and the
# extracted netlist come from the build, so run this after make.

set scratch [scratch_folder char-sim]
configure -tmpdir [file join $scratch tcltest]

source [file join $root char libread.tcl]
source [file join $root char spice.tcl]

set netlist [file join $root build extracted chl_dlhq_x1.spice]
set library_path [file join $root build lib chlkgen_tt.lib]
set vdd 1.2

proc read_built {path} {
    if {![file readable $path]} {error "$path is missing: run make first"}
    read_text $path
}

# one batch run of a case deck; every value it prints, by name
proc run_case {name {cell_netlist {}} {fields {}}} {
    global root scratch netlist
    if {$cell_netlist eq {}} {set cell_netlist $netlist}
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set text [string map [concat [list @models@ $models @netlist@ $cell_netlist] $fields] \
        [read_built [file join $root tests cases $name.sp]]]
    read_built $cell_netlist
    set folder [file join $scratch $name]
    chl::spice::prepare $folder
    set deck [write_text [file join $folder $name.sp] $text]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set output [split [exec ngspice -b $deck 2>@1] \n]
    set found [chl::spice::errors $output]
    if {$found ne {}} {error "ngspice failed on $name: [lindex $found 0]"}
    set values [chl::spice::values $output]
    if {[dict size $values] == 0} {error "ngspice printed no value for $name"}
    return $values
}

proc cell_group {{cell chl_dlhq_x1}} {
    global library_path
    chl::libread::child [chl::libread::parse [read_built $library_path]] cell $cell
}

proc pin_group {pin {cell chl_dlhq_x1}} {chl::libread::child [cell_group $cell] pin $pin}

proc power_table {pin related_or_when edge {cell chl_dlhq_x1}} {
    foreach group [chl::libread::children [pin_group $pin $cell] internal_power] {
        foreach key {related_pin when} {
            if {[chl::libread::has $group $key] && [chl::libread::attribute $group $key] eq $related_or_when} {
                return [chl::libread::values [chl::libread::child $group ${edge}_power]]
            }
        }
    }
    error "no internal_power of $pin for $related_or_when"
}

proc leakage {when} {
    foreach group [chl::libread::children [cell_group] leakage_power] {
        if {[chl::libread::attribute $group when] eq $when} {return [chl::libread::attribute $group value]}
    }
    error "no leakage_power when $when"
}

proc near {stated measured share {floor 0}} {
    expr {abs($stated - $measured) <= max($floor, $share * abs($measured))}
}

proc show {stated measured} {format "Liberty %.5g, second run %.5g" $stated $measured}

set runs [dict create]
proc values {name} {
    global runs
    if {![dict exists $runs $name]} {dict set runs $name [run_case $name]}
    dict get $runs $name
}

# capacitance: the greatest charge over the swing, as the characteriser takes
# it; GATE's rise and fall differ by 4%, so a swap shows at 2%

test sim-1.1 {GATE's rise capacitance matches the charge through an ammeter} -body {
    set run [values dlhq_second_run]
    set measured [expr {[tcl::mathfunc::max {*}[lmap key {c00 c11 c10 c01} {dict get $run $key}]] / $vdd}]
    set stated [expr {[chl::libread::attribute [pin_group GATE] rise_capacitance] * 1e-12}]
    list [near $stated $measured 0.02] [show $stated $measured]
} -match glob -result {1 *}

test sim-1.2 {GATE's fall capacitance matches the charge through an ammeter} -body {
    set run [values dlhq_second_run]
    set measured [expr {[tcl::mathfunc::max {*}[lmap key {cf0 cf1} {expr {-[dict get $run $key]}}]] / $vdd}]
    set stated [expr {[chl::libread::attribute [pin_group GATE] fall_capacitance] * 1e-12}]
    list [near $stated $measured 0.02] [show $stated $measured]
} -match glob -result {1 *}

# internal energy of Q through D, at 18.6 ps and 23.4 fF: the supply's
# energy less C V^2 for a rise, which a fall does not draw

test sim-2.1 {Q's rise energy through D matches a second run} -body {
    set run [values dlhq_second_run]
    if {abs([dict get $run qer] - $vdd) > 0.01 * $vdd} {error "Q did not rise in the second run"}
    set measured [expr {-$vdd * [dict get $run ser] - 23.4e-15 * $vdd * $vdd}]
    set stated [expr {[lindex [power_table Q D rise] 0 1] * 1e-12}]
    list [near $stated $measured 0.03] [show $stated $measured]
} -match glob -result {1 *}

test sim-2.2 {Q's fall energy through D matches a second run} -body {
    set run [values dlhq_second_run]
    set measured [expr {-$vdd * [dict get $run sef]}]
    set stated [expr {[lindex [power_table Q D fall] 0 1] * 1e-12}]
    list [near $stated $measured 0.03] [show $stated $measured]
} -match glob -result {1 *}

# energy of quiet input edges at 18.6 ps; a rise of D gives charge back to
# VDD through the gate of its PMOS, so its sign shows a swap

test sim-3.1 {D's quiet rise and fall energies, holding a 1, match a second run} -body {
    set run [values dlhq_second_run]
    if {abs([dict get $run qpr] - $vdd) > 0.01 * $vdd} {error "the latch lost its 1 in the second run"}
    set result {}
    foreach edge {rise fall} key {spr spf} {
        set measured [expr {-$vdd * [dict get $run $key]}]
        set stated [expr {[lindex [power_table D !GATE&Q $edge] 0 0] * 1e-12}]
        lappend result [near $stated $measured 0.05 0.05e-15]
    }
    set result
} -result {1 1}

test sim-3.2 {GATE's quiet fall energy with D and Q high matches a second run} -body {
    set run [values dlhq_second_run]
    set measured [expr {-$vdd * [dict get $run sf1]}]
    set stated [expr {[lindex [power_table GATE D&Q fall] 0 0] * 1e-12}]
    list [near $stated $measured 0.03] [show $stated $measured]
} -match glob -result {1 *}

# GATE's energy while CLK is high, at 18.6 ps: the greater of the two stored
# levels for each edge. A rise gives charge back to VDD and a fall draws
# it, so a swap of rise and fall shows in the sign.

test sim-3.3 {GATE's quiet rise and fall energies of chl_icg_x1 with CLK high match a second run} -body {
    set run [run_case icg_gate_energy [file join $root build extracted chl_icg_x1.spice]]
    if {[dict get $run top0r] > 0.1 * $vdd || [dict get $run top0f] > 0.1 * $vdd
            || [dict get $run top1r] < 0.9 * $vdd || [dict get $run top1f] < 0.9 * $vdd} {
        error "GCLK moved in the second run"
    }
    set result {}
    foreach edge {rise fall} keys {{s0r s1r} {s0f s1f}} {
        set measured [tcl::mathfunc::max {*}[lmap key $keys {expr {-$vdd * [dict get $run $key]}}]]
        set stated [expr {[lindex [power_table GATE CLK $edge chl_icg_x1] 0 0] * 1e-12}]
        lappend result [near $stated $measured 0.05 0.05e-15] [show $stated $measured]
    }
    set result
} -match glob -result {1 * 1 *}

# leakage of two states that differ by 14%, by an operating point

test sim-4.1 {leakage of two held states matches a DC operating point} -body {
    set run [values dlhq_leakage]
    if {abs([dict get $run held_a] - $vdd) > 0.1 * $vdd || [dict get $run held_b] > 0.1 * $vdd} {
        error "the operating point lost a held state"
    }
    list [near [expr {[leakage !D&!GATE&Q] * 1e-12}] [dict get $run leak_a] 0.02] \
        [near [expr {[leakage D&!GATE&!Q] * 1e-12}] [dict get $run leak_b] 0.02]
} -result {1 1}

# The least CLK high pulse of chl_icg_x1, which signoff's arcs check does
# not simulate: GCLK starts and ends low, so no input sequence shows a race.
# GCLK drives 64.8 fF, the load at which the characteriser judges this
# pulse. At the Liberty's width for 18.6 ps slews the enabled gate must give
# a full pulse: GCLK above 90% of VDD, its 50% crossing at most 10% later
# than with a long pulse. Shortened by 30% (or 5 ps, the larger) it must
# not. With the tt Liberty made by make on 2026-12-21 (464.5 ps), GCLK
# crossed 50% 246.9 ps after CLK, as with a long pulse, and reached
# 1.088 V, 90.7% of VDD; at 325.2 ps it reached 0.872 V.

proc icg_high_pulse {} {
    global root library_path vdd
    set group [chl::libread::child [chl::libread::parse [read_built $library_path]] cell chl_icg_x1]
    set width {}
    foreach timing [chl::libread::children [chl::libread::child $group pin CLK] timing] {
        if {[chl::libread::attribute $timing timing_type] eq "min_pulse_width"} {
            set width [expr {[lindex [chl::libread::values [chl::libread::child $timing rise_constraint]] 0 0] * 1e-9}]
        }
    }
    if {$width eq {}} {error "chl_icg_x1 has no min_pulse_width on CLK"}
    set short [expr {$width - max(0.3 * $width, 5e-12)}]
    set values [run_case icg_high_pulse [file join $root build extracted chl_icg_x1.spice] \
        [list @width@ [format %.6gp [expr {$width * 1e12}]] @short@ [format %.6gp [expr {$short * 1e12}]]]]
    foreach name {reference at at_top short_top} {
        if {![dict exists $values $name]} {error "the high-pulse deck printed no $name"}
    }
    set full [expr {[dict get $values at_top] >= 0.9 * $vdd
        && [dict get $values at] - 1e-9 <= 1.1 * ([dict get $values reference] - 1e-9)}]
    return [list $full [expr {[dict get $values short_top] >= 0.9 * $vdd}]]
}

test sim-6.1 {at its least high pulse of CLK the enabled clock gate gives a full GCLK pulse, and 30% shorter it does not} -body {
    icg_high_pulse
} -result {1 0}

# The icg_gate bench's judgement against a plain transient. At tt, a GATE
# slew of 2.5074 ns and a CLK slew of 18.6 ps, the Liberty made by make on
# 2026-12-21 gave a setup of 539.1 ps for a rising GATE, and 30% less is
# 377.4 ps. Run once: at 539.1 ps GCLK crossed 50% 69.5 ps after CLK,
# against 64.3 ps with GATE high all along (8% push-out), and reached VDD;
# at 377.4 ps GCLK rose to 5.1 mV, under 1% of VDD, because the latch closed
# before the slow GATE reached its threshold. So the value must pass and the
# shortened value fail, in the deck and in the bench alike.

source [file join $root bench icg_gate.tcl]

test sim-6.2 {the icg_gate bench judges the built setup of a rising GATE as a plain transient does} -body {
    set library [chl::icg_gate::library $library_path]
    set value [chl::icg_gate::point [chl::icg_gate::table $library chl_icg_x1 setup rise] 2 0]
    set value [lindex $value 0]
    set short [expr {$value - max(0.3 * abs($value), 5e-12)}]
    set cell_netlist [file join $root build extracted chl_icg_x1.spice]
    set deck [run_case icg_setup_at_liberty $cell_netlist \
        [list @value@ [format %.6gp [expr {$value * 1e12}]] @short@ [format %.6gp [expr {$short * 1e12}]]]]
    foreach name {reference at at_top short_top} {
        if {![dict exists $deck $name]} {error "the setup deck printed no $name"}
    }
    set clock [expr {2.2e-9 + $value}]
    set full [expr {[dict get $deck at_top] >= 0.9 * $vdd
        && [dict get $deck at] - $clock <= 1.1 * ([dict get $deck reference] - $clock)}]
    set runt [expr {[dict get $deck short_top] >= 0.9 * $vdd}]

    set folder [file join $scratch judged]
    chl::spice::prepare $folder
    set header [write_text [file join $folder header.spice] \
        [chl::spice::header [dict create name tt process tt vdd $vdd temp 25]]]
    set bench [chl::icg_gate::open_bench chl_icg_x1 $header $cell_netlist $vdd $folder]
    try {
        set judged [chl::icg_gate::judge bench $library setup rise 2 0]
    } finally {
        chl::icg_gate::close_bench $bench
    }
    list $full $runt [dict get $judged at_value] [dict get $judged at_shortened]
} -result {1 0 1 0}

# Setup, hold and the least pulses of chl_detff_x1, which signoff does not
# simulate for a cell with clocked_on_also, against plain transients at the
# Liberty's first point (18.6 ps on D and CLK). The decks reach each start
# through earlier clock edges, not through an .ic. In every case of both
# edges the cell must work at the Liberty value and fail when it is
# shortened by 30% (or 5 ps, the larger).

set detff_netlist [file join $root build extracted chl_detff_x1.spice]

proc shortened {value} {expr {$value - max(0.3 * abs($value), 5e-12)}}

proc constraint_timing {group pin type} {
    foreach timing [chl::libread::children [chl::libread::child $group pin $pin] timing] {
        if {[chl::libread::attribute $timing timing_type] eq $type} {return $timing}
    }
    error "chl_detff_x1 has no $type on $pin"
}

# The first point of each case, in s. A case names the clock edge and D's
# direction (rf: rising CLK, falling D), or the pulse and D's new level (l1:
# a low pulse with D rising to 1).
proc detff_values {kind} {
    set group [cell_group chl_detff_x1]
    set values [dict create]
    if {$kind eq "pulse"} {
        set timing [constraint_timing $group CLK min_pulse_width]
        foreach case {h1 h0 l1 l0} edge {rise rise fall fall} {
            dict set values $case [expr {[lindex [chl::libread::values [chl::libread::child $timing ${edge}_constraint]] 0 0] * 1e-9}]
        }
        return $values
    }
    foreach case {rr rf fr ff} {
        set word [expr {[string index $case 0] eq "r" ? "rising" : "falling"}]
        set edge [expr {[string index $case 1] eq "r" ? "rise" : "fall"}]
        set timing [constraint_timing $group D ${kind}_$word]
        dict set values $case [expr {[lindex [chl::libread::values [chl::libread::child $timing ${edge}_constraint]] 0 0] * 1e-9}]
    }
    return $values
}

# Works: a setup's Q switches to the new D at most 10% later than with D
# long settled and ends there; after a hold or a pulse Q comes within 10% of
# VDD of the level it must keep and never leaves it again. The clock edge
# under test is at 1.5 ns.
proc detff_works {kind run case instance} {
    global vdd
    set name ${case}_$instance
    if {![dict exists $run ${name}_end]} {error "the $kind deck printed no ${name}_end"}
    set end [dict get $run ${name}_end]
    switch -- $kind {
        setup {
            set target [expr {[string index $case 1] eq "r" ? $vdd : 0.0}]
            if {![dict exists $run ${case}_ref]} {error "the reference of $case never switched"}
            if {![dict exists $run $name]} {return 0}
            set delay [expr {[dict get $run $name] - 1.5e-9}]
            set reference [expr {[dict get $run ${case}_ref] - 1.5e-9}]
            return [expr {abs($end - $target) <= 0.1 * $vdd && $delay <= 1.1 * $reference}]
        }
        hold {set target [expr {[string index $case 1] eq "r" ? 0.0 : $vdd}]}
        pulse {set target [expr {[string index $case 1] ? $vdd : 0.0}]}
    }
    expr {[dict exists $run ${name}_in] && ![dict exists $run ${name}_out] && abs($end - $target) <= 0.1 * $vdd}
}

# one run of a deck: each case with whether it works at its value and
# shortened
proc detff_judged {kind values} {
    global detff_netlist
    set fields {}
    dict for {case value} $values {
        lappend fields @${case}@ [format %.6gp [expr {$value * 1e12}]] \
            @${case}_short@ [format %.6gp [expr {[shortened $value] * 1e12}]]
    }
    if {$kind eq "pulse"} {
        set fields [list @high@ [lindex $fields 1] @high_short@ [lindex $fields 3] \
            @low@ [lindex $fields 9] @low_short@ [lindex $fields 11]]
    }
    set run [run_case detff_$kind $detff_netlist $fields]
    lmap case [dict keys $values] {
        list $case [detff_works $kind $run $case at] [detff_works $kind $run $case short]
    }
}

test sim-7.1 {chl_detff_x1 meets its setup on each edge for a rising and a falling D, and misses it 30% shorter} -body {
    detff_judged setup [detff_values setup]
} -result {{rr 1 0} {rf 1 0} {fr 1 0} {ff 1 0}}

test sim-7.2 {chl_detff_x1 keeps the old D with D changing its hold after each edge, and loses it 30% sooner} -body {
    detff_judged hold [detff_values hold]
} -result {{rr 1 0} {rf 1 0} {fr 1 0} {ff 1 0}}

# The Liberty width of each pulse is the greater of the two levels of D, so
# shortened it must fail at one level at least.
proc pulse_summary {judged} {
    set at [lmap entry $judged {lindex $entry 1}]
    set high [expr {![lindex $judged 0 2] || ![lindex $judged 1 2]}]
    set low [expr {![lindex $judged 2 2] || ![lindex $judged 3 2]}]
    list $at $high $low
}

test sim-7.3 {after its least high and low pulses of CLK chl_detff_x1 holds the D taken at the second edge, and 30% shorter it does not} -body {
    pulse_summary [detff_judged pulse [detff_values pulse]]
} -result {{1 1 1 1} 1 1}

# With the cases above passing, the cell works at each Liberty value and
# fails at its shortened value, and more setup, hold or width never makes it
# harder. A wrong value is then caught for sure where it is no more than
# the shortened value, since the cell fails there, or where its own
# shortened value is no less than the Liberty value, since the cell still
# works there.
proc surely_caught {right wrong} {
    expr {$wrong <= [shortened $right] || [shortened $wrong] >= $right}
}

# A swap of the edges puts each case's value in the case of the other edge
# with the same D; a factor puts it in every case. Either is caught when one
# case shows it.
test sim-7.4 {the values lie so that a swap of the two edges or a factor of 2 would fail the cases above} -body {
    set found {}
    foreach kind {setup hold pulse} other {{rr fr fr rr rf ff ff rf} {rr fr fr rr rf ff ff rf} {h1 l1 h0 l0 l1 h1 l0 h0}} {
        set values [detff_values $kind]
        set shown [lmap {case value} $values {surely_caught $value [dict get $values [dict get $other $case]]}]
        lappend found [expr {1 in $shown}]
        foreach factor {2.0 0.5} {
            set shown [lmap value [dict values $values] {surely_caught $value [expr {$value * $factor}]}]
            lappend found [expr {1 in $shown}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

# the comparison itself must fail on a factor of 2 and on a swap

test sim-5.1 {a doubled or swapped figure fails the comparisons above} -body {
    list [near 2.0 1.0 0.03] [near 5.128 4.910 0.02] [near 14.1 10.1 0.03] [near -1.3e-15 1.3e-15 0.05 0.05e-15]
} -result {0 0 0 0}

test sim-5.2 {a missing netlist fails, and is never a pass} -setup {
    set saved $netlist
    set netlist [file join $scratch none.spice]
} -body {
    run_case dlhq_leakage
} -cleanup {
    set netlist $saved
} -returnCodes error -match glob -result {* is missing: run make first}

file delete -force [file join $scratch dlhq_second_run] [file join $scratch dlhq_leakage]
cleanupTests
file delete -force $scratch
