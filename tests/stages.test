source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set scratch [scratch_folder stages]
configure -tmpdir $scratch

source [file join $root gen chlkgen.tcl]
chl::load_template

# netlists built device by device: name type drain gate source width

proc netlist {args} {
    set devices [dict create]
    foreach {name type drain gate source width} $args {
        set bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        dict set devices $name [dict create type $type d $drain g $gate s $source b $bulk \
            w $width l 0.13 ng 1 m 1]
    }
    return [dict create ports {} devices $devices]
}

proc inverter_netlist {input output wn wp} {
    netlist MN$output nmos $output $input VSS $wn MP$output pmos $output $input VDD $wp
}

proc aoi_netlist {{widths {}}} {
    set w [dict merge {MN1 0.55 MN2 0.55 MN3 0.55 MN4 0.55 MP1 0.84 MP2 0.84 MP3 0.84 MP4 0.84} $widths]
    netlist \
        MN1 nmos n1 a VSS [dict get $w MN1] MN2 nmos x b n1 [dict get $w MN2] \
        MN3 nmos x c n2 [dict get $w MN3] MN4 nmos n2 d VSS [dict get $w MN4] \
        MP1 pmos m a VDD [dict get $w MP1] MP2 pmos m b VDD [dict get $w MP2] \
        MP3 pmos x c m [dict get $w MP3] MP4 pmos x d m [dict get $w MP4]
}

proc inverter_with {wn wp args} {
    chl::reset
    chl::inverter 0.105 a y [inverter_netlist a y $wn $wp] {*}$args
}

proc aoi_with {widths} {
    chl::reset
    chl::aoi22 1.0 {a b c d} x [aoi_netlist $widths] -join 1.26
}

proc nand_netlist {{widths {}}} {
    set w [dict merge {MN1 0.55 MN2 0.55 MP1 0.64 MP2 0.64} $widths]
    netlist \
        MN1 nmos n a VSS [dict get $w MN1] MN2 nmos g b n [dict get $w MN2] \
        MP1 pmos g a VDD [dict get $w MP1] MP2 pmos g b VDD [dict get $w MP2]
}

proc nand_with {widths} {
    chl::reset
    chl::nand2 1.0 {a b} g [nand_netlist $widths] -join 1.68
}

# an inverter with its rail column open and a nand2 sharing it, with nmos
# widths first and second
proc nand_pair {first second} {
    chl::reset
    set netlist [nand_netlist [list MN1 $second MN2 $second]]
    dict set netlist devices [dict merge [dict get $netlist devices] [dict get [inverter_netlist x y $first 0.55] devices]]
    set storage [chl::inverter 0.105 x y $netlist -output left -open 1]
    return [chl::nand2 {} {a b} g $netlist -after $storage -join 1.68]
}

proc accepted {script} {
    uplevel 1 $script
    return accepted
}

# the top of the diffusion of a layer that covers x, over all its shapes
proc diffusion_top {layer x} {
    set top -Inf
    foreach shape $chl::shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name eq $layer && $x0 <= $x && $x <= $x1} {set top [expr {max($top, $y1)}]}
    }
    return $top
}

# two inverters sharing a rail column, with nmos widths first and second
proc shared_pair {first second} {
    chl::reset
    set netlist [netlist MN1 nmos y x VSS $first MP1 pmos y x VDD 0.55 \
        MN2 nmos q x VSS $second MP2 pmos q x VDD 0.84]
    set storage [chl::inverter 0.105 x y $netlist -output left -open 1]
    set output [chl::inverter {} x q $netlist -output right -after $storage]
    return $output
}

# inverter width limits

test inverter-least-inside {an inverter nmos at 0.30 um is drawn} -body {
    accepted {inverter_with 0.30 0.55}
} -result accepted

test inverter-least-past {an inverter nmos at 0.295 um is refused} -body {
    inverter_with 0.295 0.55
} -returnCodes error -result {device MNy is 0.295 um wide, below the least of 0.30 um}

test inverter-nmos-inside {an inverter nmos at 0.96 um, the row's most, is drawn} -body {
    accepted {inverter_with 0.96 0.55}
} -result accepted

test inverter-nmos-past {an inverter nmos at 0.965 um is refused} -body {
    inverter_with 0.965 0.55
} -returnCodes error -result {device MNy is 0.965 um wide, above the 0.96 um that the row holds}

test inverter-pmos-inside {an inverter pmos at 1.24 um is drawn} -body {
    accepted {inverter_with 0.42 1.24}
} -result accepted

test inverter-pmos-past {an inverter pmos at 1.245 um is refused} -body {
    inverter_with 0.42 1.245
} -returnCodes error -result {device MPy is 1.245 um wide, above the 1.24 um that the row holds}

# aoi22 width limits, from the pad tracks

test aoi-nmos-inside {aoi22 nmos at 0.56 um are drawn} -body {
    accepted {aoi_with {MN1 0.56 MN2 0.56 MN3 0.56 MN4 0.56}}
} -result accepted

test aoi-nmos-past {aoi22 nmos at 0.565 um are refused} -body {
    aoi_with {MN1 0.565 MN2 0.565 MN3 0.565 MN4 0.565}
} -returnCodes error -result {device MN1 is 0.565 um wide, above the 0.56 um that the row holds for MN1 in this stage}

test aoi-nmos-least-past {aoi22 nmos at 0.295 um are refused} -body {
    aoi_with {MN1 0.295 MN2 0.295 MN3 0.295 MN4 0.295}
} -returnCodes error -result {device MN1 is 0.295 um wide, below the least of 0.30 um}

test aoi-pmos-least-inside {aoi22 pmos at 0.74 um hold the two lines of m} -body {
    accepted {aoi_with {MP1 0.74 MP2 0.74 MP3 0.74 MP4 0.74}}
} -result accepted

test aoi-pmos-least-past {aoi22 pmos at 0.735 um are refused} -body {
    aoi_with {MP1 0.735 MP2 0.735 MP3 0.735 MP4 0.735}
} -returnCodes error -result {device MP1 is 0.735 um wide, below the least of 0.74 um}

test aoi-pmos-most-inside {aoi22 pmos at 0.98 um are drawn} -body {
    accepted {aoi_with {MP1 0.98 MP2 0.98 MP3 0.98 MP4 0.98}}
} -result accepted

test aoi-pmos-most-past {aoi22 pmos at 0.985 um are refused} -body {
    aoi_with {MP1 0.985 MP2 0.985 MP3 0.985 MP4 0.985}
} -returnCodes error -result {device MP1 is 0.985 um wide, above the 0.98 um that the row holds for MP1 in this stage}

# equal widths

test aoi-nmos-unequal {one aoi22 nmos 5 nm narrower is refused} -body {
    aoi_with {MN4 0.545}
} -returnCodes error -result {device MN4 must be as wide as MN1 (0.55 um): the AOI22's nmos share one diffusion height}

test aoi-pmos-unequal {one aoi22 pmos 5 nm wider is refused} -body {
    aoi_with {MP3 0.845}
} -returnCodes error -result {device MP3 must be as wide as MP1 (0.84 um): the AOI22's pmos share one diffusion height}

# a shared rail column takes the wider diffusion, its contacts the narrower

test shared-first-wider {the column takes the first inverter's wider nmos} -body {
    set output [shared_pair 0.74 0.42]
    list [dict get $output column nmos] [format %.3f [diffusion_top ndiff [dict get $output column x]]]
} -result {0.74 1.220}

test shared-second-wider {the column takes the second inverter's wider nmos} -body {
    set output [shared_pair 0.42 0.74]
    list [dict get $output column nmos] [format %.3f [diffusion_top ndiff [dict get $output column x]]]
} -result {0.74 1.220}

# contacts of the shared column stay within the narrower nmos (0.42 um from
# 0.48, so their cuts end by 0.48 + 0.42 - 0.07 = 0.83)
proc column_contacts_top {output} {
    set x [dict get $output column x]
    set top -Inf
    foreach shape $chl::shapes {
        lassign $shape name x0 y0 x1 y1
        if {$name eq "ndc" && $x0 <= $x && $x <= $x1} {set top [expr {max($top, $y1)}]}
    }
    return [format %.3f $top]
}

test shared-contacts-first-narrower {the column's contacts keep to the first inverter's narrower nmos} -body {
    expr {[column_contacts_top [shared_pair 0.42 0.74]] <= 0.83}
} -result 1

test shared-contacts-second-narrower {the column's contacts keep to the second inverter's narrower nmos} -body {
    expr {[column_contacts_top [shared_pair 0.74 0.42]] <= 0.83}
} -result 1

test shared-no-open {sharing the column of a stage that left none open is refused} -body {
    chl::reset
    set netlist [inverter_netlist x y 0.42 0.55]
    set storage [chl::inverter 0.105 x y $netlist -output left]
    chl::inverter {} x y $netlist -output right -after $storage
} -returnCodes error -result {inverter from x to y: the stage before it leaves no column open}

# missing and wrong devices

test inverter-no-nmos {an inverter without its nmos is refused} -body {
    chl::reset
    chl::inverter 0.105 a y [netlist MPy pmos y a VDD 0.55] -output left
} -returnCodes error -result {inverter from a to y: no nmos has its gate on a and a drain or source on y and VSS}

test aoi-no-device {an aoi22 without the nmos of d is refused} -body {
    chl::reset
    set netlist [aoi_netlist]
    dict unset netlist devices MN4
    chl::aoi22 1.0 {a b c d} x $netlist -join 1.26
} -returnCodes error -result {aoi22 of a, b, c, d to x: no nmos has its gate on d and a drain or source on VSS and n2}

test aoi-pmos-elsewhere {an aoi22 pmos of a tied to another node than m is refused} -body {
    chl::reset
    set netlist [aoi_netlist]
    dict set netlist devices MP1 d other
    chl::aoi22 1.0 {a b c d} x $netlist -join 1.26
} -returnCodes error -result {aoi22 of a, b, c, d to x: no pmos has its gate on a and a drain or source on VDD and m}

test inverter-twice {two nmos that fit one place are refused} -body {
    chl::reset
    set netlist [netlist MN1 nmos y a VSS 0.42 MN2 nmos y a VSS 0.42 MP1 pmos y a VDD 0.55]
    chl::inverter 0.105 a y $netlist
} -returnCodes error -result {inverter from a to y: MN1 and MN2 all have their gate on a and a drain or source on y and VSS}

test inverter-bulk {an nmos whose bulk is not VSS is refused} -body {
    chl::reset
    set netlist [inverter_netlist a y 0.42 0.55]
    dict set netlist devices MNy b y
    chl::inverter 0.105 a y $netlist
} -returnCodes error -result {device MNy has its bulk on y, the row ties nmos bulk to VSS}

test aoi-no-join {an aoi22 without a join track is refused} -body {
    chl::reset
    chl::aoi22 1.0 {a b c d} x [aoi_netlist]
} -returnCodes error -result {aoi22 of a, b, c, d to x: -join must name the track where the output's contacts meet}

test inverter-option {an unknown option is refused} -body {
    inverter_with 0.42 0.55 -side left
} -returnCodes error -result {inverter from a to y: unknown option -side, known are -output, -rail, -drain, -open, -after, -rail_at}

test inverter-option-value {an option value that is not allowed is refused} -body {
    inverter_with 0.42 0.55 -drain half
} -returnCodes error -result {inverter from a to y: -drain is 'half', not single or full or none}

test front-order {a select front whose aoi22 does not take select second is refused} -body {
    chl::reset
    chl::select_front S Sn {S A1 Sn A0} xn [aoi_netlist]
} -returnCodes error -result {select front of S: the aoi22's second and third inputs must be S and Sn, not A1 and Sn}

# nand2 width limits, from the pad tracks

test nand-nmos-inside {nand2 nmos at 0.56 um are drawn} -body {
    accepted {nand_with {MN1 0.56 MN2 0.56}}
} -result accepted

test nand-nmos-past {nand2 nmos at 0.565 um are refused} -body {
    nand_with {MN1 0.565 MN2 0.565}
} -returnCodes error -result {device MN1 is 0.565 um wide, above the 0.56 um that the row holds for MN1 in this stage}

test nand-least-past {nand2 pmos at 0.295 um are refused} -body {
    nand_with {MP1 0.295 MP2 0.295}
} -returnCodes error -result {device MP1 is 0.295 um wide, below the least of 0.30 um}

test nand-pmos-inside {nand2 pmos at 0.98 um are drawn} -body {
    accepted {nand_with {MP1 0.98 MP2 0.98}}
} -result accepted

test nand-pmos-past {nand2 pmos at 0.985 um are refused} -body {
    nand_with {MP1 0.985 MP2 0.985}
} -returnCodes error -result {device MP1 is 0.985 um wide, above the 0.98 um that the row holds for MP1 in this stage}

test nand-nmos-unequal {a nand2 nmos of b 5 nm narrower is refused} -body {
    nand_with {MN2 0.545}
} -returnCodes error -result {device MN2 must be as wide as MN1 (0.55 um): the NAND2's nmos share one diffusion height}

test nand-pmos-unequal {a nand2 pmos of b 5 nm wider is refused} -body {
    nand_with {MP2 0.645}
} -returnCodes error -result {device MP2 must be as wide as MP1 (0.64 um): the NAND2's pmos share one diffusion height}

test nand-no-device {a nand2 without the nmos of a is refused} -body {
    chl::reset
    set netlist [nand_netlist]
    dict unset netlist devices MN1
    chl::nand2 1.0 {a b} g $netlist -join 1.68
} -returnCodes error -result {nand2 of a, b to g: no nmos has its gate on a and a drain or source on VSS and n}

test nand-no-join {a nand2 without a join track is refused} -body {
    chl::reset
    chl::nand2 1.0 {a b} g [nand_netlist]
} -returnCodes error -result {nand2 of a, b to g: -join must name the track where the output's contacts meet}

test nand-shared-first-wider {a nand2 sharing a column takes the inverter's wider nmos} -body {
    set stage [nand_pair 0.60 0.55]
    list [dict get $stage column nmos] [format %.3f [diffusion_top ndiff [dict get $stage column x]]]
} -result {0.6 1.080}

test nand-shared-second-wider {a nand2 sharing a column takes its own wider nmos} -body {
    set stage [nand_pair 0.42 0.55]
    list [dict get $stage column nmos] [format %.3f [diffusion_top ndiff [dict get $stage column x]]]
} -result {0.55 1.030}

test nand-shared-no-open {a nand2 after a stage that left no column open is refused} -body {
    chl::reset
    set netlist [nand_netlist]
    set before [chl::inverter 0.105 x y [inverter_netlist x y 0.42 0.55] -output left]
    chl::nand2 {} {a b} g $netlist -after $before -join 1.68
} -returnCodes error -result {nand2 of a, b to g: the stage before it leaves no column open}

# The NAND2 from 1.0: its rail column 0.15 in at 1.15, gate a centred 0.255
# further (1.405), the output's pmos column 0.255 beyond (1.66), gate b at
# 1.915 and the output's nmos column at 2.17; the diffusion ends 0.15 past
# it, 1.32 wide.
test nand-places {a nand2 puts its gates and output contacts where the rules place them} -body {
    set stage [nand_with {}]
    list [format %.3f [dict get $stage gates a]] [format %.3f [dict get $stage gates b]] \
        [format %.3f [dict get $stage outputs g p]] [format %.3f [dict get $stage outputs g n]] \
        [format %.3f [dict get $stage width]]
} -result {1.405 1.915 1.660 2.170 1.320}

# the rail column moved right

test rail-at-moves {-rail_at 1.2 puts an open rail column at 1.2 instead of 0.765} -body {
    set stage [inverter_with 0.42 0.55 -output left -open 1 -rail_at 1.2]
    list [format %.3f [dict get $stage open x]] [format %.3f [dict get $stage right]]
} -result {1.200 1.280}

test rail-at-short {-rail_at short of the rules' place keeps the rules' 0.765} -body {
    set stage [inverter_with 0.42 0.55 -output left -open 1 -rail_at 0.5]
    format %.3f [dict get $stage open x]
} -result 0.765

test rail-at-right {-rail_at with the output on the right is refused} -body {
    inverter_with 0.42 0.55 -output right -rail_at 1.2
} -returnCodes error -result {inverter from a to y: -rail_at moves the right column, which must be the rail, so the output goes left}

# what a stage returns

test inverter-places {an inverter from 0.105 puts its gate centre at 0.51 and output at 0.255} -body {
    set stage [inverter_with 0.42 0.55 -output left]
    list [format %.3f [dict get $stage gates a]] [format %.3f [dict get $stage outputs y n]] \
        [format %.3f [dict get $stage right]]
} -result {0.510 0.255 0.915}

# The AOI22 from 1.0: contact columns 0.15 in, gates 0.19 from each contact
# centre, and the gap between c and d 0.55 for a wire between their pads.
# Gate centres a 1.405, b 1.915, c 2.425, d 3.105; the output's nmos contact
# sits between b and c (2.17), its pmos contact between c and d (2.765).
test aoi-places {an aoi22 puts its gates and output contacts where the rules place them} -body {
    set stage [aoi_with {}]
    list [lmap net {a b c d} {format %.3f [dict get $stage gates $net]}] \
        [format %.3f [dict get $stage outputs x n]] [format %.3f [dict get $stage outputs x p]] \
        [format %.3f [dict get $stage width]]
} -result {{1.405 1.915 2.425 3.105} 2.170 2.765 2.510}

# the multiplexer from its exported schematic

test ckmux-sites {chl_ckmux2_x1 is drawn in 10 sites, the width of sg13g2_mux2_1} -body {
    set netlist [chl::read_netlist [file join $root tests cases ckmux_good.spice] chl_ckmux2_x1]
    format %.2f [dict get [chl::layout ckmux 1 $netlist] width]
} -result 4.80

test ckmux-pins {chl_ckmux2_x1 has exactly the pins A0 A1 S X VDD VSS} -body {
    set netlist [chl::read_netlist [file join $root tests cases ckmux_good.spice] chl_ckmux2_x1]
    lsort [lmap entry [dict get [chl::layout ckmux 1 $netlist] labels] {lindex $entry 0}]
} -result {A0 A1 S VDD VSS X}

# the clock gate from its exported schematic

test icg-sites {chl_icg_x1 is drawn in 15 sites, the width of sg13g2_lgcp_1} -body {
    set netlist [chl::read_netlist [file join $root tests cases icg_good.spice] chl_icg_x1]
    format %.2f [dict get [chl::layout icg 1 $netlist] width]
} -result 7.20

test icg-pins {chl_icg_x1 has its pin bars on the high and low tracks} -body {
    set netlist [chl::read_netlist [file join $root tests cases icg_good.spice] chl_icg_x1]
    lsort [lmap entry [dict get [chl::layout icg 1 $netlist] labels] {
        lassign $entry name x0 y0 x1 y1
        if {$name in {VDD VSS}} continue
        list $name $x0 $x1 [format %.2f [expr {($y0 + $y1) / 2.0}]]
    }]
} -result {{CLK 0.515 2.630 2.10} {GATE 0.515 2.035 1.26} {GCLK 5.615 7.110 2.10}}

# The dip runs from 0.40 to 0.56 um, so the y column's contact metal must
# start at 0.74. It starts at 0.48 + w - 0.15 - 0.08 - 0.05 = w + 0.20,
# which needs w of 0.54 at least.
proc icg_storage {width} {
    global root
    set netlist [chl::read_netlist [file join $root tests cases icg_good.spice] chl_icg_x1]
    dict set netlist devices MN5 w $width
    format %.2f [dict get [chl::layout icg 1 $netlist] width]
}

test icg-dip-inside {a storage nmos of 0.54 um is accepted under CLK's dip} -body {
    icg_storage 0.54
} -result 7.20

test icg-dip-past {a storage nmos of 0.535 um is refused for CLK's dip} -body {
    icg_storage 0.535
} -returnCodes error -result {device MN5 is too narrow: its drain contact's metal1 starts at 0.735 um, and CLK's dip under it needs 0.740 um}

# shape calls

test rect-word {a rectangle with a word for a coordinate is refused and named} -body {
    chl::rect m1 0 0 abc 1
} -returnCodes error -result {m1 rectangle (0 0 abc 1): 'abc' is not a coordinate}

test rect-layer {a rectangle on an unknown layer is refused} -body {
    chl::rect metal7 0 0 1 1
} -returnCodes error -result {metal7 rectangle (0 0 1 1): unknown layer}

test wire-word {a wire with a word for a point is refused and named} -body {
    chl::wire {0 0 x 1}
} -returnCodes error -result {metal1 wire (0 0 x 1): 'x' is not a coordinate}

test wire-odd {a wire with an odd count of numbers is refused} -body {
    chl::wire {0 0 1}
} -returnCodes error -result {metal1 wire (0 0 1): needs two or more x y points}

test contact-word {a poly contact with an empty coordinate is refused} -body {
    chl::poly_contact {} 1.26
} -returnCodes error -result {poly contact ( 1.26): '' is not a coordinate}

test label-word {a label with a word for a coordinate is refused and named} -body {
    chl::label Q 0 0 1 top output signal
} -returnCodes error -result {label Q (0 0 1 top): 'top' is not a coordinate}

test stage-origin-word {a stage given a word for its origin is refused} -body {
    chl::reset
    chl::inverter left a y [inverter_netlist a y 0.42 0.55]
} -returnCodes error -result {inverter from a to y origin: 'left' is not a coordinate}

# pin reach. Tracks over the seven placements fall on every multiple of
# 0.06 um, and a via1 centre keeps 0.145 um from each end of a bar. A bar
# from 0.155 to 1.225 puts centres from 0.30 to 1.08, fourteen multiples,
# so every phase has two. 5 nm less loses 1.08, and the phase of 0.24 keeps
# 0.66 alone.

test pin-two-inside {a bar whose via range spans 0.30 to 1.08 reaches two tracks at every phase} -body {
    chl::pin_tracks 0.155 1.225
} -result 2

test pin-two-past {a bar 5 nm shorter reaches one track at some phase} -body {
    chl::pin_tracks 0.155 1.22
} -result 1

test pin-refused {a pin bar that reaches one track at some phase is refused} -body {
    chl::reset
    chl::pin A 0.155 1.22 1.26 input
} -returnCodes error -result {pin A from 0.155 to 1.22 um reaches 1 Metal2 tracks at some placement, not 2}

test pin-long {a bar from 0 to 2 um reaches four tracks at every phase} -body {
    chl::pin_tracks 0 2
} -result 4

# rules

test rules-missing-name {a rules file without metal_spacing is refused} -setup {
    set rules [file join $scratch rules.tcl]
    write_text $rules [regsub -line {^\s*variable metal_spacing .*$} [read_text [file join $root tech rules.tcl]] {}]
} -body {
    set child [interp create]
    try {
        $child eval [list set argv0 x]
        $child eval [list source [file join $root gen chlkgen.tcl]]
        $child eval [list chl::load_template {} $rules]
    } finally {
        interp delete $child
    }
} -cleanup {
    file delete $rules
} -returnCodes error -match glob -result {*rules.tcl has no number for metal_spacing}

test rules-missing-file {a missing rules file is refused} -body {
    chl::load_template {} [file join $scratch none.tcl]
} -returnCodes error -match glob -result {none.tcl (*none.tcl) is missing}


# the laned band of the dual-edge flip-flop

proc gate_netlist {wn wp} {
    netlist MN1 nmos b ck a $wn MP1 pmos b cn a $wp
}

proc gate_with {wn wp args} {
    chl::reset
    chl::use_band laned
    chl::transmission_gate 1.0 {a b} {ck cn} [gate_netlist $wn $wp] {*}$args
}

proc clocked_netlist {{widths {}}} {
    set w [dict merge {MN1 0.30 MN2 0.30 MP1 0.30 MP2 0.30} $widths]
    netlist MN1 nmos y ck fn [dict get $w MN1] MN2 nmos fn x VSS [dict get $w MN2] \
        MP1 pmos y cn fp [dict get $w MP1] MP2 pmos fp x VDD [dict get $w MP2]
}

proc clocked_with {widths args} {
    chl::reset
    chl::use_band laned
    chl::clocked_inverter 1.0 x y {ck cn} [clocked_netlist $widths] {*}$args
}

test band-laned {the laned band puts the nmos at 0.71 um and the pmos top at 3.07 um, each at most 0.33 um wide} -body {
    chl::reset
    chl::use_band laned
    list [format %.2f [chl::nmos_bottom]] [format %.2f [chl::pmos_top]] [chl::row_limit nmos] [chl::row_limit pmos]
} -result {0.71 3.07 0.33 0.33}

test band-unknown {an unknown band is refused} -body {
    chl::use_band nokit
} -returnCodes error -result {unknown band 'nokit': the row or the laned band}

test band-reset {a new layout starts in the row's band} -body {
    chl::use_band laned
    chl::reset
    format %.2f [chl::nmos_bottom]
} -result 0.48

# transmission gate width limits

test gate-nmos-inside {a transmission gate nmos at 0.33 um is drawn} -body {
    accepted {gate_with 0.33 0.30}
} -result accepted

test gate-nmos-past {a transmission gate nmos at 0.335 um is refused} -body {
    gate_with 0.335 0.30
} -returnCodes error -result {device MN1 is 0.335 um wide, above the 0.33 um that the row holds}

test gate-least-past {a transmission gate nmos at 0.295 um is refused} -body {
    gate_with 0.295 0.30
} -returnCodes error -result {device MN1 is 0.295 um wide, below the least of 0.30 um}

test gate-pmos-inside {a transmission gate pmos at 0.33 um is drawn} -body {
    accepted {gate_with 0.30 0.33}
} -result accepted

test gate-pmos-past {a transmission gate pmos at 0.335 um is refused} -body {
    gate_with 0.30 0.335
} -returnCodes error -result {device MP1 is 0.335 um wide, above the 0.33 um that the row holds}

test gate-pmos-least-past {a transmission gate pmos at 0.295 um is refused} -body {
    gate_with 0.30 0.295
} -returnCodes error -result {device MP1 is 0.295 um wide, below the least of 0.30 um}

# transmission gate connections and places

test gate-swapped-clocks {a transmission gate asked for the clocks the other way round is refused} -body {
    chl::reset
    chl::use_band laned
    chl::transmission_gate 1.0 {a b} {cn ck} [gate_netlist 0.30 0.30]
} -returnCodes error -result {transmission gate from a to b: no nmos has its gate on cn and a drain or source on a and b}

test gate-places {a transmission gate from the column at 1.0 has its gate at 1.255 and its other column at 1.51} -body {
    set stage [gate_with 0.30 0.30]
    list [format %.3f [dict get $stage gates ck]] [format %.3f [dict get $stage columns b]] \
        [format %.3f [dict get $stage left]] [format %.3f [dict get $stage right]]
} -result {1.255 1.510 0.850 1.660}

test gate-pad-near-nmos {an nmos pad 0.215 um above the nmos is refused} -body {
    gate_with 0.30 0.30 -nmos 1.225
} -returnCodes error -result {transmission gate from a to b: an nmos pad at 1.225 um is closer than 0.22 um to the nmos}

test gate-pad-near-pmos {a pmos pad 0.215 um below the pmos is refused} -body {
    gate_with 0.30 0.30 -pmos 2.555
} -returnCodes error -result {transmission gate from a to b: a pmos pad at 2.555 um is closer than 0.22 um to the pmos}

test gate-pads-inside {pads 0.22 um from each diffusion are drawn} -body {
    accepted {gate_with 0.30 0.30 -nmos 1.23 -pmos 2.55}
} -result accepted

test gate-halves-close {an nmos pad whose poly ends 0.175 um below the pmos gate is refused} -body {
    gate_with 0.30 0.30 -nmos 2.265
} -returnCodes error -result {transmission gate from a to b: the nmos gate ends at 2.415 um and the pmos gate starts at 2.590 um, closer than 0.18 um}

test gate-halves-inside {an nmos pad whose poly ends 0.18 um below the pmos gate is drawn} -body {
    accepted {gate_with 0.30 0.30 -nmos 2.26}
} -result accepted

# clocked inverter width limits and pitch

test clocked-inside {a clocked inverter at 0.33 um is drawn} -body {
    accepted {clocked_with {MN1 0.33 MN2 0.33 MP1 0.33 MP2 0.33}}
} -result accepted

test clocked-nmos-past {a clocked inverter nmos at 0.335 um is refused} -body {
    clocked_with {MN1 0.335 MN2 0.335}
} -returnCodes error -result {device MN1 is 0.335 um wide, above the 0.33 um that the row holds}

test clocked-pmos-past {a clocked inverter pmos at 0.335 um is refused} -body {
    clocked_with {MP1 0.335 MP2 0.335}
} -returnCodes error -result {device MP1 is 0.335 um wide, above the 0.33 um that the row holds}

test clocked-least-past {a clocked inverter nmos at 0.295 um is refused} -body {
    clocked_with {MN1 0.295 MN2 0.295}
} -returnCodes error -result {device MN1 is 0.295 um wide, below the least of 0.30 um}

test clocked-data-wider {a data nmos 5 nm wider than its clock nmos is refused} -body {
    clocked_with {MN2 0.305}
} -returnCodes error -result {device MN2 must be as wide as the clocked nmos (0.3 um): the stack shares one diffusion height}

test clocked-data-narrower {a data pmos 5 nm narrower than its clock pmos is refused} -body {
    clocked_with {MP1 0.305}
} -returnCodes error -result {device MP2 must be as wide as the clocked pmos (0.305 um): the stack shares one diffusion height}

test clocked-pitch-past {a gate pitch of 0.305 um is refused} -body {
    clocked_with {} -pitch 0.305
} -returnCodes error -result {clocked inverter from x to y: a gate pitch of 0.305 um is below the 0.31 um of two gates}

test clocked-left {a clocked inverter with its output left has the clock gate first and the rail last} -body {
    set stage [clocked_with {} -pitch 0.435]
    list [format %.3f [dict get $stage gates ck]] [format %.3f [dict get $stage gates x]] \
        [format %.3f [dict get $stage columns y]] [format %.3f [dict get $stage columns rail]]
} -result {1.255 1.690 1.000 1.945}

test clocked-right {a clocked inverter with its output right has the data gate first} -body {
    set stage [clocked_with {} -pitch 0.435 -output right]
    list [format %.3f [dict get $stage gates ck]] [format %.3f [dict get $stage gates x]] \
        [format %.3f [dict get $stage columns y]] [format %.3f [dict get $stage columns rail]]
} -result {1.690 1.255 1.945 1.000}

test clocked-open-right {an open rail column on the left of the output is refused} -body {
    clocked_with {} -output right -open 1
} -returnCodes error -result {clocked inverter from x to y: an open right column must be the rail, so the output goes left}

test clocked-no-data {a clocked inverter whose data nmos is missing is refused} -body {
    chl::reset
    chl::use_band laned
    set netlist [clocked_netlist]
    dict unset netlist devices MN2
    chl::clocked_inverter 1.0 x y {ck cn} $netlist
} -returnCodes error -result {clocked inverter from x to y: no nmos has its gate on x and a drain or source on VSS and fn}

# metal2 jumpers

test jumper-close {vias 0.405 um apart on one jumper are refused} -body {
    chl::reset
    chl::jumper 1.0 {0.86 1.265}
} -returnCodes error -result {metal2 jumper at 1.0: vias at 0.86 and 1.265 are closer than 0.41 um}

test jumper-inside {vias 0.41 um apart on one jumper are drawn} -body {
    chl::reset
    accepted {chl::jumper 1.0 {0.86 1.27}}
} -result accepted

test jumper-one {a jumper with one via is refused} -body {
    chl::reset
    chl::jumper 1.0 {0.86}
} -returnCodes error -result {metal2 jumper at 1.0: needs two or more vias}

# the dual-edge flip-flop from its exported schematic

test detff-sites {chl_detff_x1 is drawn in 18 sites} -body {
    set netlist [chl::read_netlist [file join $root tests cases detff_good.spice] chl_detff_x1]
    format %.2f [dict get [chl::layout detff 1 $netlist] width]
} -result 8.64

test detff-pins {chl_detff_x1 has exactly the pins CLK D Q VDD VSS} -body {
    set netlist [chl::read_netlist [file join $root tests cases detff_good.spice] chl_detff_x1]
    lsort [lmap entry [dict get [chl::layout detff 1 $netlist] labels] {lindex $entry 0}]
} -result {CLK D Q VDD VSS}

test pad-caps-garbled {a poly contact with caps that are neither vertical nor horizontal is refused} -body {
    chl::reset
    chl::poly_contact 1.0 1.26 diagonal
} -returnCodes error -result {poly contact (1.0 1.26): caps are vertical or horizontal, not 'diagonal'}

test jumper-garbled {a jumper at a place that is no number is refused} -body {
    chl::reset
    chl::jumper 1.0x {0.86 2.92}
} -returnCodes error -result {metal2 jumper (1.0x 0.86 2.92): '1.0x' is not a coordinate}

# The first jumper of the flip-flop is the bl column. An access via on a
# Metal2 track keeps 0.41 um from it, and the bars count tracks 0.145 um in
# from their ends, so they end 0.265 um before that column.
test detff-pin-ends {the CLK and D bars end 0.265 um before the first jumper, where an access via still fits} -body {
    set netlist [chl::read_netlist [file join $root tests cases detff_good.spice] chl_detff_x1]
    set layout [chl::layout detff 1 $netlist]
    set jumpers [lsort -real [lmap shape [dict get $layout shapes] {
        if {[lindex $shape 0] ne "m2"} continue
        expr {([lindex $shape 1] + [lindex $shape 3]) / 2.0}
    }]]
    set ends [lmap entry [dict get $layout labels] {
        if {[lindex $entry 0] ni {CLK D}} continue
        format %.3f [expr {[lindex $jumpers 0] - [lindex $entry 3]}]
    }]
    list [llength $jumpers] $ends
} -result {7 {0.265 0.265}}

cleanupTests
file delete -force $scratch
