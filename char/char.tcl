package require Tcl 8.6

namespace eval chl::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the kit's index: input slew in ns and load in pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable constraint_slews {0.0186 0.51636 2.5074}

    # the limits of the constraint searches, as shares
    variable pushout 0.10
    variable retention 0.10
    variable searches 5
    variable gate_searches 8
    variable gate_guard 1e-12
}

source [file join $chl::char::root char spice.tcl]
source [file join $chl::char::root char corners.tcl]
foreach family {latch ckmux icg} {
    source [file join $chl::char::root char $family.tcl]
}

# cells

proc chl::char::plan {cell} {
    variable root
    namespace eval ::chl {}
    uplevel #0 [list source [file join $root gen cells.tcl]]
    if {![dict exists $::chl::cells $cell]} {
        error "unknown cell '$cell': known are [join [dict keys $::chl::cells] {, }]"
    }
    lassign [dict get $::chl::cells $cell] family drive
    if {[info commands ::chl::char::plan_$family] eq {}} {
        error "cell $cell: the characteriser has no plan for the family '$family'"
    }
    return [plan_$family $drive]
}

proc chl::char::ports {netlist cell} {
    if {![file readable $netlist]} {error "netlist $netlist is missing"}
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {![regexp -line {^\s*\.ends} $text]} {error "netlist $netlist has no .ends"}
            return [lrange $words 2 end]
        }
    }
    error "netlist $netlist has no .subckt $cell"
}

# searches

# evaluate takes an offset and returns a score, which is at most 0 where the
# cell works and Inf where it fails outright. A larger offset is easier. The
# search spends exactly count evaluations, bracketing from the guess and then
# halving, since a latch that resolves or not makes the score jump. It
# returns the offset where the score crosses 0, interpolated between the
# closest failing and the closest passing offset, or the passing one where
# the failing score is Inf. With answer "passing" it returns the closest
# passing offset, which was simulated and met the limit.
proc chl::char::search {evaluate guess step count {answer crossing}} {
    if {$answer ni {crossing passing}} {error "a search answers with the crossing or the passing offset, not '$answer'"}
    if {$count < 2} {error "a search needs at least two evaluations"}
    if {$step <= 0} {error "a search step must be positive"}
    set tried {}
    set x $guess
    for {set i 0} {$i < $count} {incr i} {
        set score [uplevel 1 [list {*}$evaluate $x]]
        if {![string is double -strict $score] || [string match -nocase *nan* $score]} {
            error "an evaluation at $x gave '$score', which is no score"
        }
        lappend tried [list $x $score]
        lassign [bracket $tried] fail pass
        if {$pass eq {}} {
            set x [expr {[lindex $fail 0] + $step}]
            set step [expr {$step * 2}]
        } elseif {$fail eq {}} {
            set x [expr {[lindex $pass 0] - $step}]
            set step [expr {$step * 2}]
        } else {
            set x [expr {([lindex $fail 0] + [lindex $pass 0]) / 2.0}]
        }
    }
    lassign [bracket $tried] fail pass
    if {$pass eq {}} {error "the search found no working offset in $count runs, the last at [lindex $tried end 0]"}
    if {$fail eq {}} {error "the search found no failing offset in $count runs, the last at [lindex $tried end 0]"}
    lassign $fail low low_score
    lassign $pass high high_score
    if {$low_score eq "Inf" || $answer eq "passing"} {return $high}
    return [crossing $low $low_score $high $high_score]
}

# the largest failing offset and the least passing offset above it
proc chl::char::bracket {tried} {
    set fail {}
    foreach entry $tried {
        if {[lindex $entry 1] > 0 && ($fail eq {} || [lindex $entry 0] > [lindex $fail 0])} {
            set fail $entry
        }
    }
    set pass {}
    foreach entry $tried {
        lassign $entry x score
        if {$score > 0 || ($fail ne {} && $x <= [lindex $fail 0])} continue
        if {$pass eq {} || $x < [lindex $pass 0]} {set pass $entry}
    }
    return [list $fail $pass]
}

proc chl::char::crossing {low low_score high high_score} {
    return [expr {$low + ($high - $low) * $low_score / double($low_score - $high_score)}]
}

# the slowest side state: the greatest value at each point of equal tables
proc chl::char::slowest {tables} {
    if {$tables eq {}} {error "no table to pick from"}
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {error "tables of different sizes"}
        set rows {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {error "tables of different sizes"}
            lappend rows [lmap a $row b $other {expr {max($a, $b)}}]
        }
        set result $rows
    }
    return $result
}

proc chl::char::greatest {values} {
    if {$values eq {}} {error "no value to pick from"}
    return [tcl::mathfunc::max {*}$values]
}

proc chl::char::mean {values} {
    if {$values eq {}} {error "no value to average"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# files are written under a temporary name and moved into place whole
proc chl::write_file {path text} {
    file mkdir [file dirname $path]
    set fd [open $path.tmp w]
    puts -nonewline $fd $text
    close $fd
    file rename -force $path.tmp $path
}

# the entry point of a script run from the shell
proc chl::main {script usage command} {
    global argv argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} return
    if {[llength $argv] != [llength $usage]} {
        puts stderr "usage: [file tail $script] $usage"
        exit 2
    }
    if {[catch {{*}$command {*}$argv} message]} {
        puts stderr "[file rootname [file tail $script]]: $message"
        exit 1
    }
}

# raw measurements

proc chl::char::write_raw {path data} {
    set text {}
    dict for {key value} $data {
        append text [list $key $value] \n
    }
    chl::write_file $path $text
}

proc chl::char::read_raw {path} {
    if {![file readable $path]} {error "measurements $path are missing"}
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[catch {dict size $text}]} {error "measurements $path are not a dictionary"}
    foreach key {cell corner group vdd temp} {
        if {![dict exists $text $key]} {error "measurements $path have no $key"}
    }
    return $text
}
