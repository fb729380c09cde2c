source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder study]
configure -tmpdir $scratch
set work [file join $scratch work]
file mkdir $work

source [file join $root study testbench.tcl]
source [file join $root study report.tcl]

set cases [file join $root tests cases]
set vdd 1.2

proc femto {joules} {format %.3f [expr {$joules * 1e15}]}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# the transitions of each pair of clock edge and Q sense in a stimulus
proc pairs {bits} {
    set found {}
    set k 0
    foreach before [lrange [chl::study::levels $bits] 0 end-1] bit $bits {
        if {$bit != $before} {
            dict incr found [expr {$k % 2 ? "fall" : "rise"}]/[expr {$bit ? "rise" : "fall"}]
        }
        incr k
    }
    lsort -stride 2 $found
}

# a measured value for each bit of a stimulus, as timing reads them, with
# Q following the bits and every delay 100 ps
proc values_for {bits} {
    global vdd
    set values {}
    set k 0
    foreach before [lrange [chl::study::levels $bits] 0 end-1] bit $bits {
        dict set values q_$k [expr {$bit * $vdd}]
        if {$bit != $before} {
            dict set values cq_$k 100e-12
        } else {
            dict set values still_$k [expr {$bit * $vdd}]
        }
        incr k
    }
    return $values
}

set dual {name study_any clocking dual origin study}
set single {name study_any clocking single origin study}

# stimulus

test stimulus-1.1 {each stimulus has exactly its activity's count of transitions} -body {
    lmap name {alternating half zeros ones} {
        set stimulus [chl::study::stimulus $name]
        chl::study::check_levels [chl::study::levels [dict get $stimulus bits]] [dict get $stimulus activity]
    }
} -result {32 16 0 0}

test stimulus-1.2 {activity 0.5 moves Q both ways at both clock edges, four times each} -body {
    pairs [dict get [chl::study::stimulus half] bits]
} -result {fall/fall 4 fall/rise 4 rise/fall 4 rise/rise 4}

test stimulus-1.3 {activity 0.5 with one transition more is refused} -body {
    set levels [chl::study::levels [dict get [chl::study::stimulus half] bits]]
    chl::study::check_levels [lreplace $levels end end [expr {1 - [lindex $levels end]}]] 0.5
} -returnCodes error -result {the stimulus has 17 transitions where activity 0.5 of 32 bits needs 16}

test stimulus-1.4 {activity 0.5 with one transition fewer is refused} -body {
    set levels [chl::study::levels [dict get [chl::study::stimulus half] bits]]
    chl::study::check_levels [lreplace $levels 0 0 [expr {1 - [lindex $levels 0]}]] 0.5
} -returnCodes error -result {the stimulus has 15 transitions where activity 0.5 of 32 bits needs 16}

test stimulus-1.5 {activity 1 with one transition fewer, and activity 0 with one, are refused} -body {
    set alternating [chl::study::levels [dict get [chl::study::stimulus alternating] bits]]
    set zeros [chl::study::levels [dict get [chl::study::stimulus zeros] bits]]
    list [catch {chl::study::check_levels [lreplace $alternating 0 0 [lindex $alternating 1]] 1} one] $one \
        [catch {chl::study::check_levels [lreplace $zeros end end 1] 0} other] $other
} -result {1 {the stimulus has 31 transitions where activity 1 of 32 bits needs 32} 1 {the stimulus has 1 transitions where activity 0 of 32 bits needs 0}}

test stimulus-1.6 {a window that ends at another level than it starts with is refused} -body {
    chl::study::check_levels {0 1 1} 0.5
} -returnCodes error -result {the stimulus ends at 1 but starts at 0, so its window is no period}

test stimulus-1.7 {a garbled level and an unknown stimulus are refused} -body {
    list [catch {chl::study::check_levels {0 2 0} 1} one] $one [catch {chl::study::stimulus sometimes} other] $other
} -result {1 {a stimulus level is 0 or 1, not '2'} 1 {unknown stimulus 'sometimes': the study knows alternating, half, zeros, ones}}

# timing of the deck

test clocking-1.1 {the window holds 32 capture edges with either clock} -body {
    list [chl::study::captures dual] [chl::study::captures single]
} -result {32 32}

test clocking-1.2 {the dual-edge clock rises at even bits and falls at odd ones, the single-edge clock rises at each} -body {
    set dual_edges [lindex [chl::study::clock_edges dual] 1]
    set single_edges [lindex [chl::study::clock_edges single] 1]
    list [llength $dual_edges] [lrange [lmap edge $dual_edges {lindex $edge 1}] 0 3] \
        [llength $single_edges] [lrange [lmap edge $single_edges {lindex $edge 1}] 0 3] \
        [format %.3g [expr {[lindex $single_edges 2 0] - [lindex $single_edges 0 0]}]]
} -result {36 {rise fall rise fall} 72 {rise fall rise fall} 1e-09}

test clocking-1.3 {D changes half a bit before the edge that takes it} -body {
    lassign [chl::study::data_edges [dict get [chl::study::stimulus half] bits]] level edges
    set first [lsearch -index 0 -real -bisect $edges [chl::study::edge_time 0]]
    list $level [format %.3g [expr {[chl::study::edge_time 0] - [lindex $edges $first 0]}]] [lindex $edges $first 1]
} -result {1 5e-10 rise}

test clocking-1.4 {a clock-to-Q measure starts at the edge that takes the bit, in the sense of the bit} -body {
    set half [chl::study::stimulus half]
    set dual_lines [chl::study::measures $dual $half]
    set single_lines [chl::study::measures $single $half]
    list [lsearch -inline -glob $dual_lines {cq_1 *}] [lsearch -inline -glob $dual_lines {cq_3 *}] \
        [lsearch -inline -glob $single_lines {cq_1 *}] [format %.3g [chl::study::edge_time 1]]
} -result {{cq_1 trig v(clk) val=0.6 td=5.8e-09 fall=1 targ v(q) val=0.6 td=5.8e-09 fall=1} {cq_3 trig v(clk) val=0.6 td=7.8e-09 fall=1 targ v(q) val=0.6 td=7.8e-09 rise=1} {cq_1 trig v(clk) val=0.6 td=5.8e-09 rise=1 targ v(q) val=0.6 td=5.8e-09 fall=1} 6e-09}

# energy: a hand calculation with capacitors in place of the device, 16
# rising D edges of 25 fF and 16 rising CLK edges of 10 fF in 32 bits at
# 1.2 V, and 1 Mohm across the device's supply for 32 ns

set capacitor {name study_capacitor clocking dual origin study}
set capacitor_netlist [file join $cases study_capacitor.sp]
set hand_data [expr {16 * 25e-15 * 1.2 ** 2 / 32}]
set hand_clock [expr {16 * 10e-15 * 1.2 ** 2 / 32}]
set hand_internal [expr {1.2 ** 2 / 1e6 * 32e-9 / 32}]

test energy-1.1 {at activity 1 each figure is its capacitor's C x VDD^2 a rising edge, within 5%} -body {
    lassign [chl::study::transient $capacitor $capacitor_netlist [chl::study::stimulus alternating] \
        [file join $work capacitor-alternating]] values
    set split [chl::study::power_split [chl::study::energies $values] 32]
    list [within [dict get $split local_data] $hand_data 0.05] [within [dict get $split local_clock] $hand_clock 0.05] \
        [within [dict get $split internal] $hand_internal 0.01] \
        [femto [dict get $split local_data]] [femto [dict get $split local_clock]] [femto [dict get $split internal]]
} -match glob -result {1 1 1 *}

test energy-1.2 {with D still the data figure is 0 and the clock figure still its capacitor's} -body {
    lassign [chl::study::transient $capacitor $capacitor_netlist [chl::study::stimulus zeros] \
        [file join $work capacitor-zeros]] values
    set split [chl::study::power_split [chl::study::energies $values] 32]
    list [expr {abs([dict get $split local_data]) < 0.1e-15}] [within [dict get $split local_clock] $hand_clock 0.05] \
        [femto [dict get $split local_data]] [femto [dict get $split local_clock]]
} -match glob -result {1 1 *}

# clock-to-Q: a device whose Q is CLK 150 ps later, which at activity 1 is
# the right Q, and which draws nothing from its own supply

set delay {name study_delay clocking dual origin study}
set delay_netlist [file join $cases study_delay.sp]

test delay-1.1 {every clock-to-Q of a 150 ps line is 150 ps within 1 ps, at both edges} -body {
    set result [chl::study::simulate $delay $delay_netlist [chl::study::stimulus alternating] [file join $work delay-alternating]]
    set delays [dict get $result delays]
    list [llength $delays] [lsort -unique [lmap entry $delays {lrange $entry 1 2}]] \
        [lsort -unique [lmap entry $delays {expr {abs([lindex $entry 3] - 150e-12) < 1e-12}}]] \
        [dict exists $result failure]
} -result {32 {{fall fall} {rise rise}} 1 0}

test delay-1.2 {the loads draw from their own supplies, so the internal figure of the line is 0} -body {
    set result [chl::study::simulate $delay $delay_netlist [chl::study::stimulus alternating] [file join $work delay-internal]]
    expr {abs([dict get $result split internal]) < 0.01e-15}
} -result 1

test delay-1.4 {a window that does not hold 32 capture edges stops the run} -body {
    rename chl::study::captures captures_saved
    rename chl::study::transient transient_saved
    proc chl::study::captures {clocking} {return 33}
    proc chl::study::transient {args} {return {{} 1.0}}
    try {
        chl::study::simulate $delay $delay_netlist [chl::study::stimulus alternating] [file join $work none]
    } finally {
        rename chl::study::captures {}
        rename chl::study::transient {}
        rename captures_saved chl::study::captures
        rename transient_saved chl::study::transient
    }
} -returnCodes error -result {the window holds 33 capture edges, not 32}

test delay-1.3 {a device that misses a bit keeps its energies and names the bit} -body {
    set result [chl::study::simulate $delay $delay_netlist [chl::study::stimulus half] [file join $work delay-half]]
    list [dict get $result failure] [dict get $result delays] [dict exists $result split total]
} -result {{Q is 1.200 V at the end of bit 2, which is 0} {} 1}

# the split

set energies {vdata 40e-15 vdata_open 8e-15 vclock 20e-15 vclock_open 4e-15 vdevice 64e-15}

test split-1.1 {the split is the same whatever the order of the connected and disconnected figures} -body {
    set reversed [dict create]
    foreach key [lreverse [dict keys $energies]] {dict set reversed $key [dict get $energies $key]}
    set one [chl::study::power_split $energies 32]
    set other [chl::study::power_split $reversed 32]
    list [expr {$one eq $other}] [lmap {key value} $one {list $key [femto $value]}]
} -result {1 {{local_data 1.000} {local_clock 0.500} {internal 2.000} {total 3.500}}}

test split-1.2 {connected and disconnected data figures taken the wrong way round are refused} -body {
    chl::study::power_split [dict merge $energies {vdata 8e-15 vdata_open 40e-15}] 32
} -returnCodes error -result {local_data is -1.000 fJ a bit: its driver draws less with the device than without}

test split-1.3 {a local clock figure just past -0.1 fJ a bit is refused, and one just inside is kept} -body {
    set past [dict merge $energies [list vclock [expr {4e-15 - 32 * 0.101e-15}]]]
    set inside [dict merge $energies [list vclock [expr {4e-15 - 32 * 0.099e-15}]]]
    list [catch {chl::study::power_split $past 32} message] $message \
        [femto [dict get [chl::study::power_split $inside 32] local_clock]]
} -result {1 {local_clock is -0.101 fJ a bit: its driver draws less with the device than without} -0.099}

test split-1.4 {a missing source is refused} -body {
    chl::study::power_split [dict remove $energies vclock_open] 32
} -returnCodes error -result {no energy of vclock_open}

# reading a run

test timing-1.1 {Q 0.119 V off its bit passes and 0.121 V off fails, at a switching and at a held bit} -body {
    set results {}
    set bits [dict get [chl::study::stimulus half] bits]
    set values [values_for $bits]
    lappend results [llength [chl::study::timing $dual [chl::study::stimulus half] [dict replace $values q_0 [expr {$vdd - 0.119}]]]]
    lappend results [catch {chl::study::timing $dual [chl::study::stimulus half] [dict replace $values q_0 [expr {$vdd - 0.121}]]} message] $message
    lappend results [llength [chl::study::timing $dual [chl::study::stimulus half] [dict replace $values still_2 0.119]]]
    lappend results [catch {chl::study::timing $dual [chl::study::stimulus half] [dict replace $values still_2 0.121]} message] $message
} -result {16 1 {Q is 1.079 V at the end of bit 0, which is 1} 16 1 {Q reaches 0.121 V in bit 2, where it holds 0}}

test timing-1.2 {a Q that crosses before its edge or not at all misses the bit} -body {
    set stimulus [chl::study::stimulus half]
    set values [values_for [dict get $stimulus bits]]
    list [catch {chl::study::timing $dual $stimulus [dict replace $values cq_3 -5e-12]} message] $message $::errorCode \
        [catch {chl::study::timing $dual $stimulus [dict remove $values cq_3]} message] $message
} -result {1 {Q crosses half VDD 5.0 ps before the clock edge of bit 3} {CHL STUDY MISS} 1 {Q does not cross half VDD after the clock edge of bit 3}}

test timing-1.3 {a missing level or a missing energy is an error of the run, not a miss of the device} -body {
    set stimulus [chl::study::stimulus half]
    set values [values_for [dict get $stimulus bits]]
    list [catch {chl::study::timing $dual $stimulus [dict remove $values q_5]} message] $message \
        [expr {$::errorCode ne {CHL STUDY MISS}}] \
        [catch {chl::study::energies [dict remove [dict create e_vdata 1 e_vdata_open 1 e_vclock 1 e_vclock_open 1 e_vdevice 1] e_vclock]} message] $message
} -result {1 {ngspice gave no q_5} 1 1 {ngspice gave no e_vclock}}

test timing-1.4 {a garbled ngspice measure is refused} -body {
    chl::spice::values {{e_vdata = 1.2e-13} {e_vclock = 4.0q-14}}
} -returnCodes error -result {ngspice gave '4.0q-14' for e_vclock, which is no number}

test worst-1.1 {the greatest delay of each edge is taken, in either order} -body {
    set delays {{0 rise rise 120e-12} {1 fall fall 90e-12} {2 rise fall 130e-12} {3 fall rise 80e-12}}
    list [chl::study::worst $delays] [chl::study::worst [lreverse $delays]]
} -result {{rise 130e-12 fall 90e-12} {fall 90e-12 rise 130e-12}}

test worst-1.2 {a delay that is no number is refused} -body {
    chl::study::worst {{0 rise rise 120e-12} {1 fall fall x}}
} -returnCodes error -result {the delay of bit 1 is 'x', no number}

# the deck's inputs

test deck-1.1 {a missing kit netlist fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $work nokit]
    try {
        chl::study::deck $capacitor $capacitor_netlist [chl::study::stimulus half]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {the kit's netlist of sg13g2_stdcell is missing (*nokit*)}

test deck-1.2 {a missing device netlist fails} -body {
    chl::study::deck $capacitor [file join $work none.sp] [chl::study::stimulus half]
} -returnCodes error -match glob -result {the netlist of study_capacitor is missing (*none.sp)}

test deck-1.3 {the kit's flip-flop gets RESET_B on its own supply and Q_N open, and a strange pin is refused} -body {
    set kit [chl::study::kit_netlist]
    set strange [write_text [file join $work strange.sp] ".subckt study_strange D CLK SCE Q VDD VSS\nr1 Q VSS 1k\n.ends\n"]
    list [chl::study::pins sg13g2_dfrbp_1 $kit] [catch {chl::study::pins study_strange $strange} message] $message
} -result {{q open_q_n clk d vdd_device vdd_device 0} 1 {study_strange has pin SCE, which the testbench does not connect}}

test deck-1.4 {the device, the drivers and every load have their own supply} -body {
    set deck [chl::study::deck $capacitor $capacitor_netlist [chl::study::stimulus half]]
    lsort [regexp -all -inline -line {^v\w+ vdd_\w+} $deck]
} -result {{vclock vdd_clock} {vclock_open vdd_clock_open} {vdata vdd_data} {vdata_open vdd_data_open} {vdevice vdd_device} {vload1 vdd_load1} {vload2 vdd_load2} {vload3 vdd_load3} {vload4 vdd_load4} {vload5 vdd_load5}}

test deck-1.5 {a netlist is the kit's, a study schematic's, a cell's schematic or its extraction} -body {
    set build [file join $work build]
    list [expr {[chl::study::netlist [chl::study::device sg13g2_dfrbp_1] $build] eq [chl::study::kit_netlist]}] \
        [file split [chl::study::netlist [chl::study::device study_detff_tg] $build]] \
        [lrange [file split [chl::study::netlist {name chl_any origin cell} $build]] end-2 end] \
        [lrange [file split [chl::study::netlist {name chl_any origin extracted} $build]] end-2 end] \
        [catch {chl::study::netlist {name chl_any origin layout} $build} message] $message
} -match glob -result {1 {* build study spice study_detff_tg.spice} {build spice chl_any.spice} {build extracted chl_any.spice} 1 {device chl_any comes from 'layout', which is no netlist}}

test deck-1.6 {an unknown device is refused} -body {
    chl::study::device study_nothing
} -returnCodes error -result {unknown device 'study_nothing': the study knows study_detff_aoi, study_detff_tg, sg13g2_dfrbp_1}

# widths

set schematics [file join $work spice]
foreach style {aoi tg} {
    exec bash [file join $root xschem netlist.sh] study_detff_$style $schematics [file join $root study xschem]
}

test width-1.1 {the columns of each island, and how many are split} -body {
    set kit [chl::study::kit_netlist]
    list [chl::width::columns study_detff_tg [chl::width::netlist [file join $schematics study_detff_tg.spice] study_detff_tg]] \
        [chl::width::columns study_detff_aoi [chl::width::netlist [file join $schematics study_detff_aoi.spice] study_detff_aoi]] \
        [chl::width::columns sg13g2_dlhq_1 [chl::width::netlist $kit sg13g2_dlhq_1]]
} -result {{{2 0} {8 4} {2 2}} {{2 0} {4 0} {2 0} {4 0} {4 0}} {{6 2} {2 0} {1 0}}}

test width-1.2 {a device in no column, and one that breaks its strip, are refused} -body {
    set netlist [chl::width::netlist [file join $schematics study_detff_tg.spice] study_detff_tg]
    set saved $chl::width::islands
    set results {}
    try {
        dict set chl::width::islands study_detff_tg {{{MN0 MP0}}}
        lappend results [catch {chl::width::columns study_detff_tg $netlist} message] \
            [string match {study_detff_tg: MP1, MN1, MP2, * sit in no column} $message]
        dict set chl::width::islands study_detff_tg {{{MN0 MP0} {MN1 MP1}}}
        lappend results [catch {chl::width::columns study_detff_tg $netlist} message] $message
    } finally {
        set chl::width::islands $saved
    }
} -result {1 1 1 {study_detff_tg: the nmos devices MN0, MN1 share no diffusion from one to the next}}

test width-1.3 {sites by the contacted pitch and by the generator's stages} -body {
    set tg [file join $schematics study_detff_tg.spice]
    set aoi [file join $schematics study_detff_aoi.spice]
    list [chl::width::in_sites [chl::width::pitch [chl::width::columns study_detff_tg [chl::width::netlist $tg study_detff_tg]]]] \
        [chl::width::in_sites [chl::width::stages study_detff_aoi [chl::width::netlist $aoi study_detff_aoi]]]
} -result {16 25}

test width-1.4 {an island is two end contacts and a contacted pitch a column, islands a diffusion spacing apart} -body {
    # 0.105 + 0.30 + 0.51 + 0.21 + 0.30 + 2 x 0.51 + 0.105 = 2.55 um, 5.3 sites
    chl::width::in_sites [chl::width::pitch {{1 0} {2 0}}]
} -result 6

test lef-1.1 {the kit's flip-flop is 29 sites, and a missing or garbled SIZE fails} -body {
    set garbled [write_text [file join $work garbled.lef] "MACRO study_any\n  SIZE 4.8x BY 3.78 ;\nEND study_any\n"]
    list [chl::study::lef_sites [chl::study::kit_lef] sg13g2_dfrbp_1] \
        [catch {chl::study::lef_sites [chl::study::kit_lef] study_any} message] [string match {*has no SIZE of study_any} $message] \
        [catch {chl::study::lef_sites $garbled study_any} message] $message
} -match glob -result {29 1 1 1 {*: cannot read 'SIZE 4.8x BY 3.78 ;' of study_any}}

test report-1.1 {transistors are the device lines of each netlist} -body {
    list [chl::study::transistors [file join $schematics study_detff_tg.spice] study_detff_tg] \
        [chl::study::transistors [file join $schematics study_detff_aoi.spice] study_detff_aoi] \
        [chl::study::transistors [chl::study::kit_netlist] sg13g2_dfrbp_1]
} -result {24 32 34}

test report-1.3 {a device that misses a bit shows as failing, not as a delay} -body {
    list [chl::study::shown {rise fails fall 1.5e-10} rise] [chl::study::shown {rise fails fall 1.5e-10} fall] \
        [chl::study::shown {rise 1.5e-10} fall]
} -result {fails 150.0 -}

test report-1.2 {a missing result, and one without its split, fail the report} -body {
    set build [file join $work build]
    file mkdir [file join $build study study_any]
    write_text [file join $build study study_any half.tcl] "energies {} delays {} seconds 1"
    list [catch {chl::study::result $build study_any zeros} message] [string match {study result *zeros.tcl is missing} $message] \
        [catch {chl::study::result $build study_any half} message] [string match {study result *half.tcl has no split} $message]
} -result {1 1 1 1}

cleanupTests
