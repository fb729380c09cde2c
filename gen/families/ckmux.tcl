chl::family ckmux {1} chl::ckmux

# clock multiplexer: inverter(S), aoi22(A1, S, Sn, A0) and an output inverter
# of xn. Both paths from A0 and A1 to X pass the same two stages, so the
# duty cycle of either clock is kept alike.
proc chl::ckmux {drive netlist} {
    set low [track 3]
    set middle [track 4]
    set high [track 5]
    set space $::rule::diff_spacing
    set half [expr {$::rule::contact_size / 2.0}]
    set clear [expr {$::rule::metal_width / 2.0 + $::rule::metal_spacing}]
    set pitch [expr {$::rule::metal_width + $::rule::metal_spacing}]
    set pad [expr {$half + $::rule::poly_surround}]

    # stages
    set inverter [inverter [diff_margin] S Sn $netlist -output left]
    set core [aoi22 [expr {[dict get $inverter right] + $space}] {A1 S Sn A0} xn $netlist -join $low]
    set output [inverter [expr {[dict get $core right] + $space}] xn X $netlist -output right -drain full]

    set sn_column [dict get $inverter outputs Sn n]
    set gates [dict get $core gates]
    set xn_n [dict get $core outputs xn n]
    set xn_p [dict get $core outputs xn p]
    set x_column [dict get $output outputs X n]

    # X needs room for two tracks
    set x_left [expr {$xn_p + $clear}]
    set width [sites [expr {[dict get $output right] + [diff_margin]}]]
    while {[pin_tracks $x_left [expr {$width - [metal_margin]}]] < 2} {
        set width [expr {$width + $::row::site_width}]
    }
    frame $width

    # Sn: up the inverter's drains and along the high track to the Sn gate
    poly_contact [dict get $gates Sn] $high
    wire [list $sn_column $high [dict get $gates Sn] $high]

    # S: a pad beside the inverter's gate, on the middle track to the core
    set select_pad [expr {$sn_column + $pitch}]
    set inverter_gate [expr {[dict get $inverter gates S] - $::row::gate_length / 2.0}]
    rect poly $inverter_gate [expr {$middle - $pad}] [expr {$select_pad + $pad}] [expr {$middle + $pad}]
    poly_contact $select_pad $middle
    poly_contact [dict get $gates S] $middle
    set pins_left [expr {$select_pad - $half}]
    pin S $pins_left [expr {[dict get $gates S] + $half}] $middle input

    # A1: its gate's pad on the low track, a bar from beside Sn to short of xn
    poly_contact [dict get $gates A1] $low
    pin A1 $pins_left [expr {$xn_n - $clear}] $low input

    # A0: its gate's pad on the high track, a bar over the output inverter
    poly_contact [dict get $gates A0] $high
    pin A0 [expr {[dict get $gates A0] - $half}] [expr {$x_column - $clear}] $high input

    # xn: along the middle track to a pad on the output inverter's gate, one
    # metal1 pitch left of the X drains
    set xn_pad [expr {$x_column - $pitch}]
    wire [list $xn_p $middle $xn_pad $middle]
    poly_contact $xn_pad $middle
    set gate_left [expr {[dict get $output gates xn] - $::row::gate_length / 2.0}]
    if {$xn_pad + $pad < $gate_left + $::row::gate_length} {
        rect poly $xn_pad [expr {$middle - $pad}] [expr {$gate_left + $::row::gate_length}] [expr {$middle + $pad}]
    }

    # X: the output drains, widened along the low track
    pin X $x_left [expr {$width - [metal_margin]}] $low output
    return $width
}
