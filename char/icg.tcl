namespace eval chl::char {}

# Integrated clock gate, GCLK = CLK & int_GATE, with int_GATE latched while
# CLK is low. int_GATE is the core's y, so an enabled gate has x low and y
# high. A start with CLK low holds no level, because the open latch sets
# int_GATE from GATE. The arc has no when, so its fall is timed at both
# levels of GATE, but its energy is that of an enabled cycle: with GATE low
# the latch also opens to the new level, which is GATE's doing.
proc chl::char::plan_icg {drive} {
    set states {}
    foreach {clock gate stored} {0 0 0  0 1 1  1 0 0  1 0 1  1 1 0  1 1 1} {
        lappend states [dict create CLK $clock GATE $gate int_GATE $stored GCLK [expr {$clock && $stored}]]
    }
    return [dict create \
        inputs {CLK GATE} \
        outputs {GCLK} \
        internal {int_GATE} \
        storage {int_GATE {x 0 y 1}} \
        function {} \
        state_function {GCLK {CLK * int_GATE}} \
        group {{statetable ("CLK GATE", "int_GATE")} {table {L L : - : L, L H : - : H, H - : - : N}}} \
        attributes {
            cell {clock_gating_integrated_cell {"latch_posedge"}}
            CLK {clock_gate_clock_pin true}
            GATE {clock_gate_enable_pin true}
            GCLK {clock_gate_out_pin true}
        } \
        clocks {CLK} \
        delays {
            {pin GCLK related CLK type combinational sense positive_unate
             cases {rise {{CLK 0 GATE 1}} fall {{CLK 1 GATE 1 int_GATE 1} {CLK 1 GATE 0 int_GATE 1}}}
             power_from {fall {CLK 1 GATE 1 int_GATE 1}}}
        } \
        latch {} \
        gate {clock CLK enable GATE output GCLK stored int_GATE} \
        states $states \
        named {CLK GATE GCLK} \
        quiet {
            {pin GATE when {CLK 0}}
            {pin GATE when {} starts {{CLK 0} {CLK 1 int_GATE 0} {CLK 1 int_GATE 1}}}
            {pin CLK when {GATE 0} starts {{GATE 0 int_GATE 0}}}
        }]
}
