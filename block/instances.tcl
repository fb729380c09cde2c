source [file join [file dirname [file dirname [file normalize [info script]]]] common util.tcl]

namespace eval chl::block {}

# chlkgen instances as {name type}
proc chl::block::instances {netlist} {
    set text [chl::read_file $netlist netlist]
    if {![regexp {\mmodule\s} $text]} {error "netlist $netlist holds no module"}
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(chl_\w+)\M(.*)$} $line -> type rest]} continue
        if {![regexp {^\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(} $rest -> name]} {
            error "netlist $netlist: cannot read the instance in '[string trim $line]'"
        }
        lappend found [list [string trimleft $name \\] $type]
    }
    return [lsort -index 0 $found]
}

# RTL instances, elaborated but unmapped
proc chl::block::elaborated {rtl top libraries folder} {
    file mkdir $folder
    set netlist [file join $folder $top.elaborated.v]
    set script [list]
    foreach library $libraries {lappend script "read_liberty -lib $library"}
    lappend script "read_verilog -sv $rtl" "hierarchy -check -top $top" "proc" "flatten" \
        "write_verilog -noattr $netlist"
    if {[catch {exec yosys -q -p [join $script {; }] 2>@1} output]} {
        error "yosys could not elaborate $rtl: $output"
    }
    return [instances $netlist]
}

# differences between instance lists
proc chl::block::compare {expected found} {
    set differences {}
    set wanted [dict create {*}[concat {*}$expected]]
    set have [dict create {*}[concat {*}$found]]
    dict for {name type} $wanted {
        if {![dict exists $have $name]} {
            lappend differences "$name ($type) is missing"
        } elseif {[dict get $have $name] ne $type} {
            lappend differences "$name is a [dict get $have $name], not a $type"
        }
    }
    dict for {name type} $have {
        if {![dict exists $wanted $name]} {lappend differences "$name ($type) is not in the RTL"}
    }
    return $differences
}
