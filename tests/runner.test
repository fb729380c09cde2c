source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tests runner.tcl]

set scratch [scratch_folder runner]
configure -tmpdir $scratch
set cases [file join $root tests cases]

set good "==== gen-2 something FAILED\nrunner.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"

test parse-good {a counts line and its named failure are read} -body {
    parse_run runner $good
} -result {total 3 passed 2 skipped 0 failed gen-2}

test parse-no-counts {output without a counts line fails} -body {
    dict get [parse_run runner "==== a FAILED\n"] error
} -result {no counts line}

test parse-other-file {a counts line of another file is not taken} -body {
    dict get [parse_run gen $good] error
} -result {no counts line}

test parse-unnamed-failure {a failure count with no named case fails} -body {
    dict get [parse_run runner "runner.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1\n"] error
} -result {1 failed but 0 named}

test parse-bad-sum {counts that do not add up fail} -body {
    dict get [parse_run runner "runner.test:\tTotal\t4\tPassed\t2\tSkipped\t0\tFailed\t0\n"] error
} -result {counts do not add up}

test pending-rows {test rows of the pending list are read, others passed over} -setup {
    set path [makeFile "chlkgen:arcs  no Liberty yet\ntest:gen:gen-2  a reason\n" pending.txt]
} -body {
    read_pending $path
} -cleanup {
    removeFile pending.txt
} -result {gen:gen-2 {a reason}}

test pending-garbled {a test row without a reason fails} -setup {
    set path [makeFile "test:gen:gen-2\n" pending.txt]
} -body {
    read_pending $path
} -cleanup {
    removeFile pending.txt
} -returnCodes error -result {cannot read the pending row 'test:gen:gen-2'}

test pending-missing {a missing pending list fails} -body {
    read_pending /nonexistent/pending
} -returnCodes error -match glob -result {couldn't open*}

# suites run as run.tcl runs them, judged by their exit as well as their counts

test suite-exit-0 {clean counts and exit 0 pass} -body {
    set result [run_suite [file join $cases suite_exit_0.test]]
    list [dict exists $result error] [dict get $result exit] [dict get $result total] [dict get $result passed]
} -result {0 0 1 1}

test suite-exit-1 {clean counts and exit 1 fail} -body {
    dict get [run_suite [file join $cases suite_exit_1.test]] error
} -result {exit 1 after its counts line}

test suite-exit-3 {clean counts and exit 3 fail} -body {
    dict get [run_suite [file join $cases suite_exit_3.test]] error
} -result {exit 3 after its counts line}

test suite-killed {clean counts and a kill by signal fail} -body {
    dict get [run_suite [file join $cases suite_killed.test]] error
} -result {killed by SIGKILL after its counts line}

test suite-no-counts {exit 0 with no counts line fails} -body {
    set result [run_suite [file join $cases suite_no_counts.test]]
    list [dict get $result exit] [dict get $result error]
} -result {0 {no counts line}}

test suite-missing {a missing suite file fails} -body {
    dict get [run_suite [file join $cases nosuite.test]] error
} -result {no counts line, exit 1}

test run-exit-3 {run.tcl fails a suite that exits 3 and reports the code} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root tests run.tcl] [file join $cases suite_exit_3.test] 2>@1
    } output]
    list $status [regexp -line {^suite_exit_3: exit 3 after its counts line$} $output] \
        [regexp -line {^0 passed, 1 failed$} $output]
} -result {1 1 1}

cleanupTests
file delete -force $scratch
