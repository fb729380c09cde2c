package require Tcl 8.6

namespace eval chl::libread {}

# A group is a dict: kind, names, attributes (a list of {key value}) and
# groups (a list of groups). Complex attributes keep their arguments as a list.

proc chl::libread::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all {\\\n} $text { }]
    set found {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        if {[regexp -start $at {\A\s+} $text space]} {
            incr at [string length $space]
            continue
        }
        set char [string index $text $at]
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {error "a string that never ends, at character $at"}
            lappend found [list string [string range $text [expr {$at + 1}] [expr {$end - 1}]]]
            set at [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend found [list $char $char]
            incr at
        } elseif {[regexp -start $at {\A[-+\w.!&|*']+} $text word]} {
            lappend found [list word $word]
            incr at [string length $word]
        } else {
            error "cannot read '$char' at character $at"
        }
    }
    return $found
}

proc chl::libread::parse {text} {
    set tokens [tokens $text]
    set at 0
    set top [group_body tokens at {} {}]
    if {$at != [llength $tokens]} {error "text after the last group"}
    set groups [dict get $top groups]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] kind] ne "library"} {
        error "the text holds no single library group"
    }
    return [lindex $groups 0]
}

proc chl::libread::next {tokensvar atvar} {
    upvar 1 $tokensvar tokens $atvar at
    if {$at >= [llength $tokens]} {error "the text ends inside a group"}
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc chl::libread::expect {tokensvar atvar kind} {
    upvar 1 $tokensvar tokens $atvar at
    set token [next tokens at]
    if {[lindex $token 0] ne $kind} {error "expected '$kind', found '[lindex $token 1]'"}
    return $token
}

proc chl::libread::group_body {tokensvar atvar kind names} {
    upvar 1 $tokensvar tokens $atvar at
    set group [dict create kind $kind names $names attributes {} groups {}]
    while {$at < [llength $tokens]} {
        set token [lindex $tokens $at]
        if {[lindex $token 0] eq "\}"} {
            if {$kind eq {}} {error "a '\}' with no group open"}
            incr at
            return $group
        }
        set key [lindex [expect tokens at word] 1]
        set token [next tokens at]
        switch -- [lindex $token 0] {
            : {
                set value [next tokens at]
                if {[lindex $value 0] ni {word string}} {error "$key has no value"}
                expect tokens at \;
                dict lappend group attributes [list $key [lindex $value 1]]
            }
            ( {
                set arguments {}
                while {1} {
                    set token [next tokens at]
                    if {[lindex $token 0] eq ")"} break
                    if {[lindex $token 0] eq ","} continue
                    if {[lindex $token 0] ni {word string}} {error "$key has a bad argument '[lindex $token 1]'"}
                    lappend arguments [lindex $token 1]
                }
                set token [next tokens at]
                if {[lindex $token 0] eq "\{"} {
                    dict lappend group groups [group_body tokens at $key $arguments]
                } elseif {[lindex $token 0] eq ";"} {
                    dict lappend group attributes [list $key $arguments]
                } else {
                    error "$key (...) is followed by '[lindex $token 1]'"
                }
            }
            default {error "$key is followed by '[lindex $token 1]'"}
        }
    }
    if {$kind ne {}} {error "the group $kind ([join $names]) never ends"}
    return $group
}

# queries

proc chl::libread::attribute {group key} {
    set found [lmap entry [dict get $group attributes] {
        if {[lindex $entry 0] ne $key} continue
        lindex $entry 1
    }]
    if {[llength $found] != 1} {
        error "[dict get $group kind] ([join [dict get $group names]]) has [llength $found] $key attributes"
    }
    return [lindex $found 0]
}

proc chl::libread::has {group key} {
    foreach entry [dict get $group attributes] {
        if {[lindex $entry 0] eq $key} {return 1}
    }
    return 0
}

proc chl::libread::children {group kind {name *}} {
    lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind || ![string match $name [join [dict get $child names]]]} continue
        set child
    }
}

proc chl::libread::child {group kind {name *}} {
    set found [children $group $kind $name]
    if {[llength $found] != 1} {
        error "[dict get $group kind] ([join [dict get $group names]]) has [llength $found] $kind groups named $name"
    }
    return [lindex $found 0]
}

# a table's values as rows of numbers
proc chl::libread::values {table} {
    set rows {}
    foreach text [attribute $table values] {
        set row {}
        foreach word [split $text ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {error "[dict get $table kind]: '$word' is no number"}
            lappend row $word
        }
        lappend rows $row
    }
    return $rows
}
