#!/usr/bin/env tclsh
# a failing case counts as a listed miss only where signoff/pending has
# a row test:FILE:CASE for it

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root tests runner.tcl]

set config {}
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-signoff"} {
        set config [lindex $argv [incr i]]
    } else {
        lappend files $word
    }
}
if {$files eq {}} {set files [lsort [glob tests/*.test]]}

set misses [read_pending signoff/pending]
set passed 0
set failed 0
set listed 0
set report {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set result [run_suite $file]
    set seconds [dict get $result seconds]
    puts [dict get $result output]
    if {[dict exists $result error]} {
        incr failed
        lappend report "$name: [dict get $result error]"
        continue
    }
    if {[dict get $result skipped] > 0} {
        incr failed [dict get $result skipped]
        lappend report "$name: [dict get $result skipped] skipped, and nothing may be skipped"
    }
    incr passed [dict get $result passed]
    foreach case [dict get $result failed] {
        if {[dict exists $misses $name:$case]} {
            incr listed
            lappend report "$name: $case is a listed miss: [dict get $misses $name:$case]"
        } else {
            incr failed
            lappend report "$name: $case failed"
        }
    }
    # a listed miss that passes has to leave the list
    dict for {key reason} $misses {
        lassign [split $key :] file_name case
        if {$file_name eq $name && $case ni [dict get $result failed]} {
            incr failed
            lappend report "$name: $case is listed as a miss but did not fail: remove its row"
        }
    }
    lappend report "$name: [dict get $result total] cases in $seconds s"
}

if {$config ne {}} {
    set start [clock milliseconds]
    set code [catch {exec signoff run $config 2>@1} output]
    set seconds [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts $output
    set verdict "no verdict line"
    foreach line [split $output \n] {
        if {[string match "SIGNOFF *" $line]} {set verdict $line}
    }
    if {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        incr passed
        lappend report "signoff: $verdict ($seconds s)"
    } else {
        incr failed
        lappend report "signoff: $verdict ($seconds s)"
    }
}

puts "\npending (signoff/pending):"
set fd [open signoff/pending]
puts -nonewline [read $fd]
close $fd
puts ""
foreach line $report {puts $line}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
