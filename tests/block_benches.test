source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Two cases read the built netlist and one runs Icarus on it, so run this
# after make block.

set scratch [scratch_folder block-benches]
configure -tmpdir $scratch
set work [file join $scratch work]
file mkdir $work

source [file join $root block route.tcl]
source [file join $root block function.tcl]

set cases [file join $root tests cases]
set route_fixture [file join $root tests fixtures route_serial_adder.log]

proc case_text {name} {read_text [file join $::cases $name]}

# a copy of a text with one line replaced, the line given whole
proc edited {text from to} {
    set lines [split $text \n]
    set at [lsearch -exact $lines $from]
    if {$at < 0} {error "'$from' is not in the text"}
    join [lreplace $lines $at $at {*}$to] \n
}

# a bench script copied into a root of its own with no build, run as a program
proc run_alone {script {path {}} args} {
    set folder [file join $::work alone-[file rootname $script]]
    foreach name [list block/$script block/netlist.tcl common/util.tcl] {
        file mkdir [file dirname [file join $folder $name]]
        file copy -force [file join $::root $name] [file join $folder $name]
    }
    set saved $::env(PATH)
    if {$path ne {}} {set ::env(PATH) $path}
    try {
        set status [catch {exec [info nameofexecutable] [file join $folder block $script] {*}$args 2>@1} output options]
    } finally {
        set ::env(PATH) $saved
    }
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $code [string trimright [string map {"child process exited abnormally" {}} $output]]
}

# detailed-routing log

test route-1.1 {the real log's count before completion is 0, after counts of 25 and 1} -body {
    chl::block::violations [read_text $route_fixture]
} -result {violations 0 iterations 3}

test route-1.2 {a route that ends with one violation gives 1} -body {
    chl::block::violations [case_text block_route_one.log]
} -result {violations 1 iterations 2}

test route-1.3 {a log with no count line fails} -body {
    chl::block::violations [case_text block_route_no_count.log]
} -returnCodes error -result {no violation count before the completion on line 4}

test route-1.4 {a log with no completion line fails} -body {
    chl::block::violations [case_text block_route_unfinished.log]
} -returnCodes error -result {detailed routing never completed: no DRT-0198 line}

test route-1.5 {a count that is not a number fails} -body {
    chl::block::violations [case_text block_route_garbled.log]
} -returnCodes error -result {line 3: cannot read a violation count from '[INFO DRT-0199]   Number of violations = 1O.'}

test route-1.6 {a negative count, a count with no period and a garbled completion fail} -body {
    set text [read_text $route_fixture]
    set last {[INFO DRT-0199]   Number of violations = 0.}
    lmap to [list {[INFO DRT-0199]   Number of violations = -1.} {[INFO DRT-0199]   Number of violations = 0} \
            {[INFO DRT-0199] Number of violations: 0.}] {
        catch {chl::block::violations [edited $text $last [list $to]]} message
        set message
    }
} -result {{line 121: cannot read a violation count from '[INFO DRT-0199]   Number of violations = -1.'} {line 121: cannot read a violation count from '[INFO DRT-0199]   Number of violations = 0'} {line 121: cannot read a violation count from '[INFO DRT-0199] Number of violations: 0.'}}

test route-1.7 {a count after the completion belongs to an unfinished route and fails} -body {
    set text [read_text $route_fixture]
    append text "\n\[INFO DRT-0195\] Start 0th optimization iteration.\n\[INFO DRT-0199\]   Number of violations = 3.\n"
    chl::block::violations $text
} -returnCodes error -result {line 153: a violation count after the completion on line 146}

test route-1.8 {the bench prints the count of a log and fails on a missing one} -setup {
    set saved [list $chl::block::route_log $chl::block::results]
    set chl::block::results [file join $work results]
    file mkdir $chl::block::results
    write_text [file join $chl::block::results 6_final.v] "module serial_adder (a, q);\n chl_dlhq_x1 u_latch (.D(a), .GATE(a), .Q(q));\nendmodule\n"
} -body {
    set chl::block::route_log $route_fixture
    chl::block::route_main
    set chl::block::route_log [file join $work nothing.log]
    chl::block::route_main
} -cleanup {
    lassign $saved chl::block::route_log chl::block::results
} -returnCodes error -output "block_route: serial_adder routed in 3 iterations of detailed routing\nviolations = 0\n" \
    -match glob -result "the detailed-routing log */nothing.log is missing"

test route-1.9 {the script with no build exits 1 and prints no figure} -body {
    run_alone route.tcl
} -match glob -result {1 {route: the routed netlist */build/block/results/ihp-sg13g2/serial_adder/base/6_final.v is missing}}

test route-1.10 {the script given an argument prints its usage and exits 2} -body {
    run_alone route.tcl {} extra
} -result {2 {usage: route.tcl}}

# cells that signoff hands over

test cells-1.1 {the chlkgen cells of the built netlist are found once each} -body {
    chl::block::used_cells [chl::read_file [file join $root build block netlist serial_adder.v] "the block netlist"]
} -result {chl_ckmux2_x1 chl_dlhq_x1 chl_icg_x1}

test cells-1.2 {a signoff netlist that lacks a cell of the block fails} -setup {
    set ::env(SIGNOFF_NETLIST) [write_text [file join $work cells.spice] \
        ".subckt chl_dlhq_x1 D GATE Q VDD VSS\n.ends\n.SUBCKT chl_icg_x1 CLK GATE GCLK VDD VSS\n.ends\n"]
} -body {
    list [catch {chl::block::check_signoff_cells {chl_dlhq_x1 chl_icg_x1}}] \
        [catch {chl::block::check_signoff_cells {chl_ckmux2_x1 chl_dlhq_x1}} message] $message
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -result {0 1 {the block uses chl_ckmux2_x1, which the signoff netlist does not define}}

test cells-1.3 {a signoff netlist that is named but missing fails} -setup {
    set ::env(SIGNOFF_NETLIST) [file join $work no_cells.spice]
} -body {
    chl::block::check_signoff_cells chl_dlhq_x1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {the signoff netlist */no_cells.spice is missing}

# simulation log

test sum-1.1 {sums are taken modulo 2^16} -body {
    list [chl::block::expected 0xffff 0x0001] [chl::block::expected 0xffff 0xffff] [chl::block::expected 0x1234 0x4321]
} -result {0 65534 21845}

test sum-1.2 {carries at the ends of the word} -body {
    list [chl::block::carry_out_of_first 1 1] [chl::block::carry_out_of_first 1 2] \
        [chl::block::carry_into_last 0x4000 0x4000] [chl::block::carry_into_last 0x7fff 0x0001] \
        [chl::block::carry_into_last 0x8000 0x8000] [chl::block::carry_into_last 0x3fff 0x3fff]
} -result {1 0 1 1 0 0}

test sim-1.1 {a log with every sum right counts none wrong} -body {
    set judged [chl::block::judge [chl::block::words [case_text block_sim_right.log]]]
    list [dict get $judged wrong] [llength [dict get $judged lines]] [lsearch -all [dict get $judged lines] *=*]
} -result {0 14 {}}

test sim-1.2 {a log with one sum wrong counts one, and its line says so} -body {
    set judged [chl::block::judge [chl::block::words [case_text block_sim_one_wrong.log]]]
    list [dict get $judged wrong] [lsearch -all -inline [dict get $judged lines] *wrong]
} -result {1 {{word 9 on clk_func: 0x1234 + 0x4321 gives 0x5556, modulo 2^16 it is 0x5555, wrong}}}

test sim-1.3 {a log that lacks a word's result line fails} -body {
    chl::block::words [case_text block_sim_no_result.log]
} -returnCodes error -result {the simulation printed 13 of its 14 words}

test sim-1.4 {a log with no count of words, or no end, fails} -body {
    set text [case_text block_sim_right.log]
    lmap from {{tb words 14} {tb finished}} {
        catch {chl::block::words [edited $text $from {}]} message
        set message
    }
} -result {{line 1: a word before the count of words} {the simulation did not finish}}

test sim-1.5 {a word line that is cut short fails} -body {
    chl::block::words [case_text block_sim_garbled.log]
} -returnCodes error -result {line 8: cannot read 'tb word 6 clk_func 8000 8000'}

test sim-1.6 {an unknown bit on word fails, and is never counted as a sum} -body {
    chl::block::words [case_text block_sim_unknown.log]
} -returnCodes error -result {line 2: word 0 is unknown (xxxx)}

test sim-1.7 {a line of no known form, words out of order and a timeout fail} -body {
    set text [case_text block_sim_right.log]
    lmap {from to} [list {tb word 3 clk_func 7fff 0001 8000} {{VCD warning: no file}} \
            {tb word 3 clk_func 7fff 0001 8000} {{tb word 4 clk_func 7fff 0001 8000}} \
            {tb word 3 clk_func 7fff 0001 8000} {{tb timed out}} \
            {tb word 3 clk_func 7fff 0001 8000} {{tb word 3 clk_func 7FFF 0001 8000}}] {
        catch {chl::block::words [edited $text $from $to]} message
        set message
    }
} -result {{line 5: cannot read 'VCD warning: no file'} {line 5: word 4 where word 3 was due} {line 5: the testbench timed out} {line 5: cannot read 'tb word 3 clk_func 7FFF 0001 8000'}}

test sim-1.8 {operands that miss a carry at either end of the word, or a clock, fail} -body {
    lmap words {
        {{clk_func 4000 4000 8000} {clk_test 0002 0002 0004}}
        {{clk_func 0001 0001 0002} {clk_test 0400 0400 0800}}
        {{clk_func 0001 0001 0002} {clk_func 4000 4000 8000}}
    } {
        set text "tb words 2\n"
        set index 0
        foreach word $words {
            append text "tb word $index $word\n"
            incr index
        }
        append text "tb finished\n"
        catch {chl::block::judge [chl::block::words $text]} message
        set message
    }
} -result {{the operands have no word with a carry out of the first bit slot} {the operands have no word with a carry into the last bit slot} {the operands have no word on clk_test}}

# Icarus runs

test icarus-1.1 {a compile error fails} -body {
    chl::block::simulate [list [file join $cases block_syntax_tb.v]] [file join $work syntax]
} -returnCodes error -match glob -result {iverilog failed: *block_syntax_tb.v:3: syntax error}

test icarus-1.2 {a simulation that does not finish is stopped and fails} -setup {
    set saved $chl::block::seconds
    set chl::block::seconds 1
} -body {
    chl::block::simulate [list [file join $cases block_hang_tb.v]] [file join $work hang]
} -cleanup {
    set chl::block::seconds $saved
} -returnCodes error -result {vvp did not finish within 1 s}

test icarus-1.3 {the script with no build exits 1 and prints no figure} -body {
    run_alone function.tcl
} -match glob -result {1 {function: the block netlist */build/block/netlist/serial_adder.v is missing}}

test icarus-1.4 {the script without Icarus on PATH exits 1} -body {
    run_alone function.tcl [file join $work empty]
} -result {1 {function: iverilog is not on PATH}}

# The hand calculation of word 1, 0x0001 + 0x0001, bit slot by slot:
#   slot 0: a 1, b 1, carry in forced to 0, so sum 0 and carry out 1
#   slot 1: a 0, b 0, carry in 1, so sum 1 and carry out 0
#   slots 2 to 15: a 0, b 0, carry in 0, so sum 0
# word is 0000 0000 0000 0010, that is 0x0002.
test icarus-1.5 {the built netlist adds 0x0001 and 0x0001 to 0x0002, as the hand calculation gives} -body {
    set sources [chl::block::sources]
    set words [chl::block::words [chl::block::simulate [dict get $sources files] [file join $work built]]]
    set word [lindex $words 1]
    list [format 0x%04x [dict get $word left]] [format 0x%04x [dict get $word right]] \
        [format 0x%04x [dict get $word sum]] [dict get $word clock]
} -result {0x0001 0x0001 0x0002 clk_func}

cleanupTests
file delete -force $scratch
