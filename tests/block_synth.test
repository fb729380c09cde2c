source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder block-synth]
configure -tmpdir [file join $scratch tcltest]

# runs and files of the cases, apart from tcltest's own folder
set work [file join $scratch work]
file mkdir $work

source [file join $root block instances.tcl]
source [file join $root block masters.tcl]

set libraries [lmap corner {tt ss ff} {file join $root build lib chlkgen_$corner.lib}]
set kit_library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set results [file join $root build block results ihp-sg13g2 serial_adder base]

proc built {path} {
    if {![file readable $path]} {error "$path is missing: run make block first"}
    return $path
}

# every instance of a flat netlist, each as {name type}
proc all_instances {netlist} {
    set found {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^\s*(module|input|output|inout|wire|assign|endmodule)\M} $line]} continue
        if {[regexp {^\s*(\w+)\s+\\?(\S+)\s*\(} $line -> type name]} {lappend found [list $name $type]}
    }
    return $found
}

# The block's flow, with its libraries and dont_use list, synthesises a lone
# register. Yosys must map it to a kit flip-flop and never to a chlkgen cell.
test synth-1.1 {a one-register module synthesised with the chlkgen Liberty maps to a kit flip-flop} -body {
    foreach library $libraries {built $library}
    set flow_work [file join $work one_register]
    file mkdir $flow_work
    set config [write_text [file join $flow_work config.mk] [join [list \
        "include [file join $root block config.mk]" \
        "export DESIGN_NAME = one_register" \
        "export DESIGN_NICKNAME = one_register" \
        "export VERILOG_FILES = [file join $root tests cases one_register.v]" \
        "export SDC_FILE = [file join $root tests cases one_register.sdc]"] \n]\n]
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    lassign [run_program synth env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f [file join $flow Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$flow_work FLOW_HOME=$flow synth] status output
    if {$status != 0} {error "the flow's synthesis failed: [string range $output end-2000 end]"}
    set netlist [file join $flow_work results ihp-sg13g2 one_register base 1_2_yosys.v]
    set types [lsort [lmap entry [all_instances $netlist] {lindex $entry 1}]]
    list [lsearch -all -inline -regexp $types {^sg13g2_(s?df|dl)}] [lsearch -all -inline -glob $types chl_*]
} -result {sg13g2_dfrbpq_1 {}}

test synth-1.2 {the block's synthesised netlist holds exactly the chlkgen instances of its RTL} -body {
    set expected [chl::block::elaborated [file join $root block src serial_adder.v] serial_adder \
        [concat [list $kit_library] $libraries] [file join $work elaborated]]
    set found [chl::block::instances [built [file join $results 1_2_yosys.v]]]
    list [llength $expected] [chl::block::compare $expected $found]
} -result {19 {}}

# the stop before the flow

set rtl [file join $root block src serial_adder.v]

test masters-1.1 {the block's RTL instantiates the three chlkgen cells} -body {
    chl::block::masters $rtl
} -result {chl_ckmux2_x1 chl_dlhq_x1 chl_icg_x1}

test masters-1.2 {a Liberty without one of the masters stops the build and names it} -body {
    chl::block::check $rtl [list [file join $root tests cases two_cells.lib]]
} -returnCodes error -match glob -result {chl_icg_x1 has no Liberty cell in *two_cells.lib}

test masters-1.3 {a missing Liberty file stops the build} -body {
    chl::block::check $rtl [list [file join $work none.lib]]
} -returnCodes error -match glob -result {Liberty * is missing}

test masters-1.4 {a garbled Liberty file stops the build} -body {
    chl::block::check $rtl [list [write_text [file join $work garbled.lib] "library (x) \{\n  cell (chl_dlhq_x1) \{\n"]]
} -returnCodes error -match glob -result {*never ends}

test masters-1.5 {an RTL with no chlkgen cell is refused} -body {
    chl::block::check [file join $root tests cases one_register.v] [list [file join $root tests cases two_cells.lib]]
} -returnCodes error -match glob -result {*instantiates no chlkgen cell}

test masters-1.6 {the script exits 1 and says that the flow stops} -body {
    lassign [run_program masters tclsh [file join $root block masters.tcl] $rtl [file join $root tests cases two_cells.lib]] status output
    list $status [string match {*chl_icg_x1 has no Liberty cell*the flow stops here*} $output]
} -result {1 1}

test masters-1.7 {the script given no Liberty file prints its usage and exits 2} -body {
    run_program masters tclsh [file join $root block masters.tcl] $rtl
} -result {2 {usage: masters.tcl RTL LIBERTY...}}

# comparing instance lists

test compare-1.1 {an instance of the RTL missing from the netlist is reported} -body {
    chl::block::compare {{u_gate chl_icg_x1} {u_mux chl_ckmux2_x1}} {{u_mux chl_ckmux2_x1}}
} -result {{u_gate (chl_icg_x1) is missing}}

test compare-1.2 {an instance the RTL does not have is reported} -body {
    chl::block::compare {{u_mux chl_ckmux2_x1}} {{u_mux chl_ckmux2_x1} {u_extra chl_dlhq_x1}}
} -result {{u_extra (chl_dlhq_x1) is not in the RTL}}

test compare-1.3 {an instance of another cell under the same name is reported} -body {
    chl::block::compare {{u_gate chl_icg_x1}} {{u_gate chl_dlhq_x1}}
} -result {{u_gate is a chl_dlhq_x1, not a chl_icg_x1}}

test compare-1.4 {equal lists in another order give no difference} -body {
    chl::block::compare {{b chl_icg_x1} {a chl_dlhq_x1}} {{a chl_dlhq_x1} {b chl_icg_x1}}
} -result {}

# reading netlists

test instances-1.1 {escaped and plain instance names are read} -body {
    chl::block::instances [write_text [file join $work two.v] [join {
        "module top (a, y);"
        "  chl_dlhq_x1 \\hold[0].u_latch  (.D(a), .GATE(a), .Q(y));"
        "  chl_ckmux2_x1 u_mux (.A0(a), .A1(a), .S(a), .X(y));"
        "  sg13g2_inv_1 u_inv (.A(a), .Y(y));"
        "endmodule"} \n]]
} -result {{{hold[0].u_latch} chl_dlhq_x1} {u_mux chl_ckmux2_x1}}

test instances-1.2 {a missing netlist fails} -body {
    chl::block::instances [file join $work none.v]
} -returnCodes error -match glob -result {netlist * is missing}

test instances-1.3 {a file with no module fails} -body {
    chl::block::instances [write_text [file join $work empty.v] "// nothing here\n"]
} -returnCodes error -match glob -result {netlist * holds no module}

test instances-1.4 {a chlkgen cell with no readable instance name fails} -body {
    chl::block::instances [write_text [file join $work garbled.v] "module top ();\n  chl_icg_x1 (.CLK(a));\nendmodule\n"]
} -returnCodes error -match glob -result {netlist *: cannot read the instance in 'chl_icg_x1 (.CLK(a));'}

cleanupTests
file delete -force $scratch
