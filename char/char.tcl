source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join $chl::root char corners.tcl]

namespace eval chl::char {
    namespace path ::chl::spice

    # kit index, slew in ns and load in pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable constraint_slews {0.0186 0.51636 2.5074}

    # judgement limits, as fractions
    variable pushout 0.10
    variable retention 0.10

    # a constraint re-simulates within 5% of its value or 2 ps
    variable bound_share 0.05
    variable bound_floor 2e-12
}

# cells and families

proc chl::char::families {} {
    lsort -unique [lmap {cell entry} [chl::cell_list] {lindex $entry 0}]
}

foreach family [chl::char::families] {
    source [file join $chl::root char $family.tcl]
}

proc chl::char::family {cell} {
    set cells [chl::cell_list]
    if {![dict exists $cells $cell]} {
        error "unknown cell '$cell': known are [join [dict keys $cells] {, }]"
    }
    lindex [dict get $cells $cell] 0
}

proc chl::char::plan {cell} {
    set family [family $cell]
    if {[info commands ::chl::char::${family}::plan] eq {}} {
        error "cell $cell: the characteriser has no plan for the family '$family'"
    }
    ${family}::plan [lindex [dict get [chl::cell_list] $cell] 1]
}

proc chl::char::ports {netlist cell} {
    dict get [chl::subckt $netlist $cell] ports
}

proc chl::char::bound {value} {
    variable bound_share
    variable bound_floor
    expr {max($bound_share * abs($value), $bound_floor)}
}

# picking

# greatest value at each point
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

# raw measurements

proc chl::char::write_raw {path data} {
    set text {}
    dict for {key value} $data {
        append text [list $key $value] \n
    }
    chl::write_file $path $text
}

proc chl::char::read_raw {path} {
    set text [chl::read_file $path "measurements file"]
    if {[catch {dict size $text}]} {error "measurements $path are not a dictionary"}
    foreach key {cell corner group vdd temp} {
        if {![dict exists $text $key]} {error "measurements $path have no $key"}
    }
    return $text
}
