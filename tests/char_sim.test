source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The characteriser's figures that signoff compares only loosely, against
# decks of tests/cases that are run here on their own. The library and the
# extracted netlist come from the build, so run this after make.

set scratch [scratch_folder char-sim]
configure -tmpdir $scratch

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
proc run_case {name} {
    global root scratch netlist
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set text [string map [list @models@ $models @netlist@ $netlist] [read_built [file join $root tests cases $name.sp]]]
    read_built $netlist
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

proc cell_group {} {
    global library_path
    chl::libread::child [chl::libread::parse [read_built $library_path]] cell chl_dlhq_x1
}

proc pin_group {pin} {chl::libread::child [cell_group] pin $pin}

proc power_table {pin related_or_when edge} {
    foreach group [chl::libread::children [pin_group $pin] internal_power] {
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

# leakage of two states that differ by 14%, by an operating point

test sim-4.1 {leakage of two held states matches a DC operating point} -body {
    set run [values dlhq_leakage]
    if {abs([dict get $run held_a] - $vdd) > 0.1 * $vdd || [dict get $run held_b] > 0.1 * $vdd} {
        error "the operating point lost a held state"
    }
    list [near [expr {[leakage !D&!GATE&Q] * 1e-12}] [dict get $run leak_a] 0.02] \
        [near [expr {[leakage D&!GATE&!Q] * 1e-12}] [dict get $run leak_b] 0.02]
} -result {1 1}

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
