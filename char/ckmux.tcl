namespace eval chl::char::ckmux {}

# Clock mux, X = S ? A1 : A0. Nothing is stored, so a state names the inputs
# and the level that X must take from them.
proc chl::char::ckmux::plan {drive} {
    set states {}
    foreach s {0 1} {
        foreach a1 {0 1} {
            foreach a0 {0 1} {
                lappend states [dict create A0 $a0 A1 $a1 S $s X [expr {$s ? $a1 : $a0}]]
            }
        }
    }
    return [dict create \
        inputs {A0 A1 S} \
        outputs {X} \
        storage {} \
        function {X (!S*A0)+(S*A1)} \
        group {} \
        clocks {} \
        delays {
            {pin X related A0 type combinational sense positive_unate
             cases {rise {{A0 0 A1 0 S 0} {A0 0 A1 1 S 0}} fall {{A0 1 A1 0 S 0} {A0 1 A1 1 S 0}}}}
            {pin X related A1 type combinational sense positive_unate
             cases {rise {{A0 0 A1 0 S 1} {A0 1 A1 0 S 1}} fall {{A0 0 A1 1 S 1} {A0 1 A1 1 S 1}}}}
            {pin X related S type combinational sense positive_unate when {A0 0 A1 1}
             cases {rise {{A0 0 A1 1 S 0}} fall {{A0 0 A1 1 S 1}}}}
            {pin X related S type combinational sense negative_unate when {A0 1 A1 0}
             cases {rise {{A0 1 A1 0 S 1}} fall {{A0 1 A1 0 S 0}}}}
        } \
        states $states \
        quiet {
            {pin A0 when {A1 0 S 1}} {pin A0 when {A1 1 S 1}}
            {pin A1 when {A0 0 S 0}} {pin A1 when {A0 1 S 0}}
            {pin S when {A0 0 A1 0}} {pin S when {A0 1 A1 1}}
        }]
}

# no stored state, no constraints
proc chl::char::ckmux::constraints {jobvar} {
    return {}
}
