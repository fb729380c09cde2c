source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The built Liberty and Verilog views as the tools that use them read them,
# so run this after make.

set scratch [scratch_folder views]
configure -tmpdir [file join $scratch tcltest]
set work [file join $scratch work]
file mkdir $work

set corners {tt ss ff}

proc built {path} {
    if {![file readable $path]} {error "$path is missing: run make first"}
    return $path
}

proc library {corner} {
    built [file join $::root build lib chlkgen_$corner.lib]
}

# the lines in which a tool warns or complains, and its exit if not 0
proc complaints {name status output} {
    set found [lsearch -all -inline -regexp [split $output \n] {(?i)warning|error}]
    if {$status != 0} {lappend found "$name exited with $status"}
    return $found
}

proc sta_read {path {commands {}}} {
    set script [write_text [file join $::work read.tcl] [join [concat [list "read_liberty $path"] $commands exit] \n]\n]
    run_program sta sta -no_init -no_splash -exit $script 2>@1
}

proc sta_complaints {path} {complaints sta {*}[sta_read $path]}

proc yosys_complaints {path} {
    complaints yosys {*}[run_program yosys yosys -q -p "read_liberty -lib $path" 2>@1]
}

# Liberty

test views-1.1 {OpenSTA reads each built library with no warning} -body {
    lmap corner $corners {sta_complaints [library $corner]}
} -result {{} {} {}}

test views-1.2 {Yosys reads each built library with no warning} -body {
    lmap corner $corners {yosys_complaints [library $corner]}
} -result {{} {} {}}

test views-1.3 {a pin of unknown direction makes both tools complain, so the two cases above can fail} -body {
    set text [read_text [library tt]]
    set at [string first {direction : "input";} $text]
    if {$at < 0} {error "the library has no input pin"}
    set path [write_text [file join $work sideways.lib] [string replace $text $at [expr {$at + 19}] {direction : "sideways";}]]
    list [expr {[llength [sta_complaints $path]] > 0}] [expr {[llength [yosys_complaints $path]] > 0}]
} -result {1 1}

# OpenSTA's own account of the cell: each arc with its role and edges
proc sta_arcs {corner cell} {
    lassign [sta_read [library $corner] [list "report_lib_cell chlkgen_$corner/$cell"]] status output
    if {$status != 0} {error "sta exited with $status: $output"}
    set arcs {}
    set inside 0
    foreach line [split $output \n] {
        if {[string trim $line] eq "Timing arcs"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^ (\S+) -> (\S+)$} $line -> from to]} {
            lappend arcs [list $from $to]
        } elseif {[regexp {^  ([\^v]) -> ([\^v])$} $line -> from to]} {
            lset arcs end end+1 $from$to
        } elseif {[regexp {^  (\S.*)$} $line -> role]} {
            lset arcs end end+1 $role
        }
    }
    return $arcs
}

test views-1.4 {OpenSTA times chl_detff_x1 from both clock edges, with setup and hold on each and both widths} -body {
    join [sta_arcs tt chl_detff_x1] \n
} -result {CLK Q {Reg Clk to Q} ^^ ^v
CLK Q {Reg Clk to Q} v^ vv
CLK D setup ^^ ^v
CLK D hold ^^ ^v
CLK D setup v^ vv
CLK D hold v^ vv
CLK CLK width ^v v^}

# Verilog: the dual-edge model under Icarus with its specify delays

set testbench [file join $root tests cases detff_edges_tb.v]

# {edge rise fall} of each clock path in a model's specify block, in ns
proc clock_paths {model} {
    set found {}
    foreach {all edge rise fall} [regexp -all -inline \
            {\((posedge|negedge) CLK => \(Q : D\)\) = \(([-0-9.]+), ([-0-9.]+)\);} [read_text $model]] {
        lappend found [list $edge $rise $fall]
    }
    if {[llength $found] != 2} {error "$model has [llength $found] clock paths to Q, not 2"}
    return $found
}

# every change of Q and CLK in the testbench's run, as {kind time value}
proc edges_run {model} {
    set image [file join $::work detff.vvp]
    lassign [run_program iverilog iverilog -gspecify -o $image $::testbench $model 2>@1] status output
    if {$status != 0} {error "iverilog failed: $output"}
    lassign [run_program vvp vvp -n $image] status output
    if {$status != 0} {error "vvp failed: $output"}
    set events {}
    foreach line [split $output \n] {
        if {[regexp {^(q|clk) (\d+) ([01xz])$} $line -> kind time value]} {lappend events [list $kind $time $value]}
    }
    if {![regexp -line {^end \d+$} $output]} {error "the testbench did not reach its end: $output"}
    return $events
}

# The changes of Q that the paths call for: after each clock edge Q takes the
# level that D had at the edge in the testbench, one path delay later.
proc expected_q {paths events} {
    set delays [dict create]
    foreach path $paths {
        lassign $path edge rise fall
        dict set delays $edge 1 [expr {round($rise * 1000)}]
        dict set delays $edge 0 [expr {round($fall * 1000)}]
    }
    set levels {5000 0 10000 1 15000 0 20000 0 25000 1 30000 0}
    set q x
    set found {}
    foreach event $events {
        lassign $event kind time value
        if {$kind ne "clk" || $time == 0} continue
        if {![dict exists $levels $time]} {error "a clock edge at $time ps, which the testbench does not have"}
        set level [dict get $levels $time]
        if {$level ne $q} {
            lappend found [list q [expr {$time + [dict get $delays [expr {$value ? "posedge" : "negedge"}] $level]}] $level]
            set q $level
        }
    }
    return $found
}

proc q_changes {events} {
    lsearch -all -inline -index 0 $events q
}

test views-2.1 {Q takes D at rising and falling clock edges alike, each after the delay of its own edge} -body {
    set model [built [file join $root build verilog chl_detff_x1.v]]
    set paths [clock_paths $model]
    lassign $paths rising falling
    set events [edges_run $model]
    list [expr {[lrange $rising 1 2] ne [lrange $falling 1 2]}] \
        [llength [q_changes $events]] [expr {[q_changes $events] eq [expected_q $paths $events]}]
} -result {1 5 1}

test views-2.2 {a model with the two edges' delays swapped gives Q at other times, so the case above can fail} -body {
    set model [built [file join $root build verilog chl_detff_x1.v]]
    set swapped [write_text [file join $work swapped.v] \
        [string map {"posedge CLK =>" "negedge CLK =>" "negedge CLK =>" "posedge CLK =>"} [read_text $model]]]
    set events [edges_run $swapped]
    expr {[q_changes $events] eq [expected_q [clock_paths $model] $events]}
} -result 0

test views-2.3 {a model without its specify block fails} -body {
    clock_paths [write_text [file join $work bare.v] [read_text [file join $root verilog src chl_detff_x1.v]]]
} -returnCodes error -match glob -result {*bare.v has 0 clock paths to Q, not 2}

cleanupTests
file delete -force $scratch
