chl::family detff {1} chl::detff

# Latch L, the input gates around D, latch H and the multiplexer share one
# diffusion. CLK reaches its gates through the poly lanes under the nmos and
# over the pmos, clkn runs on the middle track, and each node joins its nmos
# and pmos contacts through a metal2 jumper so that the tracks pass it.
proc chl::detff {drive netlist} {
    lassign [lane_tracks] t3 t4 t5 t6
    set gate $::row::gate_length
    set half [expr {$gate / 2.0}]
    set cap [expr {$::rule::contact_size / 2.0 + $::rule::metal_surround}]

    # A pad on the track next to another gate's pad keeps the poly corner
    # spacing, which sets the pitch of the two gates of a clocked inverter.
    set pad [pad_half]
    set rise [expr {$::row::pin_pitch - 2 * $pad}]
    set corner [expr {sqrt(max(0.0, $::rule::poly_spacing ** 2 - $rise ** 2))}]
    set series [grid_up [expr {max(2 * $pad + $corner, $half + $::rule::poly_spacing + $pad)}]]

    use_band laned

    # clock inverter
    set clock [inverter [diff_margin] CLK clkn $netlist -output left]
    set clock_gate [dict get $clock gates CLK]
    set clkn_column [dict get $clock outputs clkn n]
    lassign [lane_low] lane_bottom
    lassign [lane_high] - lane_top
    rect poly [expr {$clock_gate - $half}] $lane_bottom [expr {$clock_gate + $half}] [nmos_bottom]
    rect poly [expr {$clock_gate - $half}] [pmos_top] [expr {$clock_gate + $half}] $lane_top

    # CLK and D pins end where an access via keeps the metal2 spacing from
    # the first jumper
    set pin_left [expr {$clkn_column + [line_clear]}]
    set pin_right [expr {$pin_left + 2 * $::row::pin_pitch}]
    while {[pin_tracks $pin_left $pin_right] < 2} {set pin_right [expr {$pin_right + 0.005}]}
    set reach [expr {$::rule::via_size / 2.0 + $::rule::metal_surround}]
    set access [expr {$::rule::metal2_width + $::rule::metal2_spacing - $reach}]
    set first [grid_up [expr {max([dict get $clock right] + $::rule::diff_spacing + [inset], $pin_right + $access)}]]

    # latch L
    set storage_l [inverter [expr {$first - [inset]}] al bl $netlist -output left -open 1 -drain none]
    set feedback_l [clocked_inverter [dict get $storage_l open x] bl al {CLK clkn} $netlist \
        -output right -nmos lane -pmos $t4 -pitch $series]
    set al_column [dict get $feedback_l columns al]
    set input_l [transmission_gate $al_column {al D} {clkn CLK} $netlist -nmos $t4 -pmos lane]

    # latch H
    set d_column [dict get $input_l columns D]
    set input_h [transmission_gate $d_column {D ah} {CLK clkn} $netlist -nmos lane -pmos $t4]
    set ah_column [dict get $input_h columns ah]
    set feedback_h [clocked_inverter $ah_column bh ah {clkn CLK} $netlist \
        -output left -nmos $t4 -pmos lane -pitch $series -open 1]
    set storage_h [inverter {} ah bh $netlist -output right -drain none -after $feedback_h]
    set bh_column [dict get $storage_h outputs bh n]

    # multiplexer
    set mux_h [transmission_gate $bh_column {bh m} {clkn CLK} $netlist -nmos $t4 -pmos lane]
    set m_column [dict get $mux_h columns m]
    set mux_l [transmission_gate $m_column {m bl} {CLK clkn} $netlist -nmos lane -pmos $t4]
    set bl_column [dict get $mux_l columns bl]

    # CLK lanes from the clock gate to the last gate on each
    set lowest [dict get $mux_l gates CLK]
    set highest [dict get $mux_h gates clkn]
    rect poly [expr {$clock_gate - $half}] $lane_bottom [expr {$lowest + $half}] [lindex [lane_low] 1]
    rect poly [expr {$clock_gate - $half}] [lindex [lane_high] 0] [expr {$highest + $half}] $lane_top

    # nodes, each with a via on its track
    foreach {column track} [list $first $t6 $al_column $t3 $d_column $t5 $ah_column $t3 \
            $bh_column $t5 $m_column $t3 $bl_column $t6] {
        node_column $column $track
    }

    # pads of the storage and data gates
    set al_gate [dict get $storage_l gates al]
    set bl_gate [dict get $feedback_l gates bl]
    set bh_gate [dict get $feedback_h gates bh]
    set ah_gate [dict get $storage_h gates ah]
    foreach {x y} [list $al_gate $t3 $bl_gate $t6 $bh_gate $t5 $ah_gate $t3] {
        poly_contact $x $y horizontal
    }

    # tracks
    wire [list $al_column $t3 $al_gate $t3]
    wire [list $ah_column $t3 $ah_gate $t3]
    wire [list $bh_column $t5 $bh_gate $t5]
    wire [list $first $t6 $bl_column $t6]
    wire [list $clkn_column $t4 [dict get $mux_l gates CLK] $t4]
    wire [list $pin_right $t5 $d_column $t5]

    # output inverter in the row's own band
    use_band row
    set output [inverter [expr {[dict get $mux_l right] + $::rule::diff_spacing}] m Q $netlist \
        -output right -drain full]
    set q_column [dict get $output outputs Q n]
    set m_pad [expr {$q_column - [line_clear] - $cap}]
    set output_gate [dict get $output gates m]
    if {$m_pad - $pad > $output_gate - $half + 1e-6} {
        error "the m pad at $m_pad um does not reach the output gate at $output_gate um"
    }
    poly_contact $m_pad $t4 horizontal
    set jog [expr {([dict get $mux_l right] + [dict get $output left]) / 2.0}]
    wire [list $m_column $t3 $jog $t3 $jog $t4 $m_pad $t4]

    # CLK pad beside the clkn column
    set clock_pad [expr {max($clock_gate, $pin_left + $cap)}]
    poly_contact $clock_pad $t3 horizontal
    rect poly [expr {$clock_gate - $half}] [expr {$t3 - $half}] $clock_pad [expr {$t3 + $half}]

    # pins
    set q_left [expr {$bl_column + $access}]
    set width [cell_width [dict get $output right] $q_left]
    frame $width
    pin CLK $pin_left $pin_right $t3 input
    pin D $pin_left $pin_right $t5 input
    pin Q $q_left [expr {$width - [metal_margin]}] $t5 output
    return $width
}

# contacts of a node, its jumper, and its way to its track: a via, or
# metal1 from the nearer contact where a via would crowd that contact's
proc chl::node_column {x track} {
    set n [expr {[nmos_bottom] + [inset]}]
    set p [expr {[pmos_top] - [inset]}]
    diff_contact n $x $n
    diff_contact p $x $p
    set pitch [expr {$::rule::via_size + $::rule::via_spacing}]

    # A contact's metal1 that no track reaches grows over its diffusion, away
    # from the tracks, to the least metal1 area.
    set wide [expr {$::rule::via_size + 2 * $::rule::via_metal_endcap}]
    set tall [grid_up [expr {$::rule::metal_area / $wide}]]
    set edge [expr {$::rule::via_size / 2.0 + $::rule::via_metal_surround}]
    if {$track - $n >= $pitch} {
        rect m1 [expr {$x - $wide / 2.0}] [expr {$n + $edge - $tall}] [expr {$x + $wide / 2.0}] [expr {$n + $edge}]
    }
    if {$p - $track >= $pitch} {
        rect m1 [expr {$x - $wide / 2.0}] [expr {$p - $edge}] [expr {$x + $wide / 2.0}] [expr {$p - $edge + $tall}]
    }
    if {$track - $n < $pitch} {
        jumper $x [list $n $p]
        wire [list $x $n $x $track]
    } elseif {$p - $track < $pitch} {
        jumper $x [list $n $p]
        wire [list $x $track $x $p]
    } else {
        jumper $x [list $n $track $p]
    }
}
