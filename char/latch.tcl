namespace eval chl::char {}

# D latch, transparent while GATE is high. x is the core's output and y the
# storage inverter's, so a stored 1 has x low and y high.
proc chl::char::plan_latch {drive} {
    set states {}
    foreach {d gate q} {0 0 0  0 0 1  0 1 0  1 0 0  1 0 1  1 1 1} {
        lappend states [dict create D $d GATE $gate Q $q]
    }
    return [dict create \
        inputs {D GATE} \
        outputs {Q} \
        storage {Q {x 0 y 1}} \
        function {Q IQ} \
        group {{latch (IQ,IQN)} {data_in D enable GATE}} \
        clocks {GATE} \
        delays {
            {pin Q related D type combinational sense positive_unate
             cases {rise {{D 0 GATE 1}} fall {{D 1 GATE 1}}}}
            {pin Q related GATE type rising_edge sense non_unate
             cases {rise {{D 1 GATE 0 Q 0}} fall {{D 0 GATE 0 Q 1}}}}
        } \
        latch {data D enable GATE open 1 output Q} \
        states $states \
        quiet {
            {pin D when {GATE 0 Q 1}}
            {pin D when {GATE 0 Q 0}}
            {pin GATE when {D 0 Q 0}}
            {pin GATE when {D 1 Q 1}}
        }]
}
