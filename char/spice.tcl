source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl::spice {
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable sessions 0
}

# models and start-up file

proc chl::spice::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $folder]} {error "no ngspice models under $folder"}
    return $folder
}

proc chl::spice::header {corner} {
    set models [file join [kit_folder] models]
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {error "corner [dict get $corner name]: unknown process '$process'"}
    set lines [list ".lib [file join $models cornerMOSlv.lib] mos_$process"]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# ngspice reads .spiceinit from SPICE_USERINIT_DIR; one thread per run
proc chl::spice::prepare {folder} {
    variable osdi
    file mkdir $folder
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach name $osdi {
        set path [file join [kit_folder] osdi $name]
        if {![file readable $path]} {error "osdi model $path is missing"}
        lappend lines "osdi $path"
    }
    set fd [open [file join $folder .spiceinit] w]
    puts $fd [join $lines \n]
    close $fd
}

# sessions: one ngspice process in pipe mode, many runs

proc chl::spice::open_session {folder deck} {
    variable sessions
    set name session[incr sessions]
    set path [file join $folder $name.sp]
    set fd [open $path w]
    puts $fd $deck
    puts $fd .end
    close $fd
    set log [open [file join $folder $name.log] w]
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(PDK) ihp-sg13g2
    set chan [open |[list stdbuf -oL ngspice -p $path 2>@1] r+]
    fconfigure $chan -buffering line -translation lf
    set session [dict create chan $chan log $log path $path]
    check $session [ask $session {}] "loading $path"
    return $session
}

proc chl::spice::ask {session lines} {
    set chan [dict get $session chan]
    set log [dict get $session log]
    foreach line $lines {puts $chan $line}
    puts $chan "echo @@end"
    set output {}
    while {1} {
        if {[gets $chan line] < 0} {
            catch {close $chan}
            error "ngspice stopped before answering ([dict get $session path])"
        }
        puts $log $line
        if {$line eq "@@end"} break
        lappend output $line
    }
    return $output
}

proc chl::spice::close_session {session} {
    set chan [dict get $session chan]
    puts $chan quit
    catch {close $chan}
    close [dict get $session log]
}

# answers

# a failed measure is no error: the caller decides what its absence means
proc chl::spice::errors {output} {
    set found {}
    foreach line $output {
        set line [string trim $line]
        if {[regexp {^Error: measure\M} $line] || [regexp {^\S.*\mfailed!$} $line]} continue
        if {[regexp -nocase {^(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such command|unable to open|is not a valid|undefined parameter|too (few|many) parameters|could not find|singular matrix|no convergence} $line]} {
            lappend found $line
        }
    }
    return $found
}

proc chl::spice::check {session output what} {
    set found [errors $output]
    if {$found ne {}} {
        error "ngspice failed $what: [lindex $found 0] (see [file rootname [dict get $session path]].log)"
    }
}

# {name value} of the lines 'name = number' that meas writes; failed ones are absent
proc chl::spice::values {output} {
    set found [dict create]
    foreach line $output {
        if {[regexp {^\s*ngspice \d+ ->} $line]} continue
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} continue
        set name [string tolower $name]
        if {![string is double -strict $value]} {
            error "ngspice gave '$value' for $name, which is no number"
        }
        if {[dict exists $found $name]} {error "ngspice gave $name twice"}
        dict set found $name $value
    }
    return $found
}

# one transient: the commands set sources and loads, then tran and meas
proc chl::spice::run {session commands stop measures} {
    set step [expr {$stop / 200.0}]
    set most [expr {$stop / 20.0}]
    set lines $commands
    lappend lines [format "tran %.6g %.9g 0 %.6g" $step $stop $most]
    foreach measure $measures {lappend lines "meas tran $measure"}
    lappend lines "destroy all"
    set output [ask $session $lines]
    check $session $output "in a transient to [format %.4g $stop] s"
    if {![regexp {No\. of Data Rows} [join $output \n]]} {
        error "ngspice wrote no transient for a run of [dict get $session path]"
    }
    return [values $output]
}

# ramps

# A straight ramp whose 20% to 80% part lasts the slew runs from rail to
# rail in slew / 0.6, half of it on each side of its 50% time.
proc chl::spice::half_ramp {slew} {expr {$slew / 1.2}}

# each edge is {time direction slew}, centred on its 50% time; overlapping
# edges add, clipped to the rails
proc chl::spice::ramp {level edges vdd} {
    set times {0.0}
    set shapes {}
    foreach edge $edges {
        lassign $edge time direction slew
        if {$direction ni {rise fall}} {error "an edge rises or falls, not '$direction'"}
        if {$slew <= 0} {error "a slew must be positive, not $slew"}
        set half [half_ramp $slew]
        set start [expr {$time - $half}]
        if {$start < 0} {error "an edge at $time s with slew $slew s starts before 0"}
        lappend shapes [list $start [expr {$time + $half}] [expr {$direction eq "rise" ? 1 : -1}]]
        lappend times $start [expr {$time + $half}]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set share $level
        foreach shape $shapes {
            lassign $shape start end sign
            if {$time >= $end} {
                set share [expr {$share + $sign}]
            } elseif {$time > $start} {
                set share [expr {$share + $sign * ($time - $start) / ($end - $start)}]
            }
        }
        set share [expr {min(1.0, max(0.0, $share))}]
        lappend points [format %.12g $time] [format %.9g [expr {$share * $vdd}]]
    }
    return $points
}

# Edges of several pins are {pin time direction slew}. placed shifts them so
# that the earliest ramp starts at lead, and ramps_end gives the time at which
# the last one ends.
proc chl::spice::placed {edges lead} {
    set earliest Inf
    foreach edge $edges {
        lassign $edge pin time direction slew
        set earliest [expr {min($earliest, $time - [half_ramp $slew])}]
    }
    lmap edge $edges {lreplace $edge 1 1 [expr {[lindex $edge 1] - $earliest + $lead}]}
}

proc chl::spice::ramps_end {edges} {
    set latest 0
    foreach edge $edges {
        lassign $edge pin time direction slew
        set latest [expr {max($latest, $time + [half_ramp $slew])}]
    }
    return $latest
}

# the alter commands that give each input its level at 0 and its edges
proc chl::spice::sources {inputs levels edges vdd} {
    set commands {}
    foreach pin $inputs {
        if {![dict exists $levels $pin]} {error "no level for input $pin"}
        set mine [lmap edge $edges {
            if {[lindex $edge 0] ne $pin} continue
            lrange $edge 1 end
        }]
        set points [ramp [dict get $levels $pin] $mine $vdd]
        lappend commands "alter @v[node $pin]\[pwl\] = \[ [join $points] \]"
    }
    return $commands
}

# decks

proc chl::spice::node {pin} {string tolower $pin}

# The cell under test as xdut, its supplies, a source on each input that
# sources reshapes for every run, and a capacitor on each output.
proc chl::spice::fixture {cell ports inputs outputs vdd load} {
    set lines [list "xdut [join [lmap port $ports {node $port}]] $cell"]
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin $inputs {
        lappend lines "v[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "cload_[node $pin] [node $pin] 0 $load"
    }
    return $lines
}
