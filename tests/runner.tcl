proc read_pending {path} {
    set misses [dict create]
    set fd [open $path]
    foreach line [split [read $fd] \n] {
        if {![string match test:* $line]} continue
        if {![regexp {^test:([^:\s]+):(\S+)\s+(\S.*)$} $line -> file case reason]} {
            close $fd
            error "cannot read the pending row '$line'"
        }
        dict set misses $file:$case $reason
    }
    close $fd
    return $misses
}

# parse one file's output: its failed cases and its counts line
proc parse_run {name output} {
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+)(?: .*)? FAILED$} $line -> case]} {lappend failed $case}
    }
    if {![regexp -line "^$name.test:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" $output -> total passed skipped count]} {
        return [dict create error "no counts line"]
    }
    if {$count != [llength [lsort -unique $failed]]} {
        return [dict create error "$count failed but [llength [lsort -unique $failed]] named"]
    }
    if {$passed + $skipped + $count != $total} {
        return [dict create error "counts do not add up"]
    }
    return [dict create total $total passed $passed skipped $skipped failed [lsort -unique $failed]]
}

# run one suite file; its parse with its exit, time and output added, and an
# error wherever it did not exit 0
proc run_suite {path} {
    set name [file rootname [file tail $path]]
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output options]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set exit 0
    set ending {}
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set exit [lindex $code 2]
                set ending "exit $exit"
            }
            CHILDKILLED {
                set exit [lindex $code 2]
                set ending "killed by $exit"
            }
            default {
                return [dict create error "did not run: $output" exit none seconds $seconds output $output]
            }
        }
    }
    set result [parse_run $name $output]
    if {$ending ne {}} {
        if {[dict exists $result error]} {
            dict set result error "[dict get $result error], $ending"
        } else {
            dict set result error "$ending after its counts line"
        }
    }
    dict set result exit $exit
    dict set result seconds $seconds
    dict set result output $output
    return $result
}
