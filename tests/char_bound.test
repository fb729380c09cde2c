source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A constraint of the Liberty must re-simulate within 5% of its value or
# 2 ps, whichever is larger. The library and the netlists come from the
# build, so run this after make.

set scratch [scratch_folder char-bound]
configure -tmpdir [file join $scratch tcltest]

source [file join $root char libread.tcl]
source [file join $root char spice.tcl]
source [file join $root char corners.tcl]
namespace path ::chl::spice

set corners [chl::corners::read [file join $root signoff chlkgen.limits.toml]]
set workers [exec nproc]

# judgement limits, as shares of VDD or of the reference delay
set pushout 0.10
set band 0.10

set lead 0.1e-9
set settle 3e-9
set fast 18.6e-12
set slews {18.6e-12 516.36e-12 2507.4e-12}

proc allowance {value} {expr {max(0.05 * abs($value), 2e-12)}}

proc within {stated measured} {expr {abs($stated - $measured) <= [allowance $stated]}}

proc ps {seconds} {format %.1f [expr {$seconds * 1e12}]}

# Liberty

set libraries [dict create]

proc library {corner} {
    global root libraries
    if {![dict exists $libraries $corner]} {
        set path [file join $root build lib chlkgen_$corner.lib]
        if {![file readable $path]} {error "$path is missing: run make first"}
        dict set libraries $corner [chl::libread::parse [read_text $path]]
    }
    dict get $libraries $corner
}

# One constraint table in s. index_1 is the constrained pin's slew and
# index_2 the related pin's; a pulse table has index_1 alone.
proc constraint {corner cell pin related type edge} {
    global slews
    set group [chl::libread::child [chl::libread::child [library $corner] cell $cell] pin $pin]
    set found {}
    foreach timing [chl::libread::children $group timing] {
        if {[chl::libread::attribute $timing related_pin] eq $related
                && [chl::libread::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {error "$cell at $corner: pin $pin has [llength $found] $type groups against $related"}
    set table [chl::libread::child [lindex $found 0] ${edge}_constraint]
    foreach key {index_1 index_2} {
        if {![chl::libread::has $table $key]} continue
        set index [lmap word [split [lindex [chl::libread::attribute $table $key] 0] ,] {expr {[string trim $word] * 1e-9}}]
        if {[llength $index] != 3 || [lmap a $index b $slews {expr {abs($a - $b) < 1e-15}}] ne {1 1 1}} {
            error "$cell at $corner: $type $edge has $key [join $index {, }], not the constraint index"
        }
    }
    lmap row [chl::libread::values $table] {lmap value $row {expr {$value * 1e-9}}}
}

# instances

# An instance is a dict: the cell's input levels at 0, its edges {pin time
# direction slew} with the time at 50%, the load on the output, and what is
# judged. from is the start of the judged edge's ramp, where the output's
# measures start, and at its 50% time. direction is the way the output must
# move, and judge is one of switch (a latch's Q moves to the new level and
# ends there), full (a full GCLK pulse), keep (Q keeps the level it had at
# from), quiet (GCLK stays low) or none (a reference). A judged switch or
# full pulse names its reference instance, whose delay it must not pass by
# more than the limit.

proc instance {levels edges load from at direction judge {reference {}}} {
    dict create levels $levels edges $edges load $load from $from at $at direction $direction \
        judge $judge reference $reference
}

proc old_level {direction} {expr {$direction eq "rise" ? 0 : 1}}

# chl_dlhq_x1, open while GATE is high

proc latch_reference {direction slew} {
    set edges [placed [list [list D 0.0 $direction $slew]] $::lead]
    set at [lindex $edges 0 1]
    instance [list D [old_level $direction] GATE 1] $edges 1e-15 [expr {$at - [half_ramp $slew]}] $at $direction none
}

# D moves, and GATE falls offset later
proc latch_setup {direction dslew eslew offset} {
    set edges [placed [list [list D 0.0 $direction $dslew] [list GATE $offset fall $eslew]] $::lead]
    set at [lindex $edges 0 1]
    instance [list D [old_level $direction] GATE 1] $edges 1e-15 [expr {$at - [half_ramp $dslew]}] $at $direction \
        switch [latch_reference $direction $dslew]
}

# GATE falls, and D moves offset later
proc latch_hold {direction dslew eslew offset} {
    set edges [placed [list [list GATE 0.0 fall $eslew] [list D $offset $direction $dslew]] $::lead]
    set at [lindex $edges 0 1]
    instance [list D [old_level $direction] GATE 1] $edges 1e-15 [expr {$at - [half_ramp $eslew]}] $at $direction keep
}

# The latch takes the other level and closes, D moves to level, and GATE
# opens for width. A width of Inf leaves it open.
proc latch_pulse {level slew width} {
    global fast
    set direction [expr {$level ? "rise" : "fall"}]
    set moved [expr {[half_ramp $slew] * 2 + 0.5e-9}]
    set opening [expr {$moved + [half_ramp $fast] + 0.5e-9 + [half_ramp $slew]}]
    set edges [list [list GATE 0.0 fall $slew] [list D $moved $direction $fast] [list GATE $opening rise $slew]]
    if {$width ne "Inf"} {lappend edges [list GATE [expr {$opening + $width}] fall $slew]}
    set edges [placed $edges $::lead]
    set at [lindex $edges 2 1]
    set levels [list D [expr {!$level}] GATE 1]
    set from [expr {$at - [half_ramp $slew]}]
    if {$width eq "Inf"} {return [instance $levels $edges 1e-15 $from $at $direction none]}
    instance $levels $edges 1e-15 $from $at $direction switch [latch_pulse $level $slew Inf]
}

# chl_icg_x1, GCLK = CLK & GATE latched while CLK is low

proc gate_reference {slew load} {
    set edges [placed [list [list CLK 0.0 rise $slew]] $::lead]
    set at [lindex $edges 0 1]
    instance {CLK 0 GATE 1} $edges $load [expr {$at - [half_ramp $slew]}] $at rise none
}

# a rise before the clock or a fall after it enables
proc gate_point {kind direction eslew cslew offset} {
    if {$kind eq "setup"} {
        set edges [placed [list [list CLK $offset rise $cslew] [list GATE 0.0 $direction $eslew]] $::lead]
    } else {
        set edges [placed [list [list CLK 0.0 rise $cslew] [list GATE $offset $direction $eslew]] $::lead]
    }
    set at [lindex $edges 0 1]
    set levels [list CLK 0 GATE [old_level $direction]]
    set from [expr {$at - [half_ramp $cslew]}]
    if {($kind eq "setup") != ($direction eq "rise")} {return [instance $levels $edges 1e-15 $from $at rise quiet]}
    instance $levels $edges 1e-15 $from $at rise full [gate_reference $cslew 1e-15]
}

# an enabled CLK high pulse into 64.8 fF
proc gate_high_pulse {slew width} {
    set edges [placed [list [list CLK 0.0 rise $slew] [list CLK $width fall $slew]] $::lead]
    set at [lindex $edges 0 1]
    instance {CLK 0 GATE 1} $edges 64.8e-15 [expr {$at - [half_ramp $slew]}] $at rise full [gate_reference $slew 64.8e-15]
}

# The gate takes the other level in a first high phase, GATE moves to level
# while CLK is high, and CLK falls for width. The next high phase is judged.
proc gate_low_pulse {level slew width} {
    global fast
    set moved [expr {[half_ramp $slew] + 1e-9}]
    set falling [expr {$moved + [half_ramp $fast] + 0.5e-9 + [half_ramp $slew]}]
    set edges [placed [list [list CLK 0.0 rise $slew] [list GATE $moved [expr {$level ? "rise" : "fall"}] $fast] \
        [list CLK $falling fall $slew] [list CLK [expr {$falling + $width}] rise $slew]] $::lead]
    set at [lindex $edges 3 1]
    set levels [list CLK 0 GATE [expr {!$level}]]
    set from [expr {$at - [half_ramp $slew]}]
    if {!$level} {return [instance $levels $edges 1e-15 $from $at rise quiet]}
    instance $levels $edges 1e-15 $from $at rise full [gate_reference $slew 1e-15]
}

# decks

# Instances reach their start through earlier edges rather than an .ic, and
# run on for 3 ns after the deck's last edge with time steps of at most
# 2 ps.
set pins {chl_dlhq_x1 {D GATE Q} chl_icg_x1 {CLK GATE GCLK}}
set decks 0

proc deck_text {corner cell instances stop} {
    global root pins
    set vdd [dict get $corner vdd]
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {error "$netlist is missing: run make first"}
    set output [string tolower [lindex [dict get $pins $cell] end]]
    set end [format %.12g [expr {$stop - 1e-13}]]
    set lines [list "* $cell at [dict get $corner name], [llength $instances] instances"]
    lappend lines [chl::spice::header $corner] ".include \"$netlist\"" "vvdd vdd 0 $vdd" "vvss vss 0 0"
    set measures {}
    set k 0
    foreach unit $instances {
        set name i$k
        set nodes {}
        foreach pin [dict get $pins $cell] {
            set node ${name}_[string tolower $pin]
            lappend nodes $node
            if {![dict exists $unit levels $pin]} continue
            set mine [lmap edge [dict get $unit edges] {
                if {[lindex $edge 0] ne $pin} continue
                lrange $edge 1 end
            }]
            lappend lines "v$node $node 0 pwl([join [chl::spice::ramp [dict get $unit levels $pin] $mine $vdd]])"
        }
        lappend lines "x$name [join $nodes] vdd vss $cell" "c$name ${name}_$output 0 [dict get $unit load]"
        set out "v(${name}_$output)"
        set from [format %.12g [dict get $unit from]]
        lappend measures "meas tran ${name}_rise50 when $out=[expr {$vdd / 2}] rise=1 td=$from" \
            "meas tran ${name}_fall50 when $out=[expr {$vdd / 2}] fall=1 td=$from" \
            "meas tran ${name}_top max $out from=$from to=$end" \
            "meas tran ${name}_bottom min $out from=$from to=$end" \
            "meas tran ${name}_last find $out at=$end"
        incr k
    }
    lappend lines ".option $chl::spice::options" .control [format "tran 1p %.9g 0 2p" $stop] {*}$measures .endc .end
    join $lines \n
}

# Runs decks of {corner cell instances}, as many at a time as there are
# cores, each ngspice with one thread, and gives each deck's measures.
proc run_decks {jobs} {
    global scratch workers settle decks
    set results {}
    for {set first 0} {$first < [llength $jobs]} {incr first $workers} {
        set running {}
        foreach job [lrange $jobs $first [expr {$first + $workers - 1}]] {
            lassign $job corner cell instances
            set stop [ramps_end [concat {*}[lmap unit $instances {dict get $unit edges}]]]
            set folder [file join $scratch deck[incr decks]]
            chl::spice::prepare $folder
            set deck [write_text [file join $folder deck.sp] [deck_text $corner $cell $instances [expr {$stop + $settle}]]]
            set ::env(SPICE_USERINIT_DIR) $folder
            set ::env(PDK) ihp-sg13g2
            lappend running [list [open |[list ngspice -b -o [file join $folder deck.log] $deck 2>@1] r] $folder]
        }
        foreach entry $running {
            lassign $entry chan folder
            set printed [read $chan]
            if {[catch {close $chan} message]} {error "ngspice failed in $folder: $message $printed"}
            lappend results [deck_values [split [read_text [file join $folder deck.log]] \n] $folder]
        }
    }
    return $results
}

proc deck_values {output folder} {
    set found [chl::spice::errors $output]
    if {$found ne {}} {error "ngspice failed in $folder: [lindex $found 0]"}
    chl::spice::values $output
}

# the output's delay after the judged edge, Inf without a crossing
proc delay {values name unit} {
    set key ${name}_[dict get $unit direction]50
    if {![dict exists $values $key]} {return Inf}
    expr {[dict get $values $key] - [dict get $unit at]}
}

proc measured {values name key} {
    if {![dict exists $values ${name}_$key]} {error "ngspice measured no $key of $name"}
    dict get $values ${name}_$key
}

# whether one instance works, by the judgements above
proc works {unit values name reference vdd} {
    global pushout band
    foreach key {top bottom last} {measured $values $name $key}
    set rail [expr {[dict get $unit direction] eq "rise" ? $vdd : 0.0}]
    switch -- [dict get $unit judge] {
        switch {
            set late [delay $values $name $unit]
            expr {$late <= (1 + $pushout) * $reference
                  && abs([measured $values $name last] - $rail) <= $band * $vdd}
        }
        full {
            set late [delay $values $name $unit]
            expr {$late <= (1 + $pushout) * $reference && [measured $values $name top] >= (1 - $band) * $vdd}
        }
        keep {
            if {[dict get $unit direction] eq "rise"} {
                expr {[measured $values $name top] <= $band * $vdd}
            } else {
                expr {[measured $values $name bottom] >= (1 - $band) * $vdd}
            }
        }
        quiet {expr {[measured $values $name top] <= $band * $vdd}}
        default {error "no judgement '[dict get $unit judge]'"}
    }
}

# Verdicts of many instances of one cell at one corner, in their order,
# with their references added once each. Decks hold four instances whatever
# the count of cores, since instances of one deck share its time steps.
proc verdicts {corner cell units} {
    set all {}
    foreach unit $units {
        set reference [dict get $unit reference]
        if {$reference ne {} && $reference ni $all} {lappend all $reference}
    }
    set first [llength $all]
    lappend all {*}$units
    set jobs {}
    for {set at 0} {$at < [llength $all]} {incr at 4} {
        lappend jobs [list $corner $cell [lrange $all $at [expr {$at + 3}]]]
    }
    set values [run_decks $jobs]
    set measures {}
    for {set k 0} {$k < [llength $all]} {incr k} {
        lappend measures [list [lindex $values [expr {$k / 4}]] i[expr {$k % 4}]]
    }
    set vdd [dict get $corner vdd]
    set result {}
    for {set k $first} {$k < [llength $all]} {incr k} {
        set unit [lindex $all $k]
        lassign [lindex $measures $k] found name
        set reference 0.0
        if {[dict get $unit reference] ne {}} {
            lassign [lindex $measures [lsearch -exact $all [dict get $unit reference]]] other other_name
            set reference [delay $other $other_name [dict get $unit reference]]
            if {$reference eq "Inf"} {error "$cell at [dict get $corner name]: a reference run never switched"}
        }
        lappend result [works $unit $found $name $reference $vdd]
    }
    return $result
}

# searching

# The least passing offset of a round and the failing one below it, from
# offsets in any order. Every offset above the least passing one must pass
# too, or the round decides nothing.
proc bracket_of {offsets verdicts} {
    set pairs [lsort -real -index 0 [lmap offset $offsets verdict $verdicts {list $offset $verdict}]]
    set pass {}
    for {set k [expr {[llength $pairs] - 1}]} {$k >= 0} {incr k -1} {
        if {![lindex $pairs $k 1]} break
        set pass [lindex $pairs $k 0]
    }
    if {$pass eq {}} {error "no offset from [ps [lindex $pairs 0 0]] to [ps [lindex $pairs end 0]] ps passes"}
    if {$k < 0} {error "every offset from [ps [lindex $pairs 0 0]] to [ps [lindex $pairs end 0]] ps passes"}
    foreach pair [lrange $pairs 0 $k] {
        if {[lindex $pair 1]} {
            error "[ps [lindex $pair 0]] ps passes below a failing [ps [lindex $pairs $k 0]] ps"
        }
    }
    list [lindex $pairs $k 0] $pass
}

# The least passing offset to under 1 ps, in rounds of eleven offsets
# across the bracket, the first round half the value or 100 ps, the larger,
# to each side of the Liberty value
proc fine_limit {corner cell maker stated} {
    set reach [expr {max(0.5 * abs($stated), 100e-12)}]
    set low [expr {$stated - $reach}]
    set high [expr {$stated + $reach}]
    for {set round 0} {$high - $low >= 1e-12} {incr round} {
        if {$round == 6} {error "the bracket is still [ps [expr {$high - $low}]] ps wide after six rounds"}
        set offsets [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$low + $k * ($high - $low) / 10.0}}]
        set found [verdicts $corner $cell [lmap offset $offsets {{*}$maker $offset}]]
        lassign [bracket_of $offsets $found] low high
    }
    return $high
}

proc compared {stated found} {
    list [within $stated $found] "Liberty [ps $stated] ps, re-simulated [ps $found] ps"
}

# the tables

# Points of a cell's tables: {what, Liberty value, maker of an instance at
# an offset or width}. A pulse point lists a maker for each level of the
# waiting input, and its value is the greater of the two.
proc points {corner cell} {
    global slews
    set found {}
    if {$cell eq "chl_dlhq_x1"} {
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                set table [constraint $corner $cell D GATE ${kind}_falling $direction]
                foreach dslew $slews row $table {
                    foreach eslew $slews value $row {
                        lappend found [list "${kind}_falling $direction ([ps $dslew], [ps $eslew] ps)" $value \
                            [list [list latch_$kind $direction $dslew $eslew]]]
                    }
                }
            }
        }
        set table [lindex [constraint $corner $cell GATE GATE min_pulse_width rise] 0]
        foreach slew $slews value $table {
            lappend found [list "min_pulse_width rise ([ps $slew] ps)" $value \
                [list [list latch_pulse 1 $slew] [list latch_pulse 0 $slew]]]
        }
        return $found
    }
    foreach kind {setup hold} {
        foreach direction {rise fall} {
            set table [constraint $corner $cell GATE CLK ${kind}_rising $direction]
            foreach eslew $slews row $table {
                foreach cslew $slews value $row {
                    lappend found [list "${kind}_rising $direction ([ps $eslew], [ps $cslew] ps)" $value \
                        [list [list gate_point $kind $direction $eslew $cslew]]]
                }
            }
        }
    }
    foreach edge {rise fall} {
        set table [lindex [constraint $corner $cell CLK CLK min_pulse_width $edge] 0]
        foreach slew $slews value $table {
            if {$edge eq "rise"} {
                set makers [list [list gate_high_pulse $slew]]
            } else {
                set makers [list [list gate_low_pulse 1 $slew] [list gate_low_pulse 0 $slew]]
            }
            lappend found [list "min_pulse_width $edge ([ps $slew] ps)" $value $makers]
        }
    }
    return $found
}

# A point holds when every maker passes at the value plus its allowance and
# one at least fails at the value less its allowance. The points that do
# not are returned, each with its verdicts below and above.
proc misses {corner_name cell} {
    global corners
    set corner [chl::corners::find $corners $corner_name]
    set units {}
    set points [points $corner_name $cell]
    foreach point $points {
        lassign $point what value makers
        foreach maker $makers {
            lappend units [{*}$maker [expr {$value - [allowance $value]}]] [{*}$maker [expr {$value + [allowance $value]}]]
        }
    }
    set found [verdicts $corner $cell $units]
    set result {}
    set k 0
    foreach point $points {
        lassign $point what value makers
        set below {}
        set above {}
        foreach maker $makers {
            lappend below [lindex $found $k]
            lappend above [lindex $found [incr k]]
            incr k
        }
        if {0 in $below && 0 ni $above} continue
        lappend result [list $what [ps $value] [expr {0 in $below ? "fails" : "passes"}] below \
            [expr {0 in $above ? "fails" : "passes"}] above]
    }
    return $result
}

# the rule itself

test bound-1.1 {the allowance is 5% of the value or 2 ps, and a value just past it misses} -body {
    list [within -314.7e-12 -330.4e-12] [within -314.7e-12 -330.5e-12] [within 20.1e-12 22.1e-12] \
        [within 20.1e-12 22.2e-12] [within 22.5e-12 20.4e-12] [within 22.5e-12 20.6e-12]
} -result {1 0 1 0 0 1}

test bound-1.2 {a round's bracket is the same whatever the order of its offsets} -body {
    list [bracket_of {1 2 3 4} {0 0 1 1}] [bracket_of {4 3 2 1} {1 1 0 0}] [bracket_of {3 1 4 2} {1 0 1 0}]
} -result {{2 3} {2 3} {2 3}}

test bound-1.3 {a round that never passes is refused} -body {
    bracket_of {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {no offset from * passes}

test bound-1.4 {a round that never fails is refused} -body {
    bracket_of {1 2 3} {1 1 1}
} -returnCodes error -match glob -result {every offset from * passes}

test bound-1.5 {a pass below a fail decides nothing} -body {
    bracket_of {1e-12 2e-12 3e-12 4e-12} {0 1 0 1}
} -returnCodes error -result {2.0 ps passes below a failing 3.0 ps}

test bound-1.6 {a missing measure is an error, not a verdict} -body {
    works [latch_hold rise 18.6e-12 18.6e-12 0.0] {i0_top 0.01 i0_last 0.0} i0 0.0 1.2
} -returnCodes error -result {ngspice measured no bottom of i0}

test bound-1.7 {a garbled measure or an error of ngspice is refused} -body {
    list [catch {deck_values {{i0_top = garbled}} deck1} message] $message \
        [catch {deck_values {{Error: unknown subckt: xi0 i0_d i0_gate i0_q vdd vss chl_dlhq_x1}} deck1} message] $message
} -result {1 {ngspice gave 'garbled' for i0_top, which is no number} 1 {ngspice failed in deck1: Error: unknown subckt: xi0 i0_d i0_gate i0_q vdd vss chl_dlhq_x1}}

test bound-1.8 {a pulse point fails when both levels pass below its value, or one fails above} -setup {
    rename verdicts saved_verdicts
    rename points saved_points
    proc verdicts {corner cell units} {return $::given}
    proc points {corner cell} {return {{pulse 1e-10 {{latch_pulse 1 18.6e-12} {latch_pulse 0 18.6e-12}}}}}
} -body {
    lmap ::given {{0 1 1 1} {1 1 0 1} {1 1 1 1} {0 1 1 0}} {llength [misses tt chl_dlhq_x1]}
} -cleanup {
    rename verdicts {}
    rename saved_verdicts verdicts
    rename points {}
    rename saved_points points
} -result {0 0 1 1}

test bound-1.9 {a missing library is an error} -body {
    library none
} -returnCodes error -match glob -result {*chlkgen_none.lib is missing: run make first}

test bound-1.10 {a table off the constraint index is refused} -setup {
    set saved $libraries
    dict set libraries garbled [chl::libread::parse {library (garbled) { cell (chl_dlhq_x1) { pin (D) { timing () {
        related_pin : "GATE"; timing_type : hold_falling;
        rise_constraint (c) { index_1 ("0.0186, 0.5, 2.5074"); index_2 ("0.0186, 0.51636, 2.5074");
            values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); } } } } }}]
} -body {
    constraint garbled chl_dlhq_x1 D GATE hold_falling rise
} -cleanup {
    set libraries $saved
} -returnCodes error -match glob -result {chl_dlhq_x1 at garbled: hold_falling rise has index_1 *, not the constraint index}

test bound-1.11 {rounds narrow a limit to under 1 ps on its passing side, from either side of the stated value} -setup {
    rename verdicts saved_verdicts
    proc verdicts {corner cell units} {lmap offset $units {expr {$offset >= $::limit}}}
} -body {
    lmap {::limit stated} {-391.23e-12 -314.7e-12 182.47e-12 194.3e-12 20.1e-12 22.5e-12} {
        set found [fine_limit {} chl_icg_x1 list $stated]
        expr {$found >= $::limit && $found - $::limit < 1e-12}
    }
} -cleanup {
    rename verdicts {}
    rename saved_verdicts verdicts
} -result {1 1 1}

# the issue's two points, searched to under 1 ps

test bound-2.1 {the hold of a rising D to falling GATE of chl_dlhq_x1 at ff, D 18.6 ps and GATE 2.5074 ns, re-simulates within 5% or 2 ps} -body {
    set stated [lindex [constraint ff chl_dlhq_x1 D GATE hold_falling rise] 0 2]
    set corner [chl::corners::find $corners ff]
    compared $stated [fine_limit $corner chl_dlhq_x1 [list latch_hold rise 18.6e-12 2507.4e-12] $stated]
} -match glob -result {1 *}

test bound-2.2 {the setup of a rising GATE to rising CLK of chl_icg_x1 at ss, GATE 18.6 ps and CLK 2.5074 ns, re-simulates within 5% or 2 ps} -body {
    set stated [lindex [constraint ss chl_icg_x1 GATE CLK setup_rising rise] 0 2]
    set corner [chl::corners::find $corners ss]
    compared $stated [fine_limit $corner chl_icg_x1 [list gate_point setup rise 18.6e-12 2507.4e-12] $stated]
} -match glob -result {1 *}

# every point of both cells at every corner

foreach cell {chl_dlhq_x1 chl_icg_x1} number {3 4} {
    foreach corner_name {tt ss ff} minor {1 2 3} {
        test bound-$number.$minor "every setup, hold and pulse width of $cell at $corner_name re-simulates within 5% or 2 ps" -body {
            misses $corner_name $cell
        } -result {}
    }
}

cleanupTests
file delete -force $scratch
