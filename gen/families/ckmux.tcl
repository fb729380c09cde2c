chl::family ckmux {1} chl::ckmux

# clock multiplexer: inverter(S), aoi22(A1, S, Sn, A0) and an output inverter
# of xn. Both paths from A0 and A1 to X pass the same two stages, so the
# duty cycle of either clock is kept alike.
proc chl::ckmux {drive netlist} {
    lassign [routing_tracks] low middle high

    # stages, with the routes of S, Sn and A1
    lassign [select_front S Sn {A1 S Sn A0} xn $netlist] inverter core
    set output [inverter [expr {[dict get $core right] + $::rule::diff_spacing}] xn X $netlist -output right -drain full]

    set gates [dict get $core gates]
    set x_column [dict get $output outputs X n]
    set x_left [expr {[dict get $core outputs xn p] + [line_clear]}]
    set width [cell_width [dict get $output right] $x_left]
    frame $width

    # A0: its gate's pad on the high track, a bar over the output inverter
    poly_contact [dict get $gates A0] $high
    pin A0 [expr {[dict get $gates A0] - $::rule::contact_size / 2.0}] [expr {$x_column - [line_clear]}] $high input

    # xn: along the middle track to a pad on the output inverter's gate, one
    # metal1 pitch left of the X drains
    set xn_pad [expr {$x_column - [line_pitch]}]
    wire [list [dict get $core outputs xn p] $middle $xn_pad $middle]
    poly_contact $xn_pad $middle
    set gate_right [expr {[dict get $output gates xn] + $::row::gate_length / 2.0}]
    set pad [pad_half]
    if {$xn_pad + $pad < $gate_right} {
        rect poly $xn_pad [expr {$middle - $pad}] $gate_right [expr {$middle + $pad}]
    }

    # X: the output drains, widened along the low track
    pin X $x_left [expr {$width - [metal_margin]}] $low output
    return $width
}
