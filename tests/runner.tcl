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
