source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root common util.tcl]

set scratch [scratch_folder util]
configure -tmpdir [file join $scratch tcltest]

# files

test file-1.1 {a missing file fails with what it is and its path} -body {
    chl::read_file [file join $scratch none.spice] netlist
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test file-1.2 {a file is read back as written, and no temporary is left} -body {
    set path [file join $scratch deep folder text.txt]
    chl::write_file $path "a\nb"
    list [chl::read_file $path] [glob -nocomplain -directory [file dirname $path] *]
} -result [list "a\nb" [list [file join $scratch deep folder text.txt]]]

# netlists

set deck {* a comment
.subckt other A Y
xmn0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.SUBCKT chl_nokit_x1 D
+ GATE Q VDD VSS
* inside
XMN0 gn GATE VSS VSS sg13_lv_nmos
+ w=0.42u l=0.13u

.ends chl_nokit_x1
}

test subckt-1.1 {ports and card lines of one cell, continuations joined, comments dropped} -body {
    chl::subckt [write_text [file join $scratch two.spice] $deck] chl_nokit_x1
} -result {ports {D GATE Q VDD VSS} lines {{XMN0 gn GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u}}}

test subckt-1.2 {a cell that the netlist does not define fails} -body {
    chl::subckt [write_text [file join $scratch two.spice] $deck] chl_nothere_x1
} -returnCodes error -match glob -result {netlist */two.spice has no .subckt chl_nothere_x1}

test subckt-1.3 {a cell without .ends fails, also where the next cell begins} -body {
    set open [write_text [file join $scratch open.spice] ".subckt a X\nm1 X X X X sg13_lv_nmos\n"]
    set next [write_text [file join $scratch next.spice] ".subckt a X\n.subckt b Y\n.ends\n"]
    list [catch {chl::subckt $open a} one] $one [catch {chl::subckt $next a} two] $two
} -match glob -result {1 {netlist */open.spice: .subckt a has no .ends} 1 {netlist */next.spice: .subckt a has no .ends}}

test subckt-1.4 {every cell that a netlist defines is named, in either case of .subckt} -body {
    chl::subckt_names $deck
} -result {other chl_nokit_x1}

# command line

# a script whose command takes one word and an optional second, run as
# tclsh runs it; exit status and both outputs
proc script_run {body args} {
    global root scratch
    set path [write_text [file join $scratch entry.tcl] \
        "source [list [file join $root common util.tcl]]\n$body\nchl::main \[info script\] {A ?B?} command\n"]
    set status [catch {exec tclsh $path {*}$args 2>@1} output options]
    if {$status} {set status [lindex [dict get $options -errorcode] 2]}
    list $status [string trim [string map {"child process exited abnormally" {}} $output]]
}

test main-1.1 {a script runs its command with one or two words} -body {
    set body {proc command {a {b none}} {puts "$a $b"}}
    list [script_run $body x] [script_run $body x y]
} -result {{0 {x none}} {0 {x y}}}

test main-1.2 {no word or one word too many prints the usage and exits 2} -body {
    set body {proc command {a {b none}} {puts "$a $b"}}
    list [script_run $body] [script_run $body x y z]
} -result {{2 {usage: entry.tcl A ?B?}} {2 {usage: entry.tcl A ?B?}}}

test main-1.3 {an error exits 1 with the script's name and the message} -body {
    script_run {proc command {a {b none}} {error "no $a"}} cell
} -result {1 {entry: no cell}}

test main-1.4 {a command that takes any count runs with none} -body {
    script_run {proc command {args} {puts "[llength $args] words"}}
} -result {0 {0 words}}

test main-1.5 {a sourced script does not run its command} -body {
    set path [write_text [file join $scratch sourced.tcl] \
        "source [list [file join $root common util.tcl]]\nproc command {} {puts ran}\nchl::main \[info script\] {} command\n"]
    exec tclsh << "source [list $path]\nputs done"
} -result done

cleanupTests
file delete -force $scratch
