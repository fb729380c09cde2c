source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set template [file join $root tech row_template.tcl]
set kit_row [file join $root tests kit_row.py]
set kit_gds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]

set scratch [scratch_folder row]

source $template
set template_row [dict create]
foreach name [info vars ::row::*] {
    dict set template_row [namespace tail $name] [set $name]
}

# every name kit_row.py must measure
set row_names {
    site_width height rail_width
    subtap_bottom subtap_top subtap_psd_bottom subtap_psd_top
    welltap_bottom welltap_top
    nwell_bottom nwell_top nwell_overhang
    psd_bottom psd_top psd_overhang
    rail_cont_pitch rail_cont_first cont_size
    gate_length
}

proc run_kit_row {args} {
    run_program kit_row.py [python] $::kit_row {*}$args 2>@1
}

proc measure {cell} {
    if {[info exists ::measured($cell)]} {
        return $::measured($cell)
    }
    lassign [run_kit_row $::kit_gds $cell] status output
    if {$status} {
        error "kit_row.py failed on $cell: $output"
    }
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "kit_row.py printed a line that is not NAME VALUE: $line"
        }
        dict set values $name $value
    }
    return [set ::measured($cell) $values]
}

# a child interpreter keeps a changed copy from overwriting ::row
proc template_values {path} {
    set child [interp create]
    try {
        $child eval [list source $path]
        set values [dict create]
        foreach name [$child eval {info vars ::row::*}] {
            dict set values [namespace tail $name] [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $values
}

proc row_disagreements {template measured} {
    set disagreements {}
    dict for {name value} $measured {
        if {![dict exists $template $name]} {
            lappend disagreements [list $name missing $value]
            continue
        }
        set expected [dict get $template $name]
        if {![string is double -strict $expected] || ![string is double -strict $value]} {
            lappend disagreements [list $name $expected $value]
            continue
        }
        # compare in picometres so a 1 nm step never lands on a rounding error
        if {abs(round(($value - $expected) * 1e6)) > 1000} {
            lappend disagreements [list $name $expected $value]
        }
    }
    return $disagreements
}

proc missing_names {measured} {
    set missing {}
    foreach name $::row_names {
        if {![dict exists $measured $name]} {
            lappend missing $name
        }
    }
    return $missing
}

proc shifted_template {name step} {
    set shifted [format %.4f [expr {[set ::row::$name] + $step}]]
    edited_template $::template $name $shifted [file join $::scratch row_template_$name.tcl]
}

# kit cells against the template
test row-1.1 {inv_1 gives every row value} -body {
    missing_names [measure sg13g2_inv_1]
} -result {}

test row-1.2 {inv_1 agrees with the template} -body {
    row_disagreements $template_row [measure sg13g2_inv_1]
} -result {}

test row-1.3 {dlhq_1 gives every row value} -body {
    missing_names [measure sg13g2_dlhq_1]
} -result {}

test row-1.4 {dlhq_1 agrees with the template} -body {
    row_disagreements $template_row [measure sg13g2_dlhq_1]
} -result {}

# kit_row.py refusals
test row-2.1 {a missing GDS makes kit_row.py fail} -body {
    lassign [run_kit_row [file join $scratch nokit.gds] sg13g2_inv_1] status output
    list [expr {$status != 0}] [string match {*no such GDS*} $output]
} -result {1 1}

test row-2.2 {a missing cell makes kit_row.py fail} -body {
    lassign [run_kit_row $kit_gds sg13g2_nocell_1] status output
    list [expr {$status != 0}] [string match {*no cell sg13g2_nocell_1*} $output]
} -result {1 1}

# comparison
test row-3.1 {a value moved by 10 nm is a disagreement} -body {
    set copy [shifted_template psd_top 0.010]
    set disagreements [row_disagreements [template_values $copy] [measure sg13g2_inv_1]]
    lmap disagreement $disagreements {lindex $disagreement 0}
} -result psd_top

test row-3.2 {a value moved by 1 nm is within tolerance} -body {
    set copy [shifted_template psd_top 0.001]
    row_disagreements [template_values $copy] [measure sg13g2_inv_1]
} -result {}

# least values, with the smaller one on either side
proc edited_inv {name shapes} {
    set script [file join $::scratch edit_$name.py]
    set fd [open $script w]
    puts $fd "import sys, klayout.db as db"
    puts $fd "layout = db.Layout()"
    puts $fd "layout.read(sys.argv\[1\])"
    puts $fd "cell = layout.cell('sg13g2_inv_1')"
    puts $fd "for layer, datatype, left, bottom, right, top in [list [join $shapes ,]]:"
    puts $fd "    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))"
    puts $fd "cell.write(sys.argv\[2\])"
    close $fd
    set gds [file join $::scratch $name.gds]
    exec [python] $script $::kit_gds $gds
    return $gds
}

proc measured_value {gds name} {
    lassign [run_kit_row $gds sg13g2_inv_1] status output
    if {$status != 0} {error $output}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {return [lindex $line 1]}
    }
    error "no $name in the output"
}

test row-4.1 {the NWell overhang is the left one where that is smaller} -body {
    dict get [measure sg13g2_dlhq_1] nwell_overhang
} -result 0.25

test row-4.2 {the NWell overhang is the right one where that is smaller} -body {
    dict get [measure sg13g2_nor2b_1] nwell_overhang
} -result 0.24

test row-4.3 {a shorter gate on the left gives the least gate length} -body {
    measured_value [edited_inv long_left {{(1, 0, -0.5, 0.6, -0.1, 1.0)} {(5, 0, -0.36, 0.4, -0.24, 1.2)}}] gate_length
} -result 0.12

test row-4.4 {a shorter gate on the right gives the least gate length} -body {
    measured_value [edited_inv long_right {{(1, 0, 1.6, 0.6, 2.0, 1.0)} {(5, 0, 1.74, 0.4, 1.86, 1.2)}}] gate_length
} -result 0.12

test row-4.5 {a close rail contact in the first gap gives the least pitch} -body {
    measured_value [edited_inv close_first {{(6, 0, 0.42, -0.08, 0.58, 0.08)}}] rail_cont_pitch
} -result 0.22

test row-4.6 {a close rail contact in the last gap gives the least pitch} -body {
    measured_value [edited_inv close_last {{(6, 0, 0.86, -0.08, 1.02, 0.08)}}] rail_cont_pitch
} -result 0.22

test row-4.7 {a cell without gates makes kit_row.py fail} -body {
    set script [file join $scratch no_gates.py]
    set fd [open $script w]
    puts $fd "import sys, klayout.db as db"
    puts $fd "layout = db.Layout()"
    puts $fd "layout.read(sys.argv\[1\])"
    puts $fd "cell = layout.cell('sg13g2_inv_1')"
    puts $fd "cell.shapes(layout.layer(5, 0)).clear()"
    puts $fd "cell.write(sys.argv\[2\])"
    close $fd
    exec [python] $script $kit_gds [file join $scratch no_gates.gds]
    lassign [run_kit_row [file join $scratch no_gates.gds] sg13g2_inv_1] status output
    list [expr {$status != 0}] [string match {*GatPoly*} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
