source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder icg_gate]
configure -tmpdir $scratch
set work [file join $scratch work]
file mkdir $work

source [file join $root bench icg_gate.tcl]

set cases [file join $root tests cases]
set fixture [file join $cases icg_tt.lib]
set vdd 1.2

proc ps {seconds} {format %.4g [expr {$seconds * 1e12}]}

# a copy of the fixture with one piece of text replaced
proc edited_fixture {name from to} {
    global fixture work
    set text [read_text $fixture]
    set at [string first $from $text]
    if {$at < 0} {error "'$from' is not in the fixture"}
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    write_text [file join $work $name.lib] $text
}

proc replace {name arguments body} {
    rename $name ${name}_saved
    proc $name $arguments $body
}

proc restore {name} {
    rename $name {}
    rename ${name}_saved $name
}

# push-out, full level and quiet level, each just past its limit and just
# inside it; the reference delay is 66 ps

test judge-1.1 {a pulse 9.9% late enables and one 10.1% late does not} -body {
    list [chl::icg_gate::enables 1.2 [expr {1.099 * 66e-12}] 66e-12 $vdd] \
        [chl::icg_gate::enables 1.2 [expr {1.101 * 66e-12}] 66e-12 $vdd]
} -result {1 0}

test judge-1.2 {a pulse to 90.1% of VDD enables and one to 89.9% does not} -body {
    list [chl::icg_gate::enables [expr {0.901 * $vdd}] 66e-12 66e-12 $vdd] \
        [chl::icg_gate::enables [expr {0.899 * $vdd}] 66e-12 66e-12 $vdd]
} -result {1 0}

test judge-1.3 {GCLK at 9.9% of VDD blocks and at 10.1% does not} -body {
    list [chl::icg_gate::blocks [expr {0.099 * $vdd}] $vdd] [chl::icg_gate::blocks [expr {0.101 * $vdd}] $vdd]
} -result {1 0}

test judge-1.4 {a full pulse with no crossing does not enable} -body {
    chl::icg_gate::enables 1.2 Inf 66e-12 $vdd
} -result 0

test judge-1.5 {a reference delay that is not positive is refused} -body {
    chl::icg_gate::enables 1.2 50e-12 0.0 $vdd
} -returnCodes error -result {a reference delay of 0.0 s}

test judge-1.6 {each constraint asks for enable or disable as defined} -body {
    lmap constraint $chl::icg_gate::constraints {chl::icg_gate::wanted {*}$constraint}
} -result {enable disable disable enable}

# the shortening is the larger of 30% and 5 ps, which meet at 16.7 ps

test shorten-1.1 {30% is taken where it is larger} -body {
    list [ps [chl::icg_gate::shortened 100e-12]] [ps [chl::icg_gate::shortened 20e-12]]
} -result {70 14}

test shorten-1.2 {5 ps is taken where it is larger} -body {
    list [ps [chl::icg_gate::shortened 10e-12]] [ps [chl::icg_gate::shortened 16e-12]] [ps [chl::icg_gate::shortened 0.0]]
} -result {5 11 -5}

test shorten-1.3 {a negative value is shortened towards more negative} -body {
    list [ps [chl::icg_gate::shortened -100e-12]] [ps [chl::icg_gate::shortened -10e-12]]
} -result {-130 -15}

# misjudged: failing at the value, or passing when shortened

test count-1.1 {a constraint is misjudged when it fails at its value or passes shortened} -body {
    lmap pair {{0 0} {0 1} {1 1} {1 0}} {chl::icg_gate::misjudged {*}$pair}
} -result {1 1 1 0}

test count-1.2 {the count takes constraints misjudged in either direction, once each} -setup {
    set ::lines {}
    set ::calls 0
    replace chl::icg_gate::open_bench {cell header netlist vdd folder} {dict create cell $cell vdd $vdd runs 0}
    replace chl::icg_gate::close_bench {bench} {}
    # setup rise fails at its value, hold fall still passes shortened, and
    # the others pass at the value and fail shortened
    replace chl::icg_gate::trial {benchvar kind direction offset gate_slew clock_slew} {
        upvar 1 $benchvar bench
        dict incr bench runs
        set at_value [expr {[incr ::calls] % 2}]
        switch -- $kind/$direction {
            setup/rise {return 0}
            hold/fall {return 1}
            default {return $at_value}
        }
    }
} -body {
    set result [chl::icg_gate::run chl_icg_x1 $fixture header netlist $vdd [file join $work count] {lappend ::lines}]
    list $result [llength $::lines] [llength [lsearch -all $::lines *misjudged]] [lsearch $::lines *=*]
} -cleanup {
    foreach name {chl::icg_gate::open_bench chl::icg_gate::close_bench chl::icg_gate::trial} {restore $name}
} -result {{6 24} 12 6 -1}

test count-1.3 {a readable line says both verdicts and has no '='} -body {
    chl::icg_gate::report chl_icg_x1 setup rise [dict create value 150.1e-12 shortened 105.07e-12 \
        gate_slew 18.6e-12 clock_slew 2.5074e-9 at_value 1 at_shortened 1 misjudged 1]
} -result {chl_icg_x1 setup rise at GATE slew 0.0186 ns, CLK slew 2.507 ns: passes at 150.1 ps, passes at 105.1 ps shortened, misjudged}

# a run's measures

test measures-1.1 {a run with no top measure fails} -body {
    chl::icg_gate::works {peak 0.01} disable 1e-9 66e-12 $vdd
} -returnCodes error -result {ngspice measured no top of GCLK}

test measures-1.2 {a nan measure fails and is never a pass} -body {
    chl::icg_gate::works {top 0.01 peak nan} disable 1e-9 66e-12 $vdd
} -returnCodes error -result {ngspice gave nan for peak of GCLK}

test measures-1.3 {a pulse above half of VDD with no crossing fails} -body {
    chl::icg_gate::works {top 1.2 peak 1.2} enable 1e-9 66e-12 $vdd
} -returnCodes error -result {GCLK went above half of VDD, and ngspice found no crossing}

test measures-1.4 {a low GCLK with no crossing is a fail, not a pass} -body {
    chl::icg_gate::works {top 0.002 peak 0.006} enable 1e-9 66e-12 $vdd
} -result 0

test measures-1.5 {an enabled run is timed from the CLK crossing} -body {
    list [chl::icg_gate::works {top 1.2 peak 1.2 rise50 1.0725e-9} enable 1e-9 66e-12 $vdd] \
        [chl::icg_gate::works {top 1.2 peak 1.2 rise50 1.0727e-9} enable 1e-9 66e-12 $vdd]
} -result {1 0}

test measures-1.6 {a 'failed' value is no number} -body {
    chl::spice::values {{top = failed}}
} -returnCodes error -result {ngspice gave 'failed' for top, which is no number}

# stimulus

test stimulus-1.1 {a setup offset runs from the GATE edge to the CLK rise} -body {
    set stimulus [chl::icg_gate::constraint_stimulus setup rise 150e-12 18.6e-12 18.6e-12 66e-12]
    lassign [lindex [dict get $stimulus edges] 0] pin gate
    list $pin [ps [expr {[dict get $stimulus clock] - $gate}]] [dict get $stimulus levels]
} -result {GATE 150 {CLK 0 GATE 0}}

test stimulus-1.2 {a hold offset runs from the CLK rise to the GATE edge, either way} -body {
    lmap offset {-300e-12 80e-12} {
        set stimulus [chl::icg_gate::constraint_stimulus hold fall $offset 2.5074e-9 18.6e-12 66e-12]
        set gate [lindex [lsearch -index 0 -inline [dict get $stimulus edges] GATE] 1]
        ps [expr {$gate - [dict get $stimulus clock]}]
    }
} -result {-300 80}

test stimulus-1.3 {CLK falls after every GATE edge is over, and the run goes on after} -body {
    set stimulus [chl::icg_gate::constraint_stimulus hold rise 500e-12 2.5074e-9 18.6e-12 66e-12]
    set gate [lindex [lsearch -index 0 -inline [dict get $stimulus edges] GATE] 1]
    set gate_end [expr {$gate + 2.5074e-9 / 1.2}]
    set fall [dict get $stimulus fall]
    list [expr {$fall - 18.6e-12 / 1.2 > $gate_end + 4 * 66e-12}] \
        [expr {[dict get $stimulus stop] > $fall + 4 * 66e-12}] \
        [lindex [dict get $stimulus edges] end 0] [lindex [dict get $stimulus edges] end 2]
} -result {1 1 CLK fall}

test stimulus-1.4 {the earliest ramp starts at the lead} -body {
    set stimulus [chl::icg_gate::constraint_stimulus hold fall -300e-12 2.5074e-9 18.6e-12 66e-12]
    set gate [lindex [lsearch -index 0 -inline [dict get $stimulus edges] GATE] 1]
    ps [expr {$gate - 2.5074e-9 / 1.2}]
} -result 10

# Liberty

test liberty-1.1 {a table point takes GATE slew from index_1 and CLK slew from index_2} -body {
    set table [chl::icg_gate::table [chl::icg_gate::library $fixture] chl_icg_x1 setup rise]
    lassign [chl::icg_gate::point $table 0 2] value gate clock
    list [ps $value] [ps $gate] [ps $clock]
} -result {181.2 18.6 2507}

test liberty-1.2 {the four tables are read, each in seconds} -body {
    set library [chl::icg_gate::library $fixture]
    lmap constraint $chl::icg_gate::constraints {
        ps [lindex [chl::icg_gate::point [chl::icg_gate::table $library chl_icg_x1 {*}$constraint] 2 0] 0]
    }
} -result {560.3 381.9 -466.2 -310.6}

test liberty-1.3 {a missing Liberty file fails} -body {
    chl::icg_gate::library [file join $work none.lib]
} -returnCodes error -match glob -result {Liberty file *none.lib is missing}

test liberty-1.4 {a cell missing from the Liberty fails} -body {
    chl::icg_gate::table [chl::icg_gate::library $fixture] chl_icg_x2 setup rise
} -returnCodes error -result {library (chlkgen_tt) has 0 cell groups named chl_icg_x2}

test liberty-1.5 {a missing GATE pin fails} -body {
    chl::icg_gate::table [chl::icg_gate::library [edited_fixture no_pin "pin (GATE)" "pin (E)"]] chl_icg_x1 setup rise
} -returnCodes error -result {cell (chl_icg_x1) has 0 pin groups named GATE}

test liberty-1.6 {a missing timing group fails} -body {
    set path [edited_fixture no_hold "timing_type : hold_rising" "timing_type : hold_falling"]
    chl::icg_gate::table [chl::icg_gate::library $path] chl_icg_x1 hold fall
} -returnCodes error -result {chl_icg_x1: pin GATE has 0 hold_rising groups against CLK}

test liberty-1.7 {a missing table fails} -body {
    set path [edited_fixture no_table "timing_type : setup_rising;\n        rise_constraint" \
        "timing_type : setup_rising;\n        other_constraint"]
    chl::icg_gate::table [chl::icg_gate::library $path] chl_icg_x1 setup rise
} -returnCodes error -result {timing () has 0 rise_constraint groups named *}

test liberty-1.8 {a garbled value fails} -body {
    chl::icg_gate::table [chl::icg_gate::library [edited_fixture garbled 0.1501 0.15x01]] chl_icg_x1 setup rise
} -returnCodes error -result {rise_constraint: '0.15x01' is no number}

test liberty-1.9 {a table with a row missing fails} -body {
    set path [edited_fixture short_table "\"0.1501, 0.1237, 0.1812\", \\\n" ""]
    chl::icg_gate::table [chl::icg_gate::library $path] chl_icg_x1 setup rise
} -returnCodes error -result {chl_icg_x1, GATE, setup_rising, rise_constraint: the values are not 3 by 3}

test liberty-1.10 {times in another unit fail} -body {
    chl::icg_gate::library [edited_fixture picoseconds {time_unit : "1ns"} {time_unit : "1ps"}]
} -returnCodes error -match glob -result {*gives times in 1ps, not in 1ns}

test liberty-1.11 {a netlist whose cell has other ports fails} -body {
    chl::icg_gate::ports [write_text [file join $work other_ports.spice] \
        ".subckt chl_icg_x1 CLK EN GCLK VDD VSS\n.ends\n"] chl_icg_x1
} -returnCodes error -match glob -result {netlist *: chl_icg_x1 has the ports CLK EN GCLK VDD VSS, not CLK GATE GCLK VDD VSS}

# ngspice that answers wrongly, through the whole bench

set stub_netlist [write_text [file join $work stub.spice] ".subckt chl_icg_x1 CLK GATE GCLK VDD VSS\n.ends\n"]
set stub_header [write_text [file join $work stub_header.spice] "* tt\n"]

proc fake_ngspice {name on_meas {on_tran {echo "No. of Data Rows : 201"}}} {
    set folder [makeDirectory fake_$name]
    set path [file join $folder ngspice]
    write_text $path [string cat "#!/bin/sh\n" \
        "while read line; do\n" \
        "  case \"\$line\" in\n" \
        "    \"echo @@end\") echo @@end;;\n" \
        "    tran*) $on_tran;;\n" \
        "    meas*) $on_meas;;\n" \
        "  esac\n" \
        "done\n"]
    file attributes $path -permissions 0755
    return $folder
}

proc bench_with {folder} {
    global fixture stub_header stub_netlist vdd work
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        chl::icg_gate::run chl_icg_x1 $fixture $stub_header $stub_netlist $vdd [file join $work run] {apply {line {}}}
    } finally {
        set ::env(PATH) $saved
    }
}

test fake-1.1 {a run with no measure line fails} -body {
    bench_with [fake_ngspice quiet {:}]
} -returnCodes error -result {ngspice measured no top of GCLK}

test fake-1.2 {a run whose measures all fail fails} -body {
    bench_with [fake_ngspice failing {name=$(echo "$line" | cut -d" " -f3); echo "Error: measure  $name  : out of interval"; echo " $line failed!"}]
} -returnCodes error -result {ngspice measured no top of GCLK}

test fake-1.3 {a run that gives nan fails} -body {
    bench_with [fake_ngspice nan {name=$(echo "$line" | cut -d" " -f3); echo "$name = nan"}]
} -returnCodes error -result {ngspice gave nan for top of GCLK}

test fake-1.4 {an ngspice that stops in a transient fails} -body {
    bench_with [fake_ngspice truncated {:} {echo "No. of Data Rows : 20"; exit 0}]
} -returnCodes error -match glob -result {ngspice stopped before answering*}

test fake-1.5 {a transient that writes no data fails, even with measures} -body {
    bench_with [fake_ngspice no_data {name=$(echo "$line" | cut -d" " -f3); echo "$name = 0.001"} {:}]
} -returnCodes error -match glob -result {ngspice wrote no transient*}

# the command as signoff runs it

proc command {settings args} {
    global root work stub_header stub_netlist
    set given [dict merge [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 \
        SIGNOFF_DIR [file join $work command] SIGNOFF_NETLIST $stub_netlist SIGNOFF_HEADER $stub_header] $settings]
    run_program icg_gate env {*}[lmap {name value} $given {string cat $name = $value}] \
        [info nameofexecutable] [file join $root bench icg_gate.tcl] {*}$args 2>@1
}

test command-1.1 {a corner with no Liberty exits 1 and prints no figure} -body {
    lassign [command {SIGNOFF_CORNER nokit} chl_icg_x1] status output
    list $status [string match *misjudged* $output] [string match "*chlkgen_nokit.lib is missing*" $output]
} -result {1 0 1}

test command-1.2 {a missing header exits 1} -body {
    lassign [command [list SIGNOFF_HEADER [file join $work none.spice]] -liberty $fixture chl_icg_x1] status output
    list $status [string match *misjudged* $output]
} -result {1 0}

test command-1.3 {a failing simulation exits 1 and prints no figure} -body {
    set folder [fake_ngspice command {:}]
    lassign [command [list PATH $folder:$::env(PATH)] -liberty $fixture chl_icg_x1] status output
    list $status [string match *misjudged* $output] [string match {*measured no top*} $output]
} -result {1 0 1}

# A second simulation: tests/cases/icg_setup_rise.sp, at tt on the
# schematic, puts GATE's rise 0.39221 ns before CLK's, 30% less than the
# fixture's 0.5603 ns at 2.5074 ns GATE slew and 18.6 ps CLK slew. Run once
# while this suite was written, it gave GCLK at most 2.24 mV while CLK was
# high. At the CLK crossing GATE stood at 0.713 V (59% of VDD) and the
# latch's x at 0.729 V, and y rose to no more than 74 mV, so the latch
# closed holding a 0. The reference instance rose to 1.2 V, 66.2 ps after
# CLK. 2.24 mV is far below the 1.08 V (90% of 1.2 V) of a full pulse, so
# the shortened setup fails, and the bench must judge it so.

set netlist_folder [file join $work schematic]

proc schematic {} {
    global root netlist_folder
    lassign [run_program netlist.sh bash [file join $root xschem netlist.sh] chl_icg_x1 $netlist_folder] status output
    if {$status != 0} {error "netlist.sh failed: $output"}
    return [file join $netlist_folder chl_icg_x1.spice]
}

proc second_run {netlist} {
    global cases work
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set folder [file join $work second]
    chl::spice::prepare $folder
    set text [string map [list @models@ $models @netlist@ $netlist] [read_text [file join $cases icg_setup_rise.sp]]]
    set deck [write_text [file join $folder icg_setup_rise.sp] $text]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set output [split [exec ngspice -b $deck 2>@1] \n]
    set found [chl::spice::errors $output]
    if {$found ne {}} {error "ngspice failed on icg_setup_rise.sp: [lindex $found 0]"}
    set values [chl::spice::values $output]
    foreach name {top peak gate_at_clk x_at_clk y_top reference_top reference50} {
        if {![dict exists $values $name]} {error "icg_setup_rise.sp measured no $name"}
    }
    return $values
}

test sim-1.1 {the bench judges setup rise at 2.5074 ns and 18.6 ps as a second run shows} -body {
    set netlist [schematic]
    set deck [second_run $netlist]
    set header [write_text [file join $work header_tt.spice] \
        [chl::spice::header [dict create name tt process tt vdd 1.2 temp 25]]]
    set folder [file join $work judged]
    file delete -force $folder
    chl::spice::prepare $folder
    set bench [chl::icg_gate::open_bench chl_icg_x1 $header $netlist $vdd $folder]
    try {
        set judged [chl::icg_gate::judge bench [chl::icg_gate::library $fixture] setup rise 2 0]
        set reference [chl::icg_gate::reference bench 18.6e-12]
    } finally {
        chl::icg_gate::close_bench $bench
    }
    set second_fails [expr {![chl::icg_gate::enables [dict get $deck top] Inf $reference $vdd]}]
    list [ps [dict get $judged shortened]] [dict get $judged at_value] [dict get $judged at_shortened] \
        $second_fails [format %.3g [dict get $deck top]] [format %.3g [dict get $deck gate_at_clk]] \
        [format %.3g [dict get $deck x_at_clk]] [expr {[dict get $deck y_top] < 0.1}] \
        [expr {[dict get $deck reference_top] > 1.19}] \
        [expr {abs([dict get $deck reference50] - 2.59221e-9 - $reference) < 1e-12}]
} -result {392.2 1 0 1 0.00224 0.713 0.729 1 1 1}

cleanupTests
file delete -force $scratch
