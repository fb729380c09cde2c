# device by its connections
proc chl::find_device {netlist type gate first second stage} {
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set found {}
    dict for {name device} [dict get $netlist devices] {
        if {[dict get $device type] ne $type || [dict get $device g] ne $gate} continue
        set ends [list [dict get $device d] [dict get $device s]]
        set at [lsearch -exact $ends $first]
        if {$at < 0} continue
        set other [lindex $ends [expr {1 - $at}]]
        if {$second eq "*" || $other eq $second} {lappend found [list $name $other]}
    }
    set between [expr {$second eq "*" ? $first : "$first and $second"}]
    if {[llength $found] == 0} {
        error "$stage: no $type has its gate on $gate and a drain or source on $between"
    }
    if {[llength $found] > 1} {
        error "$stage: [join [lmap entry $found {lindex $entry 0}] { and }] all have their gate on $gate and a drain or source on $between"
    }
    lassign [lindex $found 0] name other
    set device [dict get $netlist devices $name]
    if {[dict get $device b] ne $rail} {
        error "device $name has its bulk on [dict get $device b], the row ties $type bulk to $rail"
    }
    if {abs([dict get $device l] - $::row::gate_length) > 1e-6} {
        error "device $name has l=[dict get $device l] um, the row is drawn for $::row::gate_length um"
    }
    if {[dict get $device m] != 1} {
        error "device $name has m=[dict get $device m], the generator draws m=1 only"
    }
    if {[dict get $device ng] != 1} {
        error "device $name has ng=[dict get $device ng], the stage draws one finger"
    }
    return [list $name $other]
}

proc chl::stage_options {stage defaults arguments} {
    if {[llength $arguments] % 2} {error "$stage: options come in pairs: $arguments"}
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$stage: unknown option $key, known are [join [dict keys $defaults] {, }]"
        }
    }
    return [dict merge $defaults $arguments]
}

proc chl::choice {stage key value allowed} {
    if {$value ni $allowed} {error "$stage: $key is '$value', not [join $allowed { or }]"}
}

# sizes of a shared column
proc chl::wider {one other} {expr {max($one, $other)}}
proc chl::narrower {one other} {expr {min($one, $other)}}

# left end and left column
proc chl::left_end {stage origin after} {
    if {$after ne {}} {
        set column [dict get $after open x]
        return [list [expr {$column - $::rule::contact_size / 2.0}] $column]
    }
    coordinates "$stage origin" [list $origin]
    return [list $origin [expr {$origin + [inset]}]]
}

# rail column shared with after
proc chl::shared_column {after x wn wp} {
    set half [expr {$::rule::contact_size / 2.0}]
    set bottom [nmos_bottom]
    set top [pmos_top]
    set n_height [wider [dict get $after open nmos] $wn]
    set p_height [wider [dict get $after open pmos] $wp]
    rect ndiff [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $n_height}]
    rect pdiff [expr {$x - $half}] [expr {$top - $p_height}] [expr {$x + $half}] $top
    rail_contacts n $x $bottom [expr {$bottom + [narrower [dict get $after open nmos] $wn]}]
    rail_contacts p $x [expr {$top - [narrower [dict get $after open pmos] $wp]}] $top
    return [dict create x $x nmos $n_height pmos $p_height]
}

# inverter stage
proc chl::inverter {origin input output netlist args} {
    set stage "inverter from $input to $output"
    set options [stage_options $stage {-output left -rail single -drain single -open 0 -after {} -rail_at {}} $args]
    dict with options {}
    set side ${-output}
    choice $stage -output $side {left right}
    choice $stage -rail ${-rail} {single full}
    choice $stage -drain ${-drain} {single full none}
    choice $stage -open ${-open} {0 1}
    set after ${-after}
    if {${-open} && $side ne "left"} {error "$stage: an open right column must be the rail, so the output goes left"}
    if {$after ne {} && $side ne "right"} {error "$stage: a shared left column is the rail, so the output goes right"}
    if {$after ne {} && ![dict exists $after open]} {error "$stage: the stage before it leaves no column open"}
    if {${-rail_at} ne {} && $side ne "left"} {error "$stage: -rail_at moves the right column, which must be the rail, so the output goes left"}
    if {${-rail_at} ne {}} {coordinates "$stage rail column" [list ${-rail_at}]}

    lassign [find_device $netlist nmos $input $output VSS $stage] nmos
    lassign [find_device $netlist pmos $input $output VDD $stage] pmos
    set wn [check_width $netlist $nmos]
    set wp [check_width $netlist $pmos]

    set gate $::row::gate_length
    set half [expr {$::rule::contact_size / 2.0}]
    set bottom [nmos_bottom]
    set top [pmos_top]
    lassign [left_end $stage $origin $after] left left_column
    set gate_left [expr {$left_column + $::rule::gate_to_diffcont}]
    set right_column [expr {$gate_left + $gate + $::rule::gate_to_diffcont}]
    if {${-rail_at} ne {}} {set right_column [expr {max($right_column, ${-rail_at})}]}
    set right [expr {${-open} ? $right_column + $half : $right_column + [inset]}]
    if {$side eq "left"} {
        set output_column $left_column
        set rail_column $right_column
    } else {
        set output_column $right_column
        set rail_column $left_column
    }

    # diffusion and gate
    rect ndiff $left $bottom $right [expr {$bottom + $wn}]
    rect pdiff $left [expr {$top - $wp}] $right $top
    rect poly $gate_left [expr {$bottom - $::rule::gate_extension}] \
        [expr {$gate_left + $gate}] [expr {$top + $::rule::gate_extension}]

    # rail column
    set column {}
    if {$after ne {}} {
        set column [shared_column $after $left_column $wn $wp]
    } elseif {!${-open}} {
        if {${-rail} eq "single"} {
            rail_contact n $rail_column [expr {$bottom + [inset]}]
            rail_contact p $rail_column [expr {$top - [inset]}]
        } else {
            rail_contacts n $rail_column $bottom [expr {$bottom + $wn}]
            rail_contacts p $rail_column [expr {$top - $wp}] $top
        }
    }

    # drains, left to the family with -drain none
    if {${-drain} eq "single"} {
        set n [diff_contact n $output_column [expr {$bottom + $wn - [inset]}]]
        set p [diff_contact p $output_column [expr {$top - $wp + [inset]}]]
        wire [list $output_column $n $output_column $p]
    } elseif {${-drain} eq "full"} {
        set n [lindex [diff_contacts n $output_column $bottom [expr {$bottom + $wn}]] end]
        set p [lindex [diff_contacts p $output_column [expr {$top - $wp}] $top] 0]
        wire [list $output_column $n $output_column $p]
    }

    set result [dict create left $left right $right width [expr {$right - $left}] \
        gates [dict create $input [expr {$gate_left + $gate / 2.0}]] \
        outputs [dict create $output [dict create n $output_column p $output_column]] \
        rail $rail_column devices [list $nmos $pmos]]
    # the next stage's -after reads the open column
    if {${-open}} {dict set result open [dict create x $right_column nmos $wn pmos $wp]}
    if {$column ne {}} {dict set result column $column}
    return $result
}

# aoi22 order: nmos VSS a n1 b out c n2 d VSS, pmos m a VDD b m c out d m
proc chl::aoi22 {origin inputs output netlist args} {
    set stage "aoi22 of [join $inputs {, }] to $output"
    set options [stage_options $stage {-join {}} $args]
    set join [dict get $options -join]
    if {[llength $inputs] != 4} {error "$stage: an AOI22 takes four inputs"}
    if {$join eq {}} {error "$stage: -join must name the track where the output's contacts meet"}
    coordinates "$stage origin and join" [list $origin $join]
    lassign $inputs a b c d

    lassign [find_device $netlist nmos $b $output * $stage] nmos_b low_left
    lassign [find_device $netlist nmos $a VSS $low_left $stage] nmos_a
    lassign [find_device $netlist nmos $c $output * $stage] nmos_c low_right
    lassign [find_device $netlist nmos $d VSS $low_right $stage] nmos_d
    lassign [find_device $netlist pmos $c $output * $stage] pmos_c high
    lassign [find_device $netlist pmos $d $output $high $stage] pmos_d
    lassign [find_device $netlist pmos $a VDD $high $stage] pmos_a
    lassign [find_device $netlist pmos $b VDD $high $stage] pmos_b

    # The nmos stay below the gate pads on the low track and the pmos above
    # those on the high track, and the pmos are wide enough for two metal1
    # lines of m.
    set bottom [nmos_bottom]
    set top [pmos_top]
    lassign [routing_tracks] lowest - highest
    set nmos_most [expr {$lowest - $::rule::gate_to_polycont - $bottom}]
    set pmos_most [expr {$top - ($highest + $::rule::gate_to_polycont)}]
    set pmos_least [expr {2 * [inset] + $::rule::contact_size + 2 * $::rule::metal_surround + $::rule::metal_spacing}]
    set wn [check_width $netlist $nmos_a {} $nmos_most]
    foreach name [list $nmos_b $nmos_c $nmos_d] {
        if {abs([check_width $netlist $name {} $nmos_most] - $wn) > 1e-6} {
            error "device $name must be as wide as $nmos_a ($wn um): the AOI22's nmos share one diffusion height"
        }
    }
    set wp [check_width $netlist $pmos_a $pmos_least $pmos_most]
    foreach name [list $pmos_b $pmos_c $pmos_d] {
        if {abs([check_width $netlist $name $pmos_least $pmos_most] - $wp) > 1e-6} {
            error "device $name must be as wide as $pmos_a ($wp um): the AOI22's pmos share one diffusion height"
        }
    }

    # columns
    set gate $::row::gate_length
    set space $::rule::gate_to_diffcont
    # the output's pmos column leaves room for a wire between the pads of c and d
    set wired [expr {$::rule::contact_size / 2.0 + $::rule::metal_spacing + $::rule::metal_width / 2.0 - $gate / 2.0}]
    set columns [list [expr {$origin + [inset]}]]
    set gates {}
    set before $space
    foreach net [list $a $b $c $d] after [list $space $space $wired $space] {
        set gate_left [expr {[lindex $columns end] + $before}]
        lappend gates $net $gate_left
        lappend columns [expr {$gate_left + $gate + $after}]
        set before $after
    }
    lassign $columns first second middle fourth last
    set right [expr {$last + [inset]}]

    # diffusion and gates
    rect ndiff $origin $bottom $right [expr {$bottom + $wn}]
    rect pdiff $origin [expr {$top - $wp}] $right $top
    set centres {}
    foreach {net gate_left} $gates {
        rect poly $gate_left [expr {$bottom - $::rule::gate_extension}] \
            [expr {$gate_left + $gate}] [expr {$top + $::rule::gate_extension}]
        dict set centres $net [expr {$gate_left + $gate / 2.0}]
    }

    # rails
    set rail_low [expr {$bottom + [inset]}]
    set rail_high [expr {$top - [inset]}]
    rail_contact n $first $rail_low
    rail_contact p $second $rail_high
    rail_contact n $last $rail_low

    # node m
    set m_low [diff_contact p $first [expr {$top - $wp + [inset]}]]
    diff_contacts p $middle [expr {$top - $wp}] $top
    diff_contact p $last $rail_high
    wire [list $first $m_low $middle $m_low]
    wire [list $middle $rail_high $last $rail_high]

    # output over the join track
    set out_n [diff_contact n $middle [expr {$bottom + $wn - [inset]}]]
    set out_p [diff_contact p $fourth [expr {$top - $wp + [inset]}]]
    wire [list $middle $out_n $middle $join $fourth $join $fourth $out_p]

    return [dict create left $origin right $right width [expr {$right - $origin}] \
        gates $centres outputs [dict create $output [dict create n $middle p $fourth]] \
        devices [list $nmos_a $nmos_b $nmos_c $nmos_d $pmos_a $pmos_b $pmos_c $pmos_d]]
}


# nand2 order: nmos VSS a n b out, pmos VDD a out b VDD
proc chl::nand2 {origin inputs output netlist args} {
    set stage "nand2 of [join $inputs {, }] to $output"
    set options [stage_options $stage {-join {} -after {}} $args]
    set join [dict get $options -join]
    set after [dict get $options -after]
    if {[llength $inputs] != 2} {error "$stage: a NAND2 takes two inputs"}
    if {$join eq {}} {error "$stage: -join must name the track where the output's contacts meet"}
    if {$after ne {} && ![dict exists $after open]} {error "$stage: the stage before it leaves no column open"}
    coordinates "$stage join" [list $join]
    lassign $inputs a b

    lassign [find_device $netlist nmos $b $output * $stage] nmos_b low
    lassign [find_device $netlist nmos $a VSS $low $stage] nmos_a
    lassign [find_device $netlist pmos $a $output VDD $stage] pmos_a
    lassign [find_device $netlist pmos $b $output VDD $stage] pmos_b

    # pads may sit on any of the three tracks, so the aoi22's limits apply
    set bottom [nmos_bottom]
    set top [pmos_top]
    lassign [routing_tracks] lowest - highest
    set nmos_most [expr {$lowest - $::rule::gate_to_polycont - $bottom}]
    set pmos_most [expr {$top - ($highest + $::rule::gate_to_polycont)}]
    set wn [check_width $netlist $nmos_a {} $nmos_most]
    if {abs([check_width $netlist $nmos_b {} $nmos_most] - $wn) > 1e-6} {
        error "device $nmos_b must be as wide as $nmos_a ($wn um): the NAND2's nmos share one diffusion height"
    }
    set wp [check_width $netlist $pmos_a {} $pmos_most]
    if {abs([check_width $netlist $pmos_b {} $pmos_most] - $wp) > 1e-6} {
        error "device $pmos_b must be as wide as $pmos_a ($wp um): the NAND2's pmos share one diffusion height"
    }

    set gate $::row::gate_length
    set space $::rule::gate_to_diffcont
    lassign [left_end $stage $origin $after] left first
    set a_left [expr {$first + $space}]
    set second [expr {$a_left + $gate + $space}]
    set b_left [expr {$second + $space}]
    set third [expr {$b_left + $gate + $space}]
    set right [expr {$third + [inset]}]

    # diffusion and gates
    rect ndiff $left $bottom $right [expr {$bottom + $wn}]
    rect pdiff $left [expr {$top - $wp}] $right $top
    foreach gate_left [list $a_left $b_left] {
        rect poly $gate_left [expr {$bottom - $::rule::gate_extension}] \
            [expr {$gate_left + $gate}] [expr {$top + $::rule::gate_extension}]
    }

    # rails
    set column {}
    if {$after ne {}} {
        set column [shared_column $after $first $wn $wp]
    } else {
        rail_contact n $first [expr {$bottom + [inset]}]
        rail_contact p $first [expr {$top - [inset]}]
    }
    rail_contact p $third [expr {$top - [inset]}]

    # output over the join track
    set out_n [diff_contact n $third [expr {$bottom + $wn - [inset]}]]
    set out_p [diff_contact p $second [expr {$top - $wp + [inset]}]]
    wire [list $third $out_n $third $join $second $join $second $out_p]

    set result [dict create left $left right $right width [expr {$right - $left}] \
        gates [dict create $a [expr {$a_left + $gate / 2.0}] $b [expr {$b_left + $gate / 2.0}]] \
        outputs [dict create $output [dict create n $third p $second]] \
        devices [list $nmos_a $nmos_b $pmos_a $pmos_b]]
    if {$column ne {}} {dict set result column $column}
    return $result
}


# cell width in sites
proc chl::cell_width {right left} {
    set width [sites [expr {$right + [diff_margin]}]]
    while {[pin_tracks $left [expr {$width - [metal_margin]}]] < 2} {
        set width [expr {$width + $::row::site_width}]
    }
    return $width
}

# select inverter and aoi22 core
proc chl::select_front {select inverted inputs output netlist} {
    if {[lrange $inputs 1 2] ne [list $select $inverted]} {
        error "select front of $select: the aoi22's second and third inputs must be $select and $inverted, not [join [lrange $inputs 1 2] { and }]"
    }
    lassign [routing_tracks] low middle high
    set data [lindex $inputs 0]
    set inverter [inverter [diff_margin] $select $inverted $netlist -output left]
    set core [aoi22 [expr {[dict get $inverter right] + $::rule::diff_spacing}] $inputs $output $netlist -join $low]

    set half [expr {$::rule::contact_size / 2.0}]
    set pad [pad_half]
    set gates [dict get $core gates]
    set column [dict get $inverter outputs $inverted n]

    # inverted on the high track
    poly_contact [dict get $gates $inverted] $high
    wire [list $column $high [dict get $gates $inverted] $high]

    # select on the middle track
    set select_pad [expr {$column + [line_pitch]}]
    set inverter_gate [expr {[dict get $inverter gates $select] - $::row::gate_length / 2.0}]
    rect poly $inverter_gate [expr {$middle - $pad}] [expr {$select_pad + $pad}] [expr {$middle + $pad}]
    poly_contact $select_pad $middle
    poly_contact [dict get $gates $select] $middle
    set left [expr {$select_pad - $half}]
    pin $select $left [expr {[dict get $gates $select] + $half}] $middle input

    # first input on the low track
    poly_contact [dict get $gates $data] $low
    pin $data $left [expr {[dict get $core outputs $output n] - [line_clear]}] $low input
    return [list $inverter $core]
}


# A split gate column: its nmos and pmos gates are separate poly on
# different nets. Each half runs into its poly lane (lane) or ends on a pad
# at a track's height.
proc chl::split_gate {stage x wn wp nmos pmos} {
    set gate $::row::gate_length
    set half [expr {$gate / 2.0}]
    set bottom [nmos_bottom]
    set top [pmos_top]
    set pad [pad_half]
    foreach {side mode} [list nmos $nmos pmos $pmos] {
        if {$mode ne "lane"} {coordinates "$stage $side pad" [list $mode]}
    }
    if {$nmos eq "lane"} {
        set low [lindex [lane_low] 0]
        set n_top [expr {$bottom + $wn + $::rule::gate_extension}]
    } else {
        if {$nmos < $bottom + $wn + $::rule::gate_to_polycont - 1e-6} {
            error "$stage: an nmos pad at $nmos um is closer than $::rule::gate_to_polycont um to the nmos"
        }
        set low [expr {$bottom - $::rule::gate_extension}]
        set n_top [expr {$nmos + $pad}]
    }
    if {$pmos eq "lane"} {
        set high [lindex [lane_high] 1]
        set p_bottom [expr {$top - $wp - $::rule::gate_extension}]
    } else {
        if {$pmos > $top - $wp - $::rule::gate_to_polycont + 1e-6} {
            error "$stage: a pmos pad at $pmos um is closer than $::rule::gate_to_polycont um to the pmos"
        }
        set high [expr {$top + $::rule::gate_extension}]
        set p_bottom [expr {$pmos - $pad}]
    }
    if {$p_bottom - $n_top < $::rule::poly_spacing - 1e-6} {
        error "$stage: the nmos gate ends at [format %.3f $n_top] um and the pmos gate starts at [format %.3f $p_bottom] um, closer than $::rule::poly_spacing um"
    }
    rect poly [expr {$x - $half}] $low [expr {$x + $half}] [expr {$nmos eq "lane" ? $n_top : $nmos}]
    rect poly [expr {$x - $half}] [expr {$pmos eq "lane" ? $p_bottom : $pmos}] [expr {$x + $half}] $high
    if {$nmos ne "lane"} {poly_contact $x $nmos horizontal}
    if {$pmos ne "lane"} {poly_contact $x $pmos horizontal}
}

# diffusion from one column to another
proc chl::island {first last wn wp} {
    set bottom [nmos_bottom]
    set top [pmos_top]
    rect ndiff [expr {$first - [inset]}] $bottom [expr {$last + [inset]}] [expr {$bottom + $wn}]
    rect pdiff [expr {$first - [inset]}] [expr {$top - $wp}] [expr {$last + [inset]}] $top
}

# transmission gate order: a, split gate, b
proc chl::transmission_gate {column nets clocks netlist args} {
    lassign $nets a b
    lassign $clocks nclock pclock
    set stage "transmission gate from $a to $b"
    set options [stage_options $stage {-nmos lane -pmos lane} $args]
    coordinates "$stage column" [list $column]
    if {[llength $nets] != 2 || [llength $clocks] != 2} {error "$stage: takes two nets and two clocks"}

    lassign [find_device $netlist nmos $nclock $a $b $stage] nmos
    lassign [find_device $netlist pmos $pclock $a $b $stage] pmos
    set wn [check_width $netlist $nmos]
    set wp [check_width $netlist $pmos]

    set gate [expr {$column + $::rule::gate_to_diffcont + $::row::gate_length / 2.0}]
    set last [expr {$gate + $::row::gate_length / 2.0 + $::rule::gate_to_diffcont}]
    island $column $last $wn $wp
    split_gate $stage $gate $wn $wp [dict get $options -nmos] [dict get $options -pmos]
    return [dict create left [expr {$column - [inset]}] right [expr {$last + [inset]}] \
        columns [dict create $a $column $b $last] gates [dict create $nclock $gate] \
        devices [list $nmos $pmos]]
}

# clocked inverter order: output, split clock gate, uncontacted, data gate,
# rail, or the mirror of that with -output right
proc chl::clocked_inverter {column input output clocks netlist args} {
    lassign $clocks nclock pclock
    set stage "clocked inverter from $input to $output"
    set options [stage_options $stage {-output left -nmos lane -pmos lane -pitch {} -open 0} $args]
    dict with options {}
    choice $stage -output ${-output} {left right}
    choice $stage -open ${-open} {0 1}
    coordinates "$stage column" [list $column]
    if {[llength $clocks] != 2} {error "$stage: takes two clocks"}
    if {${-open} && ${-output} ne "left"} {error "$stage: an open right column must be the rail, so the output goes left"}

    lassign [find_device $netlist nmos $nclock $output * $stage] clock_nmos inner_n
    lassign [find_device $netlist nmos $input VSS $inner_n $stage] data_nmos
    lassign [find_device $netlist pmos $pclock $output * $stage] clock_pmos inner_p
    lassign [find_device $netlist pmos $input VDD $inner_p $stage] data_pmos
    set wn [check_width $netlist $clock_nmos]
    set wp [check_width $netlist $clock_pmos]
    foreach {name kind width} [list $data_nmos nmos $wn $data_pmos pmos $wp] {
        if {abs([check_width $netlist $name] - $width) > 1e-6} {
            error "device $name must be as wide as the clocked $kind ($width um): the stack shares one diffusion height"
        }
    }

    # gates
    set gate $::row::gate_length
    set least [expr {$gate + $::rule::poly_spacing}]
    set pitch ${-pitch}
    if {$pitch eq {}} {set pitch $least}
    if {$pitch < $least - 1e-6} {error "$stage: a gate pitch of $pitch um is below the $least um of two gates"}
    set first [expr {$column + $::rule::gate_to_diffcont + $gate / 2.0}]
    set second [expr {$first + $pitch}]
    set last [expr {$second + $gate / 2.0 + $::rule::gate_to_diffcont}]
    if {${-output} eq "left"} {
        lassign [list $first $second $column $last] clock_gate data_gate output_column rail_column
    } else {
        lassign [list $second $first $last $column] clock_gate data_gate output_column rail_column
    }
    island $column $last $wn $wp
    split_gate $stage $clock_gate $wn $wp ${-nmos} ${-pmos}
    set bottom [nmos_bottom]
    set top [pmos_top]
    rect poly [expr {$data_gate - $gate / 2.0}] [expr {$bottom - $::rule::gate_extension}] \
        [expr {$data_gate + $gate / 2.0}] [expr {$top + $::rule::gate_extension}]

    # rail column
    set result [dict create left [expr {$column - [inset]}] right [expr {$last + [inset]}] \
        columns [dict create $output $output_column rail $rail_column] \
        gates [dict create $nclock $clock_gate $input $data_gate] \
        devices [list $clock_nmos $data_nmos $clock_pmos $data_pmos]]
    if {${-open}} {
        dict set result open [dict create x $rail_column nmos $wn pmos $wp]
    } else {
        rail_contact n $rail_column [expr {$bottom + [inset]}]
        rail_contact p $rail_column [expr {$top - [inset]}]
    }
    return $result
}
