package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}

# one folder under TMPDIR for each run of a suite
proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base chlkgen-$name-[pid]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# the kit's python, which has klayout.db; there is no default for it
proc python {} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

# exit status and output of a command given as exec's words, redirections
# included, failing only when the program could not be started
proc run_program {name args} {
    set status [catch {exec {*}$args} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$name did not run: $output"
    }
    return [list [lindex $code 2] $output]
}

# a copy of the row template at path with one variable set to value
proc edited_template {template name value path} {
    set pattern "(variable\[ \t\]+$name\[ \t\]+)\[^\\s;\]+"
    set text [read_text $template]
    if {![regsub -line $pattern $text "\\1$value" text]} {
        error "$name is not in $template"
    }
    write_text $path $text
}
