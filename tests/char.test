source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder char]
configure -tmpdir $scratch

source [file join $root char measure.tcl]
source [file join $root char liberty.tcl]
source [file join $root char specify.tcl]

# a cell whose score crosses 0 at the given offset, linearly, and is Inf
# below the cliff
proc linear_cell {limit slope cliff x} {
    if {$x < $cliff} {return Inf}
    expr {($limit - $x) * $slope}
}

# search

test search-1.1 {a linear score is found exactly between a pass and a fail} -body {
    format %.6g [chl::char::search {linear_cell 100.0 0.01 -Inf} 50.0 10.0 5]
} -result 100

test search-1.2 {a score of exactly 0 passes} -body {
    chl::char::bracket {{100.0 0.0} {99.0 0.001}}
} -result {{99.0 0.001} {100.0 0.0}}

test search-1.3 {a score just above 0 fails} -body {
    chl::char::bracket {{100.0 1e-12} {101.0 -0.01}}
} -result {{100.0 1e-12} {101.0 -0.01}}

test search-1.4 {behind a cliff the least passing offset is returned} -body {
    set found [chl::char::search {linear_cell 90.0 0.01 101.3} 130.0 10.0 8]
    list [format %.4g $found] [expr {$found >= 101.3}]
} -result {101.9 1}

test search-1.5 {the guess may lie on either side of the limit} -body {
    list [format %.6g [chl::char::search {linear_cell 100.0 0.01 -Inf} 150.0 10.0 5]] \
        [format %.6g [chl::char::search {linear_cell 100.0 0.01 -Inf} 50.0 10.0 5]]
} -result {100 100}

test search-1.6 {the closest fail and pass are taken in either order of trial} -body {
    list [chl::char::bracket {{80 1} {95 0.5} {120 -1} {105 -0.5}}] \
        [chl::char::bracket {{105 -0.5} {120 -1} {95 0.5} {80 1}}]
} -result {{{95 0.5} {105 -0.5}} {{95 0.5} {105 -0.5}}}

test search-1.7 {a pass below the highest fail does not count} -body {
    chl::char::bracket {{90 -1} {100 1} {110 -1}}
} -result {{100 1} {110 -1}}

test search-1.8 {a search that never fails is refused} -body {
    chl::char::search {linear_cell -1e9 0.01 -Inf} 0.0 1.0 4
} -returnCodes error -match glob -result {the search found no failing offset in 4 runs*}

test search-1.9 {a search that never passes is refused} -body {
    chl::char::search {linear_cell 1e9 0.01 1e12} 0.0 1.0 4
} -returnCodes error -match glob -result {the search found no working offset in 4 runs*}

test search-1.10 {a score that is no number is refused} -body {
    chl::char::search {apply {x {return garbled}}} 0.0 1.0 4
} -returnCodes error -result {an evaluation at 0.0 gave 'garbled', which is no score}

test search-1.11 {a search of one run is refused} -body {
    chl::char::search {linear_cell 100.0 0.01 -Inf} 0.0 1.0 1
} -returnCodes error -result {a search needs at least two evaluations}

test search-1.12 {the count of runs is exactly the one asked for} -setup {
    set ::calls 0
    proc counted {x} {incr ::calls; linear_cell 100.0 0.01 99.5 $x}
} -body {
    chl::char::search counted 0.0 10.0 7
    set ::calls
} -result 7

# guesses across a table

test guess-1.1 {an inner point adds its neighbours and takes their corner away} -body {
    chl::char::guess_at {{0 0} 1.0 {0 1} 3.0 {1 0} 2.0} {{0 1 2} {0 1 2}} 1 1 0.0
} -result {4.0 1}

test guess-1.2 {a third point on a row follows the line through the first two} -body {
    chl::char::guess_at {{0 0} 1.0 {0 1} 2.0} {{0 1 2} {0 1 3}} 0 2 0.0
} -result {4.0 1}

test guess-1.3 {the first point and a lone neighbour get twice the runs} -body {
    list [chl::char::guess_at {} {{0 1} {0 1}} 0 0 7.0] \
        [chl::char::guess_at {{0 0} 5.0} {{0 1} {0 1}} 0 1 7.0] \
        [chl::char::guess_at {{0 0} 5.0 {0 1} 6.0} {{0 1} {0 1}} 1 0 7.0]
} -result {{7.0 2} {5.0 2} {5.0 2}}

# picks

test pick-1.1 {the slowest side state is taken point by point, in both orders} -body {
    list [chl::char::slowest {{{1 5} {3 2}} {{2 4} {1 6}}}] [chl::char::slowest {{{2 4} {1 6}} {{1 5} {3 2}}}]
} -result {{{2 5} {3 6}} {{2 5} {3 6}}}

test pick-1.2 {tables of different sizes are refused} -body {
    chl::char::slowest {{{1 2}} {{1 2 3}}}
} -returnCodes error -result {tables of different sizes}

test pick-1.3 {the greatest of unequal values, in both orders} -body {
    list [chl::char::greatest {2.5e-15 2.7e-15}] [chl::char::greatest {2.7e-15 2.5e-15}]
} -result {2.7e-15 2.7e-15}

test pick-1.4 {nothing to pick from fails} -body {
    list [catch {chl::char::greatest {}}] [catch {chl::char::slowest {}}] [catch {chl::char::mean {}}]
} -result {1 1 1}

test pick-1.5 {a falling input's returned charge counts as drawn} -body {
    list [chl::char::drawn rise 2e-15] [chl::char::drawn fall -2e-15]
} -result {2e-15 2e-15}

# settling

test settle-1.1 {an output 1% from its rail is not settled, just inside it is} -body {
    list [chl::char::settled {last 1.188 idd 0 still 0} 1.2 1.2] \
        [chl::char::settled {last 1.1881 idd 0 still 0} 1.2 1.2]
} -result {0 1}

test settle-1.2 {a supply current 1 uA above leakage is not settled} -body {
    list [chl::char::settled {last 1.2 idd -1.2e-6 still -2e-7} 1.2 1.2] \
        [chl::char::settled {last 1.2 idd -1.1e-6 still -2e-7} 1.2 1.2]
} -result {0 1}

# limits of the scores

test limit-1.1 {a push-out of exactly 10% passes and one just over fails} -body {
    list [expr {[chl::char::pushout_score 110e-12 100e-12] <= 1e-12}] \
        [expr {[chl::char::pushout_score 110.1e-12 100e-12] > 0}]
} -result {1 1}

test limit-1.2 {a capture that never happens fails outright} -body {
    chl::char::pushout_score Inf 100e-12
} -result Inf

test limit-1.3 {a reference delay of 0 is refused} -body {
    chl::char::pushout_score 1e-10 0.0
} -returnCodes error -result {a reference delay of 0.0 s}

test limit-1.4 {a stored level moved by exactly 10% of VDD passes, just over fails} -body {
    list [expr {[chl::char::retention_score 0.1] <= 0}] [expr {[chl::char::retention_score 0.1001] > 0}]
} -result {1 1}

test limit-1.6 {a node 10% of VDD from its level is at it, just over is not} -body {
    list [chl::char::near_level 1.08 1.2 1.2] [chl::char::near_level 1.0799 1.2 1.2] \
        [chl::char::near_level 0.12 0.0 1.2] [chl::char::near_level 0.1201 0.0 1.2]
} -result {1 0 1 0}

test limit-1.5 {a measure that ngspice did not give fails by name} -body {
    chl::char::need {o50 1e-10} {o50 last} "in a test run"
} -returnCodes error -result {ngspice measured no last in a test run}

# ngspice that dies or complains

proc fake_ngspice {script} {
    set folder [makeDirectory fakebin]
    set path [file join $folder ngspice]
    write_text $path "#!/bin/sh\n$script\n"
    file attributes $path -permissions 0755
    return $folder
}

test session-1.1 {an ngspice that stops before answering fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice {exit 0}]:$saved
} -body {
    chl::spice::open_session [makeDirectory dead] "* deck"
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice stopped before answering*}

test session-1.2 {an ngspice that prints an error while loading fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice {echo "Error: unknown subckt: chl_nokit_x1"; while read line; do case "$line" in "echo @@end") echo @@end;; esac; done}]:$saved
} -body {
    chl::spice::open_session [makeDirectory complaining] "* deck"
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice failed loading *: Error: unknown subckt: chl_nokit_x1*}

test session-1.3 {a transient that writes no data fails, even with measures} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice {while read line; do case "$line" in "echo @@end") echo @@end;; meas*) echo "o50 = 1e-10";; esac; done}]:$saved
} -body {
    set session [chl::spice::open_session [makeDirectory silent] "* deck"]
    chl::spice::run $session {} 1e-9 {{o50 when v(q)=0.6 rise=1}}
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -match glob -result {ngspice wrote no transient*}

# ngspice output

test spice-1.1 {measures are read, failed ones left out} -body {
    chl::spice::values {
        {ngspice 3 -> meas tran o50 when v(q)=0.6 rise=1}
        {o50                 =  1.234500e-10}
        {Error: measure  o80  when(WHEN) : out of interval}
        { meas tran o80 when v(q)=0.96 rise=1 failed!}
        {qdd                 =  -2.1e-15 from=  0.000000e+00 to=  1.0e-09}
    }
} -result {o50 1.234500e-10 qdd -2.1e-15}

test spice-1.2 {a garbled number fails and is never read as 0} -body {
    chl::spice::values {{o50 = 1.2x3e-10}}
} -returnCodes error -result {ngspice gave '1.2x3e-10' for o50, which is no number}

test spice-1.3 {a value given twice fails} -body {
    chl::spice::values {{o50 = 1e-10} {o50 = 2e-10}}
} -returnCodes error -result {ngspice gave o50 twice}

test spice-1.4 {errors are found, failed measures are not errors} -body {
    chl::spice::errors {
        {Error: measure  o80  when(WHEN) : out of interval}
        { meas tran o80 when v(q)=0.96 rise=1 failed!}
        {doAnalyses: TRAN:  Timestep too small; time = 1e-10}
        {Error: unknown subckt: xdut d gate q vdd vss chl_nokit}
    }
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-10} {Error: unknown subckt: xdut d gate q vdd vss chl_nokit}}

test spice-1.5 {a ramp lasts its slew over 60% of the swing, centred on its time} -body {
    chl::spice::ramp 0 {{1e-9 rise 0.6e-10}} 1.2
} -result {0 0 9.5e-10 0 1.05e-09 1.2}

test spice-1.6 {a pulse shorter than its edges stays within the rails} -body {
    chl::spice::ramp 0 {{1e-9 rise 1.2e-9} {1.5e-9 fall 1.2e-9}} 1.2
} -result {0 0 5e-10 0.3 2e-09 0.3 2.5e-09 0}

test spice-1.7 {an edge that would start before 0 is refused} -body {
    chl::spice::ramp 0 {{1e-11 rise 1e-10}} 1.2
} -returnCodes error -match glob -result {an edge at 1e-11 s with slew 1e-10 s starts before 0}

test spice-1.8 {a misspelt direction is refused} -body {
    chl::spice::ramp 0 {{1e-9 up 1e-10}} 1.2
} -returnCodes error -result {an edge rises or falls, not 'up'}

test spice-1.9 {a corner of an unknown process is refused} -body {
    chl::spice::header {name nokit process xx vdd 1.2 temp 25}
} -returnCodes error -result {corner nokit: unknown process 'xx'}

# corners

test corners-1.1 {the locked corners are read} -body {
    lmap corner [chl::corners::read [file join $root signoff chlkgen.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt tt 1.2 25} {ss ss 1.08 125} {ff ff 1.32 -40}}

test corners-1.2 {a corner with no vdd fails} -body {
    chl::corners::read [write_text [makeFile {} novdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\n"]
} -returnCodes error -match glob -result {*the corner at line 1 has no vdd}

test corners-1.3 {a garbled line fails} -body {
    chl::corners::read [write_text [makeFile {} garbled.toml] "\[\[corner\]\]\nname \"tt\"\n"]
} -returnCodes error -match glob -result {*line 2: cannot read 'name "tt"'}

test corners-1.4 {a vdd that is no number fails} -body {
    chl::corners::read [write_text [makeFile {} badvdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 25\n"]
} -returnCodes error -match glob -result {*vdd = 1.2V is neither a string nor a number}

test corners-1.5 {a missing limits file fails} -body {
    chl::corners::read [file join $scratch none.toml]
} -returnCodes error -match glob -result {limits file * is missing}

test corners-1.6 {a corner named twice fails} -body {
    set one "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n"
    chl::corners::read [write_text [makeFile {} twice.toml] $one$one]
} -returnCodes error -match glob -result {*names a corner twice: tt tt}

test corners-1.7 {an unknown corner is refused} -body {
    chl::corners::find [chl::corners::read [file join $root signoff chlkgen.limits.toml]] nokit
} -returnCodes error -result {no corner nokit: known are tt, ss, ff}

# raw measurements

test raw-1.1 {raw measurements come back as written} -body {
    set path [file join [makeDirectory raw] good.tcl]
    chl::char::write_raw $path {cell c corner tt group power vdd 1.2 temp 25 leakage {{{D 0} 1e-10}}}
    dict get [chl::char::read_raw $path] leakage
} -result {{{D 0} 1e-10}}

test raw-1.2 {missing raw measurements fail} -body {
    chl::char::read_raw [file join $scratch raw none.tcl]
} -returnCodes error -match glob -result {measurements * are missing}

test raw-1.3 {garbled raw measurements fail} -body {
    chl::char::read_raw [write_text [makeFile {} garbled.tcl] "cell \{c\n"]
} -returnCodes error -match glob -result {measurements * are not a dictionary}

test raw-1.4 {raw measurements without a corner fail} -body {
    chl::char::read_raw [write_text [makeFile {} nocorner.tcl] "cell c group power vdd 1.2 temp 25\n"]
} -returnCodes error -match glob -result {measurements * have no corner}

test raw-1.5 {an unknown group is refused before any run} -body {
    chl::char::measure chl_dlhq_x1 tt nokit none.spice $scratch
} -returnCodes error -result {unknown group 'nokit': delays, constraints or power}

test raw-1.6 {an unknown cell is refused} -body {
    chl::char::plan chl_nokit_x1
} -returnCodes error -match glob -result {unknown cell 'chl_nokit_x1'*}

test raw-1.7 {a netlist without the cell fails} -body {
    chl::char::ports [write_text [makeFile {} other.spice] ".subckt other A Y\n.ends\n"] chl_dlhq_x1
} -returnCodes error -match glob -result {netlist * has no .subckt chl_dlhq_x1}

# Liberty writer

test liberty-1.1 {a figure that is no finite number is refused} -body {
    list [catch {chl::liberty::number Inf 1}] [catch {chl::liberty::number garbled 1}] [chl::liberty::number 1.5e-10 1e9]
} -result {1 1 0.15}

test liberty-1.2 {a table with a row too short is refused} -body {
    chl::liberty::table cell_rise T {{1 2} {1 2}} {{1 2} {3}} 1
} -returnCodes error -result {cell_rise has a row of 1 values for 2 index points}

test liberty-1.3 {measurements made at another voltage are refused} -body {
    chl::liberty::check_raw {cell c corner tt group power vdd 1.08 temp 25} c {name tt vdd 1.2 temp 25} power
} -returnCodes error -result {measurements of c power were made at vdd 1.08, the corner has 1.2}

test liberty-1.4 {measurements of another corner are refused} -body {
    chl::liberty::check_raw {cell c corner ss group power vdd 1.2 temp 25} c {name tt vdd 1.2 temp 25} power
} -returnCodes error -result {measurements of c power at tt say corner ss}

test liberty-1.5 {a LEF without SIZE fails} -body {
    chl::liberty::area [write_text [makeFile {} nosize.lef] "MACRO c\nEND c\n"]
} -returnCodes error -match glob -result {LEF * has no SIZE}

# Liberty reader and the Verilog specify writer

set small_lib {
library (small) {
  cell (c) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (T) { values ("1, 2", "3, 4"); }
        cell_fall (T) { values ("5, 6", "7, 8"); }
      }
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (T) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (T) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (C) { values ("0.11, 0", "0, 0"); }
        fall_constraint (C) { values ("0.12, 0", "0, 0"); }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (C) { values ("-0.05, 0", "0, 0"); }
        fall_constraint (C) { values ("-0.06, 0", "0, 0"); }
      }
    }
    pin (G) {
      direction : "input";
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (P) { values ("0.2, 0.3"); }
      }
    }
    latch (IQ,IQN) { data_in : "D"; enable : "G"; }
  }
}
}

test specify-1.1 {delays come from the second point, rise before fall, limits from the first} -body {
    chl::specify::block [chl::libread::parse $small_lib] c
} -result {  specify
    (D => Q) = (4.0000, 8.0000);
    (posedge G => (Q : D)) = (0.4000, 0.8000);
    $setuphold(negedge G, D, 0.1200, -0.0500);
    $width(posedge G, 0.2000);
  endspecify}

test specify-1.2 {the greater of the rise and fall limits is taken, in both orders} -body {
    set swapped [string map {rise_constraint fall_constraint fall_constraint rise_constraint} $small_lib]
    regexp -inline {\$setuphold[^;]*} [chl::specify::block [chl::libread::parse $swapped] c]
} -result {{$setuphold(negedge G, D, 0.1200, -0.0500)}}

test specify-1.3 {a body without endmodule is refused} -body {
    set lib [write_text [makeFile {} small.lib] $small_lib]
    chl::specify::write c [write_text [makeFile {} body.v] "module c (D, G, Q);\n"] $lib [file join $scratch c.v]
} -returnCodes error -match glob -result {* has no endmodule}

test specify-1.4 {a body with its own specify block is refused} -body {
    set lib [write_text [makeFile {} small.lib] $small_lib]
    chl::specify::write c [write_text [makeFile {} body.v] "module c;\nspecify\nendspecify\nendmodule\n"] $lib [file join $scratch c.v]
} -returnCodes error -match glob -result {* has a specify block of its own}

test libread-1.1 {a string that never ends fails} -body {
    chl::libread::parse "library (x) \{ comment : \"open; \}"
} -returnCodes error -match glob -result {a string that never ends*}

test libread-1.2 {an attribute without its semicolon fails} -body {
    chl::libread::parse "library (x) \{ a : 1 b : 2; \}"
} -returnCodes error -result {expected ';', found 'b'}

test libread-1.3 {a group that never ends fails} -body {
    chl::libread::parse "library (x) \{ cell (c) \{ area : 1; \}"
} -returnCodes error -result {the group library (x) never ends}

test libread-1.4 {a table value that is no number fails} -body {
    set library [chl::libread::parse "library (x) \{ t (T) \{ values (\"1, 2x\"); \} \}"]
    chl::libread::values [chl::libread::child $library t]
} -returnCodes error -result {t: '2x' is no number}

# the clock mux

set mux_plan [chl::char::plan chl_ckmux2_x1]
set latch_plan [chl::char::plan chl_dlhq_x1]

proc mux {levels} {
    expr {[dict get $levels S] ? [dict get $levels A1] : [dict get $levels A0]}
}

test mux-1.1 {the clock mux has three inputs, one output, no storage and no clock} -body {
    lmap key {inputs outputs storage function group clocks latch} {dict get $mux_plan $key}
} -result {{A0 A1 S} X {} {X (!S*A0)+(S*A1)} {} {} {}}

test mux-1.2 {arcs, senses and whens of the clock mux} -body {
    lmap arc [dict get $mux_plan delays] {
        list [dict get $arc related] [dict get $arc pin] [dict get $arc type] [dict get $arc sense] \
            [expr {[dict exists $arc when] ? [chl::liberty::when_text [dict get $arc when]] : {}}]
    }
} -result {{A0 X combinational positive_unate {}} {A1 X combinational positive_unate {}} {S X combinational positive_unate !A0&A1} {S X combinational negative_unate A0&!A1}}

test mux-1.3 {A0 starts with S low at both levels of A1, A1 with S high at both levels of A0} -body {
    lmap arc [lrange [dict get $mux_plan delays] 0 1] {
        set related [dict get $arc related]
        set side [expr {$related eq "A0" ? "A1" : "A0"}]
        set found [list $related]
        dict for {edge starts} [dict get $arc cases] {
            lappend found $edge [lsort [lmap levels $starts {list [dict get $levels S] [dict get $levels $side]}]]
        }
        set found
    }
} -result {{A0 rise {{0 0} {0 1}} fall {{0 0} {0 1}}} {A1 rise {{1 0} {1 1}} fall {{1 0} {1 1}}}}

test mux-1.4 {every start leaves X at the level that its edge moves away from} -body {
    set wrong {}
    foreach arc [dict get $mux_plan delays] {
        set related [dict get $arc related]
        dict for {edge starts} [dict get $arc cases] {
            foreach levels $starts {
                set moved [dict replace $levels $related [expr {1 - [dict get $levels $related]}]]
                set unate [expr {[dict get $arc sense] eq "positive_unate"}]
                if {[mux $levels] != ($edge eq "fall") || [mux $moved] != ($edge eq "rise")
                        || [dict get $moved $related] != ($unate == ($edge eq "rise"))} {
                    lappend wrong [list $related $edge $levels]
                }
            }
        }
    }
    set wrong
} -result {}

test mux-1.5 {every quiet edge leaves X where it is, and each input has two} -body {
    set wrong {}
    set counts {}
    foreach entry [dict get $mux_plan quiet] {
        set pin [dict get $entry pin]
        set low [dict merge [dict get $entry when] [list $pin 0]]
        set high [dict merge [dict get $entry when] [list $pin 1]]
        if {[mux $low] != [mux $high]} {lappend wrong $entry}
        dict incr counts $pin
    }
    list $wrong $counts
} -result {{} {A0 2 A1 2 S 2}}

test mux-1.6 {leakage covers the eight input states once each, with X from the function} -body {
    set states [dict get $mux_plan states]
    list [llength [lsort -unique [lmap state $states {dict remove $state X}]]] \
        [lmap state $states {expr {[dict get $state X] == [mux $state]}}]
} -result {8 {1 1 1 1 1 1 1 1}}

test mux-1.7 {the model of the clock mux takes A1 while S is high and A0 while S is low} -body {
    read_text [file join $root verilog src chl_ckmux2_x1.v]
} -match glob -result {*module chl_ckmux2_x1 (A0, A1, S, X);*assign X = S ? A1 : A0;*endmodule*}

# whens of arcs

test when-1.1 {every arc of the clock mux starts where its when holds} -body {
    lmap arc [dict get $mux_plan delays] {chl::char::check_when $arc}
} -result {{} {} {} {}}

test when-1.2 {an arc whose when fails in one of its starts is refused} -body {
    chl::char::check_when {pin X related S when {A0 0 A1 1}
        cases {rise {{A0 0 A1 1 S 0}} fall {{A0 0 A1 1 S 1} {A0 1 A1 1 S 1}}}}
} -returnCodes error -result {the arc from S to X with when !A0&A1 starts its fall from A0&A1&S}

test when-1.3 {a when that names a pin its start does not set is refused} -body {
    chl::char::check_when {pin X related S when {A0 0 B 1} cases {rise {{A0 0 A1 1 S 0}}}}
} -returnCodes error -result {the arc from S to X with when !A0&B starts its rise from !A0&A1&!S}

test when-1.4 {a when level of 0 or 1 is written, 2, a garbled or an empty when is refused} -body {
    list [chl::liberty::when_text {A0 0 A1 1}] \
        [catch {chl::liberty::when_text {A0 0 A1 2}} message] $message \
        [catch {chl::liberty::when_text {A0 0 A1}} message] $message \
        [catch {chl::liberty::when_text {}} message] $message
} -result {!A0&A1 1 {a when gives A1 the level '2'} 1 {'A0 0 A1' is no when} 1 {'' is no when}}

# sessions and constraints of a cell without storage

test held-1.1 {a cell without storage holds nothing, a latch holds its two nodes} -body {
    list [chl::char::held [dict create cell chl_ckmux2_x1 vdd 1.2 plan $mux_plan] {}] \
        [chl::char::held [dict create cell chl_dlhq_x1 vdd 1.2 plan $latch_plan] {Q 1}]
} -result {{} {{.ic v(xdut.x)=0.0} {.ic v(xdut.y)=1.2}}}

test held-1.2 {a level asked of an output that stores nothing is refused} -body {
    chl::char::held [dict create cell chl_ckmux2_x1 vdd 1.2 plan $mux_plan] {X 1}
} -returnCodes error -result {chl_ckmux2_x1: X stores nothing, so it has no level to hold}

test constraints-1.1 {a cell without a latch gets no constraints and starts no ngspice} -setup {
    set saved $::env(PATH)
    set marker [file join $scratch started-mux]
    set ::env(PATH) [fake_ngspice "touch $marker; exit 0"]:$saved
} -body {
    set netlist [write_text [makeFile {} mux.spice] ".subckt chl_ckmux2_x1 A0 A1 S X VDD VSS\n.ends\n"]
    set data [chl::char::measure chl_ckmux2_x1 tt constraints $netlist [makeDirectory mux]]
    list [dict get $data constraints] [dict get $data runs] [file exists $marker] \
        [dict get [chl::char::read_raw [file join $scratch mux chl_ckmux2_x1 tt constraints.tcl]] constraints]
} -cleanup {
    set ::env(PATH) $saved
} -result {{} 0 0 {}}

test constraints-1.2 {the latch's constraints start ngspice, so a dead one fails} -setup {
    set saved $::env(PATH)
    set marker [file join $scratch started-latch]
    set ::env(PATH) [fake_ngspice "touch $marker; exit 0"]:$saved
} -body {
    set netlist [write_text [makeFile {} latch.spice] ".subckt chl_dlhq_x1 D GATE Q VDD VSS\n.ends\n"]
    list [catch {chl::char::measure chl_dlhq_x1 tt constraints $netlist [makeDirectory latch]} message] \
        [string match {ngspice stopped before answering*} $message] [file exists $marker]
} -cleanup {
    set ::env(PATH) $saved
    file delete $marker
} -result {1 1 1}

test constraints-1.3 {a netlist of the mux without S is refused before any run} -body {
    set netlist [write_text [makeFile {} nos.spice] ".subckt chl_ckmux2_x1 A0 A1 X VDD VSS\n.ends\n"]
    chl::char::measure chl_ckmux2_x1 tt constraints $netlist [makeDirectory nos]
} -returnCodes error -match glob -result {netlist *nos.spice: chl_ckmux2_x1 has no port S}

# Liberty of a cell without storage, from small made-up measurements

# raw data of every group for a plan, every figure a constant
proc fake_raws {cell plan} {
    set head [dict create cell $cell corner tt vdd 1.2 temp 25]
    set table [lrepeat 7 [lrepeat 7 1e-10]]
    set energy [lrepeat 7 [lrepeat 7 1e-15]]
    set arcs [lmap arc [dict get $plan delays] {
        set result [dict remove $arc cases]
        foreach edge {rise fall} {dict set result $edge [dict create delay $table transition $table energy $energy]}
        set result
    }]
    set constraints {}
    set latch [dict get $plan latch]
    if {$latch ne {}} {
        set square [lrepeat 3 [lrepeat 3 5e-11]]
        set data [dict get $latch data]
        set enable [dict get $latch enable]
        lappend constraints [dict create pin $data related $enable type setup_falling rise $square fall $square] \
            [dict create pin $data related $enable type hold_falling rise $square fall $square] \
            [dict create pin $enable related $enable type min_pulse_width rise {1e-10 1e-10 1e-10}]
    }
    set capacitance [dict create]
    foreach pin [dict get $plan inputs] {dict set capacitance $pin {rise 2e-15 fall 2e-15}}
    dict create \
        delays [dict merge $head [dict create group delays arcs $arcs]] \
        constraints [dict merge $head [dict create group constraints constraints $constraints]] \
        power [dict merge $head [dict create group power \
            leakage [lmap state [dict get $plan states] {list $state 2e-10}] \
            passive [lmap entry [dict get $plan quiet] {dict merge $entry [dict create rise [lrepeat 7 1e-16] fall [lrepeat 7 1e-16]]}] \
            capacitance $capacitance]]
}

# the cell group that the writer gives for the raw data, parsed back
proc written_cell {cell raws} {
    set chl::liberty::lines {}
    set chl::liberty::depth 0
    set lef [write_text [makeFile {} $cell.lef] "MACRO $cell\n  SIZE 5.28 BY 3.78 ;\nEND $cell\n"]
    chl::liberty::cell $cell {name tt vdd 1.2 temp 25} $raws $lef
    chl::libread::child [chl::libread::parse "library (t) \{\n[join $chl::liberty::lines \n]\n\}"] cell $cell
}

test liberty-2.1 {a when goes after timing_type in its timing group, arcs without one have none} -body {
    set group [written_cell chl_ckmux2_x1 [fake_raws chl_ckmux2_x1 $mux_plan]]
    lmap timing [chl::libread::children [chl::libread::child $group pin X] timing] {
        dict get $timing attributes
    }
} -result {{{related_pin A0} {timing_sense positive_unate} {timing_type combinational}} {{related_pin A1} {timing_sense positive_unate} {timing_type combinational}} {{related_pin S} {timing_sense positive_unate} {timing_type combinational} {when !A0&A1}} {{related_pin S} {timing_sense negative_unate} {timing_type combinational} {when A0&!A1}}}

test liberty-2.2 {a when goes after related_pin in the internal power of its arc} -body {
    set group [written_cell chl_ckmux2_x1 [fake_raws chl_ckmux2_x1 $mux_plan]]
    lmap power [chl::libread::children [chl::libread::child $group pin X] internal_power] {
        dict get $power attributes
    }
} -result {{{related_pin A0}} {{related_pin A1}} {{related_pin S} {when !A0&A1}} {{related_pin S} {when A0&!A1}}}

test liberty-2.3 {a cell without storage writes no latch or ff group and no clock, the latch writes its own} -body {
    lmap {cell plan} [list chl_ckmux2_x1 $mux_plan chl_dlhq_x1 $latch_plan] {
        set group [written_cell $cell [fake_raws $cell $plan]]
        list [llength [chl::libread::children $group latch]] [llength [chl::libread::children $group ff]] \
            [lmap pin [chl::libread::children $group pin] {
                if {![chl::libread::has $pin clock]} continue
                lindex [dict get $pin names] 0
            }]
    }
} -result {{0 0 {}} {1 0 GATE}}

test liberty-2.4 {leakage whens name the inputs and the stored outputs, never an output that follows} -body {
    lmap {cell plan} [list chl_ckmux2_x1 $mux_plan chl_dlhq_x1 $latch_plan] {
        set group [written_cell $cell [fake_raws $cell $plan]]
        lmap leakage [chl::libread::children $group leakage_power] {chl::libread::attribute $leakage when}
    }
} -result {{!A0&!A1&!S A0&!A1&!S !A0&A1&!S A0&A1&!S !A0&!A1&S A0&!A1&S !A0&A1&S A0&A1&S} {!D&!GATE&!Q !D&!GATE&Q !D&GATE&!Q D&!GATE&!Q D&!GATE&Q D&GATE&Q}}

test liberty-2.5 {the function of X is written in the kit's form} -body {
    set group [written_cell chl_ckmux2_x1 [fake_raws chl_ckmux2_x1 $mux_plan]]
    chl::libread::attribute [chl::libread::child $group pin X] function
} -result {(!S*A0)+(S*A1)}

test liberty-2.6 {a garbled when in the measurements is refused} -body {
    set raws [fake_raws chl_ckmux2_x1 $mux_plan]
    dict set raws delays arcs [lmap arc [dict get $raws delays arcs] {
        if {[dict exists $arc when]} {dict set arc when {A0 low A1 1}}
        set arc
    }]
    written_cell chl_ckmux2_x1 $raws
} -returnCodes error -result {a when gives A0 the level 'low'}

test liberty-2.7 {seven leakage states of the mux's eight are refused} -body {
    set raws [fake_raws chl_ckmux2_x1 $mux_plan]
    dict set raws power leakage [lrange [dict get $raws power leakage] 0 end-1]
    written_cell chl_ckmux2_x1 $raws
} -returnCodes error -result {chl_ckmux2_x1 has 7 leakage states, its plan 8}

test liberty-2.8 {measurements without their constraints group are refused} -body {
    written_cell chl_ckmux2_x1 [dict remove [fake_raws chl_ckmux2_x1 $mux_plan] constraints]
} -returnCodes error -result {no constraints measurements of chl_ckmux2_x1}

# specify paths of two arcs

# a mux whose two S arcs have the given delays at the second point, rise and fall
proc two_arcs {first second} {
    set text "library (small) \{\n  cell (m) \{\n    pin (X) \{\n      direction : \"output\";\n"
    foreach {related when delays} [list A0 {} {0.1 0.2} S !A0&A1 $first S A0&!A1 $second] {
        lassign $delays rise fall
        append text "      timing () \{\n        related_pin : \"$related\";\n        timing_type : combinational;\n"
        if {$when ne {}} {append text "        when : \"$when\";\n"}
        append text "        cell_rise (T) \{ values (\"0, 0\", \"0, $rise\"); \}\n"
        append text "        cell_fall (T) \{ values (\"0, 0\", \"0, $fall\"); \}\n      \}\n"
    }
    append text "    \}\n  \}\n\}\n"
    chl::specify::block [chl::libread::parse $text] m
}

test specify-2.1 {two arcs of one path give one path at the greater delays, greater first} -body {
    two_arcs {0.35 0.42} {0.31 0.40}
} -result {  specify
    (A0 => X) = (0.1000, 0.2000);
    (S => X) = (0.3500, 0.4200);
  endspecify}

test specify-2.2 {two arcs of one path give one path at the greater delays, greater last} -body {
    two_arcs {0.31 0.40} {0.35 0.42}
} -result {  specify
    (A0 => X) = (0.1000, 0.2000);
    (S => X) = (0.3500, 0.4200);
  endspecify}

test specify-2.3 {the greater rise and the greater fall may come from different arcs, in both orders} -body {
    list [regexp -inline {\(S => X\)[^;]*} [two_arcs {0.35 0.40} {0.31 0.42}]] \
        [regexp -inline {\(S => X\)[^;]*} [two_arcs {0.31 0.42} {0.35 0.40}]]
} -result {{{(S => X) = (0.3500, 0.4200)}} {{(S => X) = (0.3500, 0.4200)}}}

test specify-2.4 {arcs a tenth of a picosecond apart give the greater, in both orders} -body {
    list [regexp -inline {\(S => X\)[^;]*} [two_arcs {0.3501 0.4} {0.35 0.4}]] \
        [regexp -inline {\(S => X\)[^;]*} [two_arcs {0.35 0.4} {0.3501 0.4}]]
} -result {{{(S => X) = (0.3501, 0.4000)}} {{(S => X) = (0.3501, 0.4000)}}}

test specify-2.5 {a garbled delay in the second arc of a path fails} -body {
    two_arcs {0.35 0.42} {0.31 0.4x}
} -returnCodes error -result {cell_fall: '0.4x' is no number}

test specify-2.6 {the mux's Liberty gives one path from each input} -body {
    set chl::liberty::lines {}
    set chl::liberty::depth 0
    set lef [write_text [makeFile {} mux.lef] "MACRO chl_ckmux2_x1\n  SIZE 5.28 BY 3.78 ;\nEND chl_ckmux2_x1\n"]
    chl::liberty::cell chl_ckmux2_x1 {name tt vdd 1.2 temp 25} [fake_raws chl_ckmux2_x1 $mux_plan] $lef
    set library [chl::libread::parse "library (t) \{\n[join $chl::liberty::lines \n]\n\}"]
    regexp -all -inline {\([A-Z0-9]+ => X\)} [chl::specify::block $library chl_ckmux2_x1]
} -result {{(A0 => X)} {(A1 => X)} {(S => X)}}

cleanupTests
file delete -force $scratch
