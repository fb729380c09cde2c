chl::family icg {1} chl::icg

proc chl::icg {drive netlist} {
    lassign [routing_tracks] low middle high
    set pad [pad_half]
    set gate $::row::gate_length

    # a pad beside a column that crosses its track moves this far from its
    # gate's centre, to keep the metal1 spacing
    set aside [expr {[line_pitch] - $::rule::gate_to_diffcont - $gate / 2.0}]

    # clock inverter and latch core
    set clock [inverter [diff_margin] CLK clkn $netlist -output left]
    set core [aoi22 [expr {[dict get $clock right] + $::rule::diff_spacing}] {GATE clkn CLK y} x $netlist -join $middle]
    set gates [dict get $core gates]
    set clkn_column [dict get $clock outputs clkn n]
    set x_n [dict get $core outputs x n]
    set x_p [dict get $core outputs x p]
    set core_last [expr {[dict get $core right] - [inset]}]

    # CLK on the high track
    set clock_pad [expr {$clkn_column + [line_pitch]}]
    set clock_gate [expr {[dict get $clock gates CLK] - $gate / 2.0}]
    rect poly $clock_gate [expr {$high - $pad}] [expr {$clock_pad + $pad}] [expr {$high + $pad}]
    poly_contact $clock_pad $high
    poly_contact [dict get $gates CLK] $high
    set half [expr {$::rule::contact_size / 2.0}]
    pin CLK [expr {$clock_pad - $half}] [expr {[dict get $gates CLK] + $half}] $high input

    # clkn on the middle track
    set clkn_pad [expr {[dict get $gates clkn] - $aside}]
    poly_contact $clkn_pad $middle
    wire [list $clkn_column $middle $clkn_pad $middle]

    # GATE on the low track, its pad nudged left to keep the poly corner
    # spacing from the clkn pad
    set rise [expr {$middle - $low - 2 * $pad}]
    set corner [expr {sqrt(max(0.0, $::rule::poly_spacing ** 2 - $rise ** 2))}]
    set gate_pad [expr {-[grid_up [expr {-min([dict get $gates GATE], $clkn_pad - 2 * $pad - $corner)}]]}]
    poly_contact $gate_pad $low
    pin GATE [expr {$clkn_column + [line_clear]}] [expr {$x_n - [line_clear]}] $low input

    # The y column of the storage inverter blocks every track, so CLK
    # reaches the NAND2 by a dip under the y column's nmos contact. The
    # storage inverter keeps its drain and rail columns a metal1 pitch either
    # side of the dip's risers.
    set dip [expr {$::row::rail_width / 2.0 + $::rule::metal_spacing + $::rule::metal_width / 2.0}]
    set y_column [grid_up [expr {max($core_last + 2 * [line_pitch], [dict get $core right] + $::rule::diff_spacing + [inset])}]]
    set riser_left [expr {$y_column - [line_pitch]}]
    set riser_right [expr {$y_column + [line_pitch]}]
    set storage [inverter [expr {$y_column - [inset]}] x y $netlist -output left -open 1 \
        -rail_at [expr {$riser_right + [line_pitch]}]]
    set storage_nmos [lindex [dict get $storage devices] 0]
    set contact_metal [expr {[nmos_bottom] + [finger_width $netlist $storage_nmos] - [inset] \
        - $::rule::contact_size / 2.0 - $::rule::metal_surround}]
    set dip_clear [expr {$dip + $::rule::metal_width / 2.0 + $::rule::metal_spacing}]
    if {$contact_metal < $dip_clear - 1e-6} {
        error "device $storage_nmos is too narrow: its drain contact's metal1 starts at [format %.3f $contact_metal] um, and CLK's dip under it needs [format %.3f $dip_clear] um"
    }
    set shared [nand2 {} {y CLK} g $netlist -after $storage -join $middle]
    set nand_gates [dict get $shared gates]

    # CLK under the y column
    set low_pad [expr {[dict get $gates CLK] + $aside}]
    set nand_clock_pad [expr {[dict get $nand_gates CLK] - $aside}]
    poly_contact $low_pad $low
    poly_contact $nand_clock_pad $low
    wire [list $low_pad $low $riser_left $low $riser_left $dip $riser_right $dip \
        $riser_right $low $nand_clock_pad $low]

    # x on the high track
    set x_pad $riser_left
    wire [list $x_p $high $x_pad $high]
    poly_contact $x_pad $high

    # poly under the y column
    set branch [expr {$gate / 2.0}]
    rect poly $x_pad [expr {$high - $branch}] [expr {[dict get $storage gates x] + $gate / 2.0}] [expr {$high + $branch}]

    # y on the middle track
    set y_pad [expr {[dict get $nand_gates y] - $aside}]
    poly_contact [dict get $gates y] $middle
    poly_contact $y_pad $middle
    wire [list [dict get $gates y] $middle $y_pad $middle]

    # output inverter
    set nand_out [dict get $shared outputs g n]
    set output [inverter [expr {[dict get $shared right] + $::rule::diff_spacing}] g GCLK $netlist \
        -output right -drain full]

    # g on the middle track
    set g_pad [expr {[dict get $output gates g] - $aside}]
    poly_contact $g_pad $middle
    wire [list $nand_out $middle $g_pad $middle]

    # GCLK on the high track
    set gclk_left [expr {[dict get $shared outputs g p] + [line_clear]}]
    set width [cell_width [dict get $output right] $gclk_left]
    frame $width
    pin GCLK $gclk_left [expr {$width - [metal_margin]}] $high output
    return $width
}
