chl::family latch {1} chl::latch

proc chl::latch {drive netlist} {
    need_devices $netlist {MN0 MP0 MN1 MN2 MN3 MN4 MP1 MP2 MP3 MP4 MN5 MP5 MN6 MP6}
    foreach name {MN0 MP0 MN1 MN2 MN3 MN4 MP1 MP2 MP3 MP4 MN5 MP5 MN6 MP6} {
        if {[dict get $netlist devices $name ng] != 1} {
            error "device $name has ng=[dict get $netlist devices $name ng], drive $drive draws one finger"
        }
    }

    set gate $::row::gate_length
    set pitch $::row::pin_pitch
    set t1 [expr {3 * $pitch}]
    set t2 [expr {4 * $pitch}]
    set t3 [expr {5 * $pitch}]
    # pin bars are as tall as the metal1 of a via1 (0.21 um)
    set bar 0.105
    set nb [nmos_bottom]
    set pt [pmos_top]

    # widths, with the limits that the track plan sets
    set wn0 [check_width $netlist MN0]
    set wp0 [check_width $netlist MP0]
    # the core's nmos stays under the t1 poly pads, its pmos over the t3 pads
    # and tall enough for two metal1 lines of m
    set core_n_max [expr {$t1 - 0.15 - 0.07 - $nb}]
    set core_p_min 0.74
    set core_p_max [expr {$pt - ($t3 + 0.15 + 0.07)}]
    set wn [check_width $netlist MN1 {} $core_n_max]
    foreach name {MN2 MN3 MN4} {
        if {abs([check_width $netlist $name {} $core_n_max] - $wn) > 1e-6} {
            error "device $name must be as wide as MN1 ($wn um): the core's nmos share one diffusion height"
        }
    }
    set wp [check_width $netlist MP1 $core_p_min $core_p_max]
    foreach name {MP2 MP3 MP4} {
        if {abs([check_width $netlist $name $core_p_min $core_p_max] - $wp) > 1e-6} {
            error "device $name must be as wide as MP1 ($wp um): the core's pmos share one diffusion height"
        }
    }
    set wn5 [check_width $netlist MN5]
    set wp5 [check_width $netlist MP5]
    set wn6 [check_width $netlist MN6]
    set wp6 [check_width $netlist MP6]

    # columns: the GATE inverter, the core (D, GATE, gn, y), then the
    # storage and output inverters, which share their rail contact
    set end 0.34
    set gap 0.38
    set wide_gap 0.65
    set space 0.25

    set a0 0.17
    set g0 [expr {$a0 + $end}]
    set a1 [expr {$g0 + $gate + $end}]

    set b0 [expr {$a1 + $space}]
    set c1 [expr {$b0 + $end}]
    set c2 [expr {$c1 + $gate + $gap}]
    set c3 [expr {$c2 + $gate + $gap}]
    set c4 [expr {$c3 + $gate + $wide_gap}]
    set b1 [expr {$c4 + $gate + $end}]

    set i0 [expr {$b1 + $space}]
    set cs [expr {$i0 + $end}]
    set co [expr {$cs + $gate + $gap}]
    set i1 [expr {$co + $gate + $end}]

    set width [sites [expr {$i1 + 0.15}]]
    frame $width

    # diffusion
    set yn0 $nb
    set yp1 $pt
    rect ndiff $a0 $yn0 $a1 [expr {$yn0 + $wn0}]
    rect pdiff $a0 [expr {$yp1 - $wp0}] $a1 $yp1
    rect ndiff $b0 $yn0 $b1 [expr {$yn0 + $wn}]
    rect pdiff $b0 [expr {$yp1 - $wp}] $b1 $yp1
    stepped ndiff $i0 $cs $co $i1 $yn0 $wn5 $wn6 up
    stepped pdiff $i0 $cs $co $i1 $yp1 $wp5 $wp6 down

    # gate columns
    set poly_bottom [expr {$yn0 - 0.18}]
    set poly_top [expr {$yp1 + 0.18}]
    foreach x [list $g0 $c1 $c2 $c3 $c4 $cs $co] {
        rect poly $x $poly_bottom [expr {$x + $gate}] $poly_top
    }

    # contact x positions
    set xa_gn [expr {$a0 + 0.15}]
    set xa_rail [expr {$a1 - 0.15}]
    set xb0 [expr {$b0 + 0.15}]
    set xb1 [expr {$c1 + $gate + $gap / 2.0}]
    set xb2 [expr {$c2 + $gate + $gap / 2.0}]
    set xb3 [expr {$c3 + $gate + $wide_gap / 2.0}]
    set xb4 [expr {$b1 - 0.15}]
    set xi_y [expr {$i0 + 0.15}]
    set xi_rail [expr {$cs + $gate + $gap / 2.0}]
    set xi_q [expr {$i1 - 0.15}]

    # contact heights: rail side or channel side of a diffusion
    set n_rail [expr {$yn0 + 0.15}]
    set p_rail [expr {$yp1 - 0.15}]
    set core_n_top [expr {$yn0 + $wn - 0.15}]
    set core_p_bottom [expr {$yp1 - $wp + 0.15}]

    # rails
    rail_contact n $xa_rail $n_rail
    rail_contact p $xa_rail $p_rail
    rail_contact n $xb0 $n_rail
    rail_contact p $xb1 $p_rail
    rail_contact n $xb4 $n_rail
    rail_contacts n $xi_rail $yn0 [expr {$yn0 + min($wn5, $wn6)}]
    rail_contacts p $xi_rail [expr {$yp1 - min($wp5, $wp6)}] $yp1

    # gn: the inverter's drains, up the left edge and along t3 to the gn gate
    drain_strip $xa_gn $wn0 $wp0
    set xc3 [expr {$c3 + $gate / 2.0}]
    poly_contact $xc3 $t3
    wire [list $xa_gn $t3 $xc3 $t3]

    # GATE: a pad beside the inverter's gate, on t2 to the core's GATE gate
    set xg0 [expr {$xa_gn + 0.08 + 0.18 + 0.08}]
    rect poly $g0 [expr {$t2 - 0.15}] [expr {$xg0 + 0.15}] [expr {$t2 + 0.15}]
    poly_contact $xg0 $t2
    set xc2 [expr {$c2 + $gate / 2.0}]
    poly_contact $xc2 $t2
    set gate_left [expr {$xg0 - 0.08}]
    set gate_right [expr {$xc2 + 0.08}]
    rect m1 $gate_left [expr {$t2 - $bar}] $gate_right [expr {$t2 + $bar}]

    # D: the data gate's pad on t1, a bar from beside gn to short of x
    set xc1 [expr {$c1 + $gate / 2.0}]
    poly_contact $xc1 $t1
    set d_left $gate_left
    set d_right [expr {$xb2 - 0.08 - 0.18}]
    rect m1 $d_left [expr {$t1 - $bar}] $d_right [expr {$t1 + $bar}]

    # m: bottom of the pmos from the left end to the middle, top onwards
    set m_low [diff_contact p $xb0 $core_p_bottom]
    diff_contacts p $xb2 [expr {$yp1 - $wp}] $yp1
    diff_contact p $xb4 $p_rail
    wire [list $xb0 $m_low $xb2 $m_low]
    wire [list $xb2 $p_rail $xb4 $p_rail]

    # x: up from the nmos at the middle, along t1, up to the pmos beyond gn,
    # then along t2 to a poly pad whose branch runs under y into the inverters
    set x_n [diff_contact n $xb2 $core_n_top]
    set x_p [diff_contact p $xb3 $core_p_bottom]
    wire [list $xb2 $x_n $xb2 $t1 $xb3 $t1 $xb3 $x_p]
    set xpad [expr {$xi_y - 0.08 - 0.18 - 0.08}]
    wire [list $xb3 $t2 $xpad $t2]
    poly_contact $xpad $t2
    rect poly $xpad [expr {$t2 - 0.065}] [expr {$co + $gate}] [expr {$t2 + 0.065}]

    # y: the storage inverter's drains, and along t3 to the y gate
    drain_strip $xi_y $wn5 $wp5
    set xc4 [expr {$c4 + $gate / 2.0}]
    poly_contact $xc4 $t3
    wire [list $xi_y $t3 $xc4 $t3]

    # Q: the output drains, joined and widened along t1
    set q_n [diff_contacts n $xi_q $yn0 [expr {$yn0 + $wn6}]]
    set q_p [diff_contacts p $xi_q [expr {$yp1 - $wp6}] $yp1]
    wire [list $xi_q [lindex $q_n end] $xi_q [lindex $q_p 0]]
    set q_left [expr {$xi_y + 0.08 + 0.18}]
    set q_right [expr {$width - 0.12}]
    rect m1 $q_left [expr {$t1 - $bar}] $q_right [expr {$t1 + $bar}]

    # pins
    label D $d_left [expr {$t1 - $bar}] $d_right [expr {$t1 + $bar}] input signal
    label GATE $gate_left [expr {$t2 - $bar}] $gate_right [expr {$t2 + $bar}] input signal
    label Q $q_left [expr {$t1 - $bar}] $q_right [expr {$t1 + $bar}] output signal
    return $width
}

# two devices that share a contacted gap but differ in width: the step
# sits at the edge of the gap's contacts, 0.11 from the narrower gate
proc chl::stepped {layer x0 gate1 gate2 x1 edge w1 w2 direction} {
    set gate $::row::gate_length
    set mid_left [expr {$gate1 + $gate + 0.11}]
    set mid_right [expr {$gate2 - 0.11}]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set far1 [expr {$edge + $sign * $w1}]
    set far2 [expr {$edge + $sign * $w2}]
    rect $layer $x0 $edge $mid_right $far1
    rect $layer $mid_left $edge $x1 $far2
}

# a contact tied to its rail by a strap
proc chl::rail_contact {kind x y} {
    rail_contacts $kind $x [expr {$y - 0.15}] [expr {$y + 0.15}]
}

proc chl::rail_contacts {kind x y0 y1} {
    set ys [diff_contacts $kind $x $y0 $y1]
    set h [expr {$::row::cont_size / 2.0}]
    if {$kind eq "n"} {
        rect m1 [expr {$x - $h}] 0 [expr {$x + $h}] [lindex $ys end]
    } else {
        rect m1 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] $::row::height
    }
}
