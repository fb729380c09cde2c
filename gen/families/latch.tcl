chl::family latch {1} chl::latch

# D latch: inverter(GATE), aoi22(D, GATE, gn, y), and two inverters of x, the
# storage inverter driving y and the output inverter driving Q, which share
# their rail column
proc chl::latch {drive netlist} {
    set low [track 3]
    set middle [track 4]
    set high [track 5]
    set space $::rule::diff_spacing
    set half [expr {$::rule::contact_size / 2.0}]
    set clear [expr {$::rule::metal_width / 2.0 + $::rule::metal_spacing}]
    set pitch [expr {$::rule::metal_width + $::rule::metal_spacing}]

    # stages
    set inverter [inverter [diff_margin] GATE gn $netlist -output left]
    set core [aoi22 [expr {[dict get $inverter right] + $space}] {D GATE gn y} x $netlist -join $low]

    # The x pad on the middle track sits one metal1 pitch left of the y
    # drains, below and right of the y pad on the high track, and their
    # corners keep the poly spacing. That can push the storage inverter
    # further than the diffusion spacing.
    set pad [expr {$half + $::rule::poly_surround}]
    set pitch [expr {$::rule::metal_width + $::rule::metal_spacing}]
    set rise [expr {$high - $middle - 2 * $pad}]
    set corner [expr {sqrt(max(0.0, $::rule::poly_spacing ** 2 - $rise ** 2))}]
    set x_pad_least [expr {[dict get $core gates y] + 2 * $pad + $corner}]
    set storage_origin [grid_up [expr {max([dict get $core right] + $space, $x_pad_least + $pitch - [inset])}]]
    set storage [inverter $storage_origin x y $netlist -output left -open 1]
    set output [inverter {} x Q $netlist -output right -drain full -after $storage]

    set gn_column [dict get $inverter outputs gn n]
    set y_column [dict get $storage outputs y n]
    set gates [dict get $core gates]
    set x_n [dict get $core outputs x n]
    set x_p [dict get $core outputs x p]

    # Q needs room for two tracks
    set q_left [expr {$y_column + $clear}]
    set width [sites [expr {[dict get $output right] + [diff_margin]}]]
    while {[pin_tracks $q_left [expr {$width - [metal_margin]}]] < 2} {
        set width [expr {$width + $::row::site_width}]
    }
    frame $width

    # gn: up the inverter's drains and along the high track to the gn gate
    poly_contact [dict get $gates gn] $high
    wire [list $gn_column $high [dict get $gates gn] $high]

    # GATE: a pad beside the inverter's gate, on the middle track to the core
    set gate_pad [expr {$gn_column + $pitch}]
    set inverter_gate [expr {[dict get $inverter gates GATE] - $::row::gate_length / 2.0}]
    rect poly $inverter_gate [expr {$middle - $pad}] [expr {$gate_pad + $pad}] [expr {$middle + $pad}]
    poly_contact $gate_pad $middle
    poly_contact [dict get $gates GATE] $middle
    set pins_left [expr {$gate_pad - $half}]
    pin GATE $pins_left [expr {[dict get $gates GATE] + $half}] $middle input

    # D: the data gate's pad on the low track, a bar from beside gn to short of x
    poly_contact [dict get $gates D] $low
    pin D $pins_left [expr {$x_n - $clear}] $low input

    # x: along the middle track to a pad whose poly branch runs under y into
    # both inverters' gates
    set x_pad [expr {$y_column - $pitch}]
    wire [list $x_p $middle $x_pad $middle]
    poly_contact $x_pad $middle
    set branch [expr {$::row::gate_length / 2.0}]
    rect poly $x_pad [expr {$middle - $branch}] \
        [expr {[dict get $output gates x] + $::row::gate_length / 2.0}] [expr {$middle + $branch}]

    # y: the storage inverter's drains, along the high track to the y gate
    poly_contact [dict get $gates y] $high
    wire [list $y_column $high [dict get $gates y] $high]

    # Q: the output drains, widened along the low track
    pin Q $q_left [expr {$width - [metal_margin]}] $low output
    return $width
}
