chl::family latch {1} chl::latch

proc chl::latch {drive netlist} {
    lassign [routing_tracks] low middle high

    # stages
    lassign [select_front GATE gn {D GATE gn y} x $netlist] inverter core

    # The x pad sits one metal1 pitch left of the y drains and keeps the poly
    # corner spacing from the y pad above and left of it, which can push the
    # storage inverter further out than the diffusion spacing.
    set pad [pad_half]
    set rise [expr {$high - $middle - 2 * $pad}]
    set corner [expr {sqrt(max(0.0, $::rule::poly_spacing ** 2 - $rise ** 2))}]
    set x_pad_least [expr {[dict get $core gates y] + 2 * $pad + $corner}]
    set storage_origin [grid_up [expr {max([dict get $core right] + $::rule::diff_spacing, $x_pad_least + [line_pitch] - [inset])}]]
    set storage [inverter $storage_origin x y $netlist -output left -open 1]
    set output [inverter {} x Q $netlist -output right -drain full -after $storage]

    set y_column [dict get $storage outputs y n]
    set gates [dict get $core gates]
    set q_left [expr {$y_column + [line_clear]}]
    set width [cell_width [dict get $output right] $q_left]
    frame $width

    # x on the middle track
    set x_pad [expr {$y_column - [line_pitch]}]
    wire [list [dict get $core outputs x p] $middle $x_pad $middle]
    poly_contact $x_pad $middle

    # poly under the y column
    set branch [expr {$::row::gate_length / 2.0}]
    rect poly $x_pad [expr {$middle - $branch}] \
        [expr {[dict get $output gates x] + $::row::gate_length / 2.0}] [expr {$middle + $branch}]

    # y on the high track
    poly_contact [dict get $gates y] $high
    wire [list $y_column $high [dict get $gates y] $high]

    # Q on the low track
    pin Q $q_left [expr {$width - [metal_margin]}] $low output
    return $width
}
