#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval chl::specify {
    # delays are read at the second slew and the second load of the tables,
    # limits at the first point, where the kit's slews are usual
    variable delay_point {1 1}
    variable limit_point {0 0}
}

proc chl::specify::read_file {path} {
    if {![file readable $path]} {error "$path is missing"}
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc chl::specify::at {table point} {
    set rows [chl::libread::values $table]
    lassign $point i j
    if {[llength $rows] == 1 && [llength [lindex $rows 0]] > 1} {
        set value [lindex $rows 0 $i]
    } else {
        set value [lindex $rows $i $j]
    }
    if {$value eq {}} {error "[dict get $table kind] has no point $point"}
    return $value
}

proc chl::specify::ns {value} {format %.4f $value}

proc chl::specify::edge_word {type} {
    switch -glob -- $type {
        *rising* {return posedge}
        *falling* {return negedge}
        default {error "timing_type $type names no edge"}
    }
}

# the specify block of one cell of a parsed library
proc chl::specify::block {library cell} {
    variable delay_point
    variable limit_point
    set group [chl::libread::child $library cell $cell]
    set data {}
    foreach kind {latch ff} {
        foreach storage [chl::libread::children $group $kind] {
            foreach key {data_in next_state} {
                if {[chl::libread::has $storage $key]} {set data [chl::libread::attribute $storage $key]}
            }
        }
    }
    set paths [dict create]
    set checks {}
    foreach pin [chl::libread::children $group pin] {
        set name [lindex [dict get $pin names] 0]
        set limits [dict create]
        foreach timing [chl::libread::children $pin timing] {
            set related [chl::libread::attribute $timing related_pin]
            set type [chl::libread::attribute $timing timing_type]
            switch -glob -- $type {
                combinational - rising_edge - falling_edge {
                    set delays [lmap edge {rise fall} {
                        at [chl::libread::child $timing cell_$edge] $delay_point
                    }]
                    if {$type eq "combinational"} {
                        set path "($related => $name)"
                    } else {
                        if {$data eq {}} {error "$cell: an edge arc to $name with no data pin in a latch or ff group"}
                        set path "([edge_word $type] $related => ($name : $data))"
                    }
                    dict lappend paths $path $delays
                }
                setup_* - hold_* {
                    set kind [lindex [split $type _] 0]
                    set values [lmap edge {rise fall} {
                        if {![llength [chl::libread::children $timing ${edge}_constraint]]} continue
                        at [chl::libread::child $timing ${edge}_constraint] $limit_point
                    }]
                    if {$values eq {}} {error "$cell: the $type of $name has no table"}
                    dict set limits [list $related [edge_word $type]] $kind [tcl::mathfunc::max {*}$values]
                }
                min_pulse_width {
                    foreach edge {rise fall} {
                        if {![llength [chl::libread::children $timing ${edge}_constraint]]} continue
                        set word [expr {$edge eq "rise" ? "posedge" : "negedge"}]
                        lappend checks "    \$width($word $related, [ns [at [chl::libread::child $timing ${edge}_constraint] $limit_point]]);"
                    }
                }
                default {error "$cell: timing_type $type is not written to Verilog"}
            }
        }
        dict for {key pair} $limits {
            lassign $key related word
            if {![dict exists $pair setup] || ![dict exists $pair hold]} {
                error "$cell: $name has a setup or a hold against $word $related, not both"
            }
            lappend checks "    \$setuphold($word $related, $name, [ns [dict get $pair setup]], [ns [dict get $pair hold]]);"
        }
    }
    if {![dict size $paths]} {error "$cell has no delay arc"}

    # arcs that differ only in their when share one path, at the slower edges
    set lines {}
    dict for {path found} $paths {
        set delays [lmap at {0 1} {ns [chl::char::greatest [lmap pair $found {lindex $pair $at}]]}]
        lappend lines "    $path = ([join $delays {, }]);"
    }
    return [join [concat {"  specify"} $lines $checks {"  endspecify"}] \n]
}

# the body with the block put in before its endmodule
proc chl::specify::write {cell body_path lib_path out} {
    set library [chl::libread::parse [read_file $lib_path]]
    set body [read_file $body_path]
    if {[regexp {\mspecify\M} $body]} {error "$body_path has a specify block of its own"}
    set last [string last endmodule $body]
    if {$last < 0} {error "$body_path has no endmodule"}
    set text "// generated by char/specify.tcl from $body_path and [file tail $lib_path]; edit those, not this\n"
    append text [string range $body 0 [expr {$last - 1}]]
    append text "\n[block $library $cell]\n"
    append text [string range $body $last end]
    chl::write_file $out $text
}

chl::main [info script] {CELL BODY LIBERTY OUT} chl::specify::write
