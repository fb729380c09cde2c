#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval chl::block {
    variable netlist build/block/netlist/serial_adder.v
    variable testbench block/tb/serial_adder_tb.v
    variable seconds 300
}

# simulation log

# Apart from the $finish line, vvp prints only the testbench's own lines,
# which start with tb, so any other line fails.
proc chl::block::words {text} {
    set announced -1
    set words {}
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [regexp {^\S+:\d+: \$finish called at \d+ \(\w+\)$} $line]} continue
        if {$finished} {error "line $number: '$line' after the end of the testbench"}
        if {[regexp {^tb words (\d+)$} $line -> count]} {
            if {$announced >= 0} {error "line $number: a second count of words"}
            set announced [scan $count %d]
        } elseif {[regexp {^tb word (\d+) (clk_func|clk_test) ([0-9a-f]{4}) ([0-9a-f]{4}) ([0-9a-fxzXZ]{4})$} $line \
                -> index clock left right sum]} {
            if {$announced < 0} {error "line $number: a word before the count of words"}
            if {[scan $index %d] != [llength $words]} {
                error "line $number: word $index where word [llength $words] was due"
            }
            if {[regexp {[xzXZ]} $sum]} {error "line $number: word $index is unknown ($sum)"}
            lappend words [dict create index $index clock $clock \
                left [scan $left %x] right [scan $right %x] sum [scan $sum %x]]
        } elseif {$line eq "tb finished"} {
            set finished 1
        } elseif {$line eq "tb timed out"} {
            error "line $number: the testbench timed out"
        } else {
            error "line $number: cannot read '$line'"
        }
    }
    if {$announced < 0} {error "the simulation printed no count of words"}
    if {[llength $words] != $announced} {
        error "the simulation printed [llength $words] of its $announced words"
    }
    if {!$finished} {error "the simulation did not finish"}
    return $words
}

# sums modulo 2^16
proc chl::block::expected {left right} {
    expr {($left + $right) & 0xffff}
}

proc chl::block::carry_out_of_first {left right} {
    expr {$left & $right & 1}
}

proc chl::block::carry_into_last {left right} {
    expr {((($left & 0x7fff) + ($right & 0x7fff)) >> 15) & 1}
}

# Operands that miss a carry at either end of the word, or a clock, fail
# the bench, so an edit of the testbench cannot drop them.
proc chl::block::judge {words} {
    set lines {}
    set wrong 0
    set covered [dict create first 0 last 0 clk_func 0 clk_test 0]
    foreach word $words {
        dict with word {
            set want [expected $left $right]
            if {[carry_out_of_first $left $right]} {dict set covered first 1}
            if {[carry_into_last $left $right]} {dict set covered last 1}
            dict set covered $clock 1
            set verdict [expr {$sum == $want ? "right" : "wrong"}]
            if {$sum != $want} {incr wrong}
            lappend lines [format "word %d on %s: 0x%04x + 0x%04x gives 0x%04x, modulo 2^16 it is 0x%04x, %s" \
                $index $clock $left $right $sum $want $verdict]
        }
    }
    foreach {key what} {first "with a carry out of the first bit slot" last "with a carry into the last bit slot"
            clk_func "on clk_func" clk_test "on clk_test"} {
        if {![dict get $covered $key]} {error "the operands have no word $what"}
    }
    return [dict create lines $lines wrong $wrong]
}

# compile and run

proc chl::block::kit_verilog {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    return [lmap name {sg13g2_stdcell.v sg13g2_udp.v} {file join $folder $name}]
}

proc chl::block::sources {} {
    set root $chl::root
    variable netlist
    variable testbench
    set text [chl::read_file [file join $root $netlist] "the block netlist"]
    set cells [used_cells $text]
    if {$cells eq {}} {error "$netlist instantiates no chlkgen cell"}
    set models [lsort [glob -nocomplain [file join $root build verilog chl_*.v]]]
    foreach cell $cells {
        if {[file join $root build verilog $cell.v] ni $models} {error "no Verilog model of $cell in build/verilog"}
    }
    set files [list [file join $root $testbench] [file join $root $netlist] {*}$models {*}[kit_verilog]]
    foreach path $files {
        if {![file readable $path]} {error "$path is missing"}
    }
    return [dict create cells $cells files $files]
}

proc chl::block::first_error {path} {
    foreach line [split [chl::read_file $path "the compile log"] \n] {
        if {[regexp -nocase {error|unknown module|syntax} $line]} {return [string trim $line]}
    }
    return "see $path"
}

# -gspecify simulates the specify delays of the cell models. Icarus still
# skips their timing checks.
proc chl::block::simulate {files folder} {
    variable seconds
    file mkdir $folder
    set program [file join $folder serial_adder_tb.vvp]
    set compile_log [file join $folder compile.log]
    set log [file join $folder simulation.log]
    if {[catch {exec iverilog -g2012 -gspecify -s serial_adder_tb -o $program {*}$files >& $compile_log} message]} {
        if {![file exists $compile_log]} {error "iverilog did not run: $message"}
        error "iverilog failed: [first_error $compile_log]"
    }
    if {[catch {exec timeout $seconds vvp -n $program > $log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "vvp did not finish within $seconds s"
        }
        error "vvp failed: $message"
    }
    return [chl::read_file $log "the simulation log"]
}

proc chl::block::under_signoff {} {
    expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}}
}

# run folder, kept under signoff
proc chl::block::work_folder {} {
    if {[under_signoff]} {return [file join $::env(SIGNOFF_DIR) block_function]}
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $base chlkgen-block-function-[pid]]
}

proc chl::block::need_programs {names} {
    foreach name $names {
        if {[auto_execok $name] eq {}} {error "$name is not on PATH"}
    }
}

proc chl::block::function_main {} {
    variable netlist
    need_programs {iverilog vvp timeout}
    set sources [sources]
    check_signoff_cells [dict get $sources cells]
    set folder [work_folder]
    file delete -force $folder
    set start [clock milliseconds]
    try {
        set words [words [simulate [dict get $sources files] $folder]]
    } finally {
        if {![under_signoff]} {file delete -force $folder}
    }
    set judged [judge $words]
    puts [format "block_function: %d words of %s in Icarus in %.1f s, sums against integer addition modulo 2^16" \
        [llength $words] $netlist [expr {([clock milliseconds] - $start) / 1000.0}]]
    foreach line [dict get $judged lines] {puts $line}
    puts "wrong_sums = [dict get $judged wrong]"
}

chl::main [info script] "" chl::block::function_main
