source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval chl::study {
    variable corner {name tt process tt vdd 1.2 temp 25}

    # one bit a nanosecond for every flip-flop: a dual-edge clock of 500 MHz
    # takes a bit at each edge, a single-edge one of 1 GHz at each rising edge
    variable bit_time 1e-9
    variable window 32
    variable lead 4
    variable ramp 100e-12
    variable loads 5
    variable load_capacitance 25e-15

    # Q is read this far into each bit, and must be within this share of VDD
    # of the bit
    variable settle 0.8
    variable level_share 0.10

    # a local figure below this, in J a bit, means that the connected and
    # disconnected drivers were paired the wrong way round
    variable least_local -0.1e-15

    # name, activity, and the block that repeats over the window
    variable stimuli {
        alternating {1 {1 0}}
        half {0.5 {1 0 0 1 1 1 0 0}}
        zeros {0 {0}}
        ones {0 {1}}
    }

    # device, clocking, and where its netlist comes from
    variable devices {
        study_detff_aoi {dual study}
        study_detff_tg {dual study}
        sg13g2_dfrbp_1 {single kit}
    }

    variable sources {vdata vdata_open vclock vclock_open vdevice}
}

# netlists

proc chl::study::kit_netlist {} {
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {error "the kit's netlist of sg13g2_stdcell is missing ($path)"}
    return $path
}

proc chl::study::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name': the study knows [join [dict keys $devices] {, }]"
    }
    lassign [dict get $devices $name] clocking origin
    return [dict create name $name clocking $clocking origin $origin]
}

# the netlist of a device, in a build folder
proc chl::study::netlist {device build} {
    switch [dict get $device origin] {
        kit {return [kit_netlist]}
        study {return [file join $build study spice [dict get $device name].spice]}
        cell {return [file join $build spice [dict get $device name].spice]}
        extracted {return [file join $build extracted [dict get $device name].spice]}
    }
    error "device [dict get $device name] comes from '[dict get $device origin]', which is no netlist"
}

# stimulus

proc chl::study::stimulus {name} {
    variable stimuli
    variable window
    if {![dict exists $stimuli $name]} {
        error "unknown stimulus '$name': the study knows [join [dict keys $stimuli] {, }]"
    }
    lassign [dict get $stimuli $name] activity block
    set bits {}
    while {[llength $bits] < $window} {lappend bits {*}$block}
    return [dict create name $name activity $activity bits [lrange $bits 0 $window-1]]
}

# the bit before the window and the bits in it
proc chl::study::levels {bits} {
    list [lindex $bits end] {*}$bits
}

# A window of n bits has n possible transitions, each bit against the one
# before it. The window must end where it starts, so that it is one period.
proc chl::study::check_levels {levels activity} {
    foreach level $levels {
        if {$level ni {0 1}} {error "a stimulus level is 0 or 1, not '$level'"}
    }
    set possible [expr {[llength $levels] - 1}]
    if {$possible < 1} {error "a stimulus needs a bit before the window and one in it"}
    set wanted [expr {$activity * $possible}]
    if {$wanted != round($wanted)} {error "activity $activity of $possible bits is no whole count of transitions"}
    set count 0
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        if {$before != $after} {incr count}
    }
    if {$count != round($wanted)} {
        error "the stimulus has $count transitions where activity $activity of $possible bits needs [expr {round($wanted)}]"
    }
    if {[lindex $levels 0] != [lindex $levels end]} {
        error "the stimulus ends at [lindex $levels end] but starts at [lindex $levels 0], so its window is no period"
    }
    return $count
}

# times

# capture edge of bit k; the lead bits have negative k
proc chl::study::edge_time {k} {
    variable bit_time
    variable lead
    expr {($k + $lead + 1) * $bit_time}
}

# The window starts a quarter bit before the first capture edge, when the
# data edge is over and Q of the bit before has settled.
proc chl::study::window_times {} {
    variable bit_time
    variable window
    set start [expr {[edge_time 0] - 0.25 * $bit_time}]
    list $start [expr {$start + $window * $bit_time}]
}

# {time direction slew} of each edge, for the ramps of char/spice.tcl: a
# straight ramp from rail to rail over the ramp time is a 20% to 80% slew
# of 0.6 of it
proc chl::study::data_edges {bits} {
    variable bit_time
    variable lead
    variable ramp
    set slew [expr {0.6 * $ramp}]
    set sequence [concat [lrange $bits end-$lead end] $bits]
    set edges {}
    set k [expr {-$lead}]
    foreach before [lrange $sequence 0 end-1] after [lrange $sequence 1 end] {
        if {$before != $after} {
            lappend edges [list [expr {[edge_time $k] - 0.5 * $bit_time}] [expr {$after ? "rise" : "fall"}] $slew]
        }
        incr k
    }
    return [list [lindex $sequence 0] $edges]
}

proc chl::study::clock_edges {clocking} {
    variable bit_time
    variable lead
    variable window
    variable ramp
    set slew [expr {0.6 * $ramp}]
    set edges {}
    for {set k [expr {-$lead}]} {$k < $window} {incr k} {
        set time [edge_time $k]
        switch $clocking {
            dual {lappend edges [list $time [expr {$k % 2 == 0 ? "rise" : "fall"}] $slew]}
            single {
                lappend edges [list $time rise $slew]
                lappend edges [list [expr {$time + 0.5 * $bit_time}] fall $slew]
            }
            default {error "a clock is dual or single, not '$clocking'"}
        }
    }
    return [list 0 $edges]
}

# capture edges inside the window, which is the count of bits that the
# energies are shared among
proc chl::study::captures {clocking} {
    lassign [window_times] start stop
    set count 0
    foreach edge [lindex [clock_edges $clocking] 1] {
        lassign $edge time direction
        if {$time < $start || $time >= $stop} continue
        if {$clocking eq "dual" || $direction eq "rise"} {incr count}
    }
    return $count
}

# the drivers invert, so their inputs get the opposite edges
proc chl::study::inverted {level edges} {
    list [expr {1 - $level}] [lmap edge $edges {
        lreplace $edge 1 1 [expr {[lindex $edge 1] eq "rise" ? "fall" : "rise"}]
    }]
}

# deck

proc chl::study::pins {cell path} {
    set ports [dict get [chl::subckt $path $cell] ports]
    foreach pin {D CLK Q VDD VSS} {
        if {$pin ni $ports} {error "$cell in $path has no pin $pin"}
    }
    lmap port $ports {
        switch -- $port {
            D {string cat d}
            CLK {string cat clk}
            Q {string cat q}
            VDD - RESET_B {string cat vdd_device}
            VSS {string cat 0}
            Q_N {string cat open_q_n}
            default {error "$cell has pin $port, which the testbench does not connect"}
        }
    }
}

# a kit inverter, its pins by name
proc chl::study::inverter {name input output supply} {
    set ports [dict get [chl::subckt [kit_netlist] sg13g2_inv_1] ports]
    set nodes [lmap port $ports {
        dict get [dict create A $input Y $output VDD $supply VSS 0] $port
    }]
    return "$name [join $nodes] sg13g2_inv_1"
}

proc chl::study::deck {device path stimulus} {
    variable corner
    variable loads
    variable load_capacitance
    set cell [dict get $device name]
    set vdd [dict get $corner vdd]
    set kit [kit_netlist]
    if {![file readable $path]} {error "the netlist of $cell is missing ($path)"}
    check_levels [levels [dict get $stimulus bits]] [dict get $stimulus activity]

    set lines [list "* study of $cell, stimulus [dict get $stimulus name]"]
    lappend lines [::chl::spice::header $corner]
    lappend lines ".include \"$kit\""
    if {[file normalize $path] ne [file normalize $kit]} {lappend lines ".include \"[file normalize $path]\""}
    lappend lines ".option $::chl::spice::options"

    # supplies
    foreach supply {data data_open clock clock_open device} {
        lappend lines "v$supply vdd_$supply 0 $vdd"
    }
    for {set i 1} {$i <= $loads} {incr i} {lappend lines "vload$i vdd_load$i 0 $vdd"}

    # ramps into the drivers
    lassign [inverted {*}[data_edges [dict get $stimulus bits]]] level edges
    lappend lines "vd_in d_in 0 pwl([join [::chl::spice::ramp $level $edges $vdd]])"
    lassign [inverted {*}[clock_edges [dict get $device clocking]]] level edges
    lappend lines "vclk_in clk_in 0 pwl([join [::chl::spice::ramp $level $edges $vdd]])"

    # drivers, and their twins that drive nothing
    lappend lines [inverter xdata d_in d vdd_data]
    lappend lines [inverter xdata_open d_in d_open vdd_data_open]
    lappend lines [inverter xclock clk_in clk vdd_clock]
    lappend lines [inverter xclock_open clk_in clk_open vdd_clock_open]

    # device and loads
    lappend lines "xdut [join [pins $cell $path]] $cell"
    for {set i 1} {$i <= $loads} {incr i} {
        lappend lines [inverter xload$i q load$i vdd_load$i]
        lappend lines "cload$i load$i 0 $load_capacitance"
    }
    return [join $lines \n]
}

# measures

proc chl::study::measures {device stimulus} {
    variable corner
    variable sources
    variable bit_time
    variable settle
    set half [expr {[dict get $corner vdd] / 2.0}]
    lassign [window_times] start stop
    set lines [lmap source $sources {format "e_%s integ i(%s) from=%.6g to=%.6g" $source $source $start $stop}]

    set bits [dict get $stimulus bits]
    set k 0
    foreach before [lrange [levels $bits] 0 end-1] bit $bits {
        set edge [edge_time $k]
        set from [expr {$edge - 0.2 * $bit_time}]
        set to [expr {$edge + $settle * $bit_time}]
        lappend lines [format "q_%d find v(q) at=%.6g" $k $to]
        if {$bit != $before} {
            set clock [expr {[dict get $device clocking] eq "single" || $k % 2 == 0 ? "rise" : "fall"}]
            set sense [expr {$bit ? "rise" : "fall"}]
            lappend lines [format "cq_%d trig v(clk) val=%.6g td=%.6g %s=1 targ v(q) val=%.6g td=%.6g %s=1" \
                $k $half $from $clock $half $from $sense]
        } else {
            lappend lines [format "still_%d %s v(q) from=%.6g to=%.6g" $k [expr {$bit ? "min" : "max"}] $from $to]
        }
        incr k
    }
    return $lines
}

# results

proc chl::study::value {values name} {
    if {![dict exists $values $name]} {error "ngspice gave no $name"}
    return [dict get $values $name]
}

# energies in J over the window, from the measured integrals of current
proc chl::study::energies {values} {
    variable corner
    variable sources
    set vdd [dict get $corner vdd]
    set found {}
    foreach source $sources {
        dict set found $source [expr {-$vdd * [value $values e_$source]}]
    }
    return $found
}

# local data, local clock, internal and total, in J a bit
proc chl::study::power_split {energies bits} {
    variable least_local
    foreach source {vdata vdata_open vclock vclock_open vdevice} {
        if {![dict exists $energies $source]} {error "no energy of $source"}
    }
    set result [dict create \
        local_data [expr {([dict get $energies vdata] - [dict get $energies vdata_open]) / $bits}] \
        local_clock [expr {([dict get $energies vclock] - [dict get $energies vclock_open]) / $bits}] \
        internal [expr {[dict get $energies vdevice] / $bits}]]
    foreach name {local_data local_clock} {
        if {[dict get $result $name] < $least_local} {
            error "$name is [format %.3f [expr {[dict get $result $name] * 1e15}]] fJ a bit: its driver draws less with the device than without"
        }
    }
    dict set result total [expr {[dict get $result local_data] + [dict get $result local_clock] + [dict get $result internal]}]
    return $result
}

# a device that does not work, as against a run that cannot be read
proc chl::study::misses {message} {
    return -code error -errorcode {CHL STUDY MISS} $message
}

# Q must show every bit, stay within the level share of it where the bit
# does not change, and switch after the clock edge where it does; each
# delay is {k clock sense s}
proc chl::study::timing {device stimulus values} {
    variable corner
    variable level_share
    set vdd [dict get $corner vdd]
    set bits [dict get $stimulus bits]
    set delays {}
    set k 0
    foreach before [lrange [levels $bits] 0 end-1] bit $bits {
        set q [value $values q_$k]
        if {abs($q - $bit * $vdd) > $level_share * $vdd} {
            misses "Q is [format %.3f $q] V at the end of bit $k, which is $bit"
        }
        if {$bit != $before} {
            if {![dict exists $values cq_$k]} {misses "Q does not cross half VDD after the clock edge of bit $k"}
            set delay [value $values cq_$k]
            if {$delay <= 0} {misses "Q crosses half VDD [format %.1f [expr {-$delay * 1e12}]] ps before the clock edge of bit $k"}
            set clock [expr {[dict get $device clocking] eq "single" || $k % 2 == 0 ? "rise" : "fall"}]
            lappend delays [list $k $clock [expr {$bit ? "rise" : "fall"}] $delay]
        } else {
            set still [value $values still_$k]
            if {abs($still - $bit * $vdd) > $level_share * $vdd} {
                misses "Q reaches [format %.3f $still] V in bit $k, where it holds $bit"
            }
        }
        incr k
    }
    return $delays
}

# the greatest delay of each clock edge
proc chl::study::worst {delays} {
    set found {}
    foreach delay $delays {
        lassign $delay k clock sense seconds
        if {![string is double -strict $seconds]} {error "the delay of bit $k is '$seconds', no number"}
        if {![dict exists $found $clock] || $seconds > [dict get $found $clock]} {
            dict set found $clock $seconds
        }
    }
    return $found
}

# one run

# the measured values of one transient, and its time in seconds
proc chl::study::transient {device path stimulus folder} {
    variable bit_time
    ::chl::spice::prepare $folder
    set deck [deck $device $path $stimulus]
    set started [clock milliseconds]
    set session [::chl::spice::open_session $folder $deck]
    try {
        lassign [window_times] - stop
        set values [::chl::spice::run $session {} [expr {$stop + 0.5 * $bit_time}] [measures $device $stimulus]]
    } finally {
        ::chl::spice::close_session $session
    }
    list $values [expr {([clock milliseconds] - $started) / 1000.0}]
}

# A device that misses a bit still gets its energies, and the failure is
# kept in place of its delays.
proc chl::study::simulate {device path stimulus folder} {
    variable window
    lassign [transient $device $path $stimulus $folder] values seconds
    set bits [captures [dict get $device clocking]]
    if {$bits != $window} {error "the window holds $bits capture edges, not $window"}
    set energies [energies $values]
    set result [dict create device [dict get $device name] stimulus [dict get $stimulus name] \
        activity [dict get $stimulus activity] energies $energies \
        split [power_split $energies $bits] delays {} seconds $seconds]
    try {
        dict set result delays [timing $device $stimulus $values]
    } trap {CHL STUDY MISS} message {
        dict set result failure $message
    }
    return $result
}
