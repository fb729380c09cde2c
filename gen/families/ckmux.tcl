chl::family ckmux {1} chl::ckmux

# Both clocks pass the same two stages on their way to X, so that their duty
# cycles are kept alike.
proc chl::ckmux {drive netlist} {
    lassign [routing_tracks] low middle high

    # stages
    lassign [select_front S Sn {A1 S Sn A0} xn $netlist] inverter core
    set output [inverter [expr {[dict get $core right] + $::rule::diff_spacing}] xn X $netlist -output right -drain full]

    set gates [dict get $core gates]
    set x_column [dict get $output outputs X n]
    set x_left [expr {[dict get $core outputs xn p] + [line_clear]}]
    set width [cell_width [dict get $output right] $x_left]
    frame $width

    # A0 on the high track
    poly_contact [dict get $gates A0] $high
    pin A0 [expr {[dict get $gates A0] - $::rule::contact_size / 2.0}] [expr {$x_column - [line_clear]}] $high input

    # xn on the middle track
    set xn_pad [expr {$x_column - [line_pitch]}]
    wire [list [dict get $core outputs xn p] $middle $xn_pad $middle]
    poly_contact $xn_pad $middle
    set gate_right [expr {[dict get $output gates xn] + $::row::gate_length / 2.0}]
    set pad [pad_half]
    if {$xn_pad + $pad < $gate_right} {
        rect poly $xn_pad [expr {$middle - $pad}] $gate_right [expr {$middle + $pad}]
    }

    # X on the low track
    pin X $x_left [expr {$width - [metal_margin]}] $low output
    return $width
}
