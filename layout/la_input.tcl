# la_input layout

# Paint helpers, all coordinates in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Place a via of the smallest size, with metal pads for the two-sided enclosures
proc via {layer x y {direction v}} {
    if {$layer eq "via1"} {
        if {$direction eq "v"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
        } else {
            rect metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
        }
        rect metal2 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
        set half 0.13
    } elseif {$layer eq "via2"} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        set half 0.14
    } else {
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        set half 0.16
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate a kit device once per parameter set, then place it by its origin
set generated [dict create]
proc device {name generator x y orientation args} {
    global generated
    set key [list $generator {*}$args]
    if {![dict exists $generated $key]} {
        box 0 0 0 0
        magic::gencell sky130::$generator pattern_$name {*}$args
        dict set generated $key [instance list celldef pattern_$name]
        select cell pattern_$name
        delete
    }
    box position [um $x] [um $y]
    set instance [getcell [dict get $generated $key] $orientation child 0 0]
    select cell $instance
    identify $name
    select clear
}

proc label_port {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

if {[catch {
    load la_input
    select top cell

    # Rows
    set pair_y 7.0
    set follower_x 10.5
    set follower_y 17.0
    set load_y 17.0
    set block_y 31.5
    set unit_x 14.88
    set sink_x 25.5
    set sink_y 14.0

    # Pair units, ABBA ABBA with a dummy at each end
    set pair_order {dummy a b b a a b b a dummy}
    set counts {a 0 b 0}
    set pair_units {}
    for {set i 0} {$i < 10} {incr i} {
        set kind [lindex $pair_order $i]
        set x [expr {($i - 4.5) * 2.0}]
        if {$kind eq "dummy"} {
            set name [expr {$i == 0 ? "pair_dummy_left" : "pair_dummy_right"}]
        } else {
            dict incr counts $kind
            set name [expr {$kind eq "a" ? "mp1" : "mp2"}]_[dict get $counts $kind]
        }
        device $name sky130_fd_pr__nfet_01v8_lvt $x $pair_y 0 w 2 l 0.25 nf 2 guard 0
        lappend pair_units [list $kind $x]
    }

    # Tail in two halves about its diode MTD, each half with a dummy finger beside MTD
    device mt_left sky130_fd_pr__nfet_01v8 -7.355 0 0 w 4 l 0.5 nf 16 guard 0
    device mtd sky130_fd_pr__nfet_01v8 0 0 0 w 4 l 0.5 nf 1 guard 0
    device mt_right sky130_fd_pr__nfet_01v8 7.355 0 0 w 4 l 0.5 nf 16 guard 0

    # Followers, mirrored about the axis
    device mfp sky130_fd_pr__pfet_01v8_lvt [expr {-$follower_x}] $follower_y 0 w 10 l 0.45 nf 12 guard 0 viasrc +30 viadrn -30
    device mfn sky130_fd_pr__pfet_01v8_lvt $follower_x $follower_y h w 10 l 0.45 nf 12 guard 0 viasrc +30 viadrn -30

    # Load resistors between two dummy strips
    device loads sky130_fd_pr__res_high_po_1p41 0 $load_y 0 l 8 nx 4 guard 0

    # Current sources as a cross-coupled quad in two rows mirrored about their shared gate line,
    # MD and MPT in the middle of each row
    set row_y [expr {$block_y + 2.64}]
    set low_row_y [expr {$block_y - 2.64}]
    foreach {name x y orientation} [list mcn_1 [expr {-$unit_x}] $row_y 0 mcp_2 $unit_x $row_y 0 \
            mcp_1 [expr {-$unit_x}] $low_row_y v mcn_2 $unit_x $low_row_y v] {
        device $name sky130_fd_pr__pfet_01v8 $x $y $orientation w 5 l 1 nf 16 guard 0 topc 0 viasrc +60 viadrn -30
    }
    device md_mpt_1 sky130_fd_pr__pfet_01v8 0 [expr {$block_y + 2.14}] 0 w 4 l 1 nf 6 guard 0 topc 0 viasrc -60 viadrn +30
    device md_mpt_2 sky130_fd_pr__pfet_01v8 0 [expr {$block_y - 2.14}] v w 4 l 1 nf 6 guard 0 topc 0 viasrc -60 viadrn +30

    # pgate sinks
    device ms1_ms2 sky130_fd_pr__nfet_01v8 $sink_x $sink_y 0 w 2 l 1 nf 2 guard 1

    # Pair drains, sources and gates
    set outp_y [expr {$pair_y + 0.7}]
    set outn_y [expr {$pair_y - 0.7}]
    rect metal2 -7.3 [expr {$outp_y - 0.15}] 7.3 [expr {$outp_y + 0.15}]
    rect metal2 -7.8 [expr {$pair_y - 0.15}] 7.8 [expr {$pair_y + 0.15}]
    rect metal2 -7.3 [expr {$outn_y - 0.15}] 7.3 [expr {$outn_y + 0.15}]
    set shiftp_track [expr {$pair_y + 1.75}]
    set shiftn_track [expr {$pair_y - 1.75}]
    rect metal2 -7.5 [expr {$shiftp_track - 0.2}] 7.5 [expr {$shiftp_track + 0.2}]
    rect metal2 -7.5 [expr {$shiftn_track - 0.2}] 7.5 [expr {$shiftn_track + 0.2}]
    foreach unit $pair_units {
        lassign $unit kind x
        if {$kind eq "dummy"} {
            continue
        }
        via via1 [expr {$x - 0.54}] $pair_y
        via via1 [expr {$x + 0.54}] $pair_y

        # The two fingers are contacted at opposite ends, so join them round the unit's left side
        rect metal1 [expr {$x - 1.115}] [expr {$pair_y + 1.16}] [expr {$x + 0.415}] [expr {$pair_y + 1.39}]
        rect metal1 [expr {$x - 1.115}] [expr {$pair_y - 1.39}] [expr {$x - 0.885}] [expr {$pair_y + 1.39}]
        rect metal1 [expr {$x - 1.115}] [expr {$pair_y - 1.39}] [expr {$x - 0.125}] [expr {$pair_y - 1.16}]

        # MP1 (a) takes shiftp above the row, MP2 (b) takes shiftn below it
        if {$kind eq "a"} {
            via via1 $x $outn_y
            rect metal1 [expr {$x + 0.125}] [expr {$pair_y + 1.16}] [expr {$x + 0.415}] $shiftp_track
            via via1 [expr {$x + 0.27}] $shiftp_track
        } else {
            via via1 $x $outp_y
            rect metal1 [expr {$x - 0.415}] $shiftn_track [expr {$x - 0.125}] [expr {$pair_y - 1.16}]
            via via1 [expr {$x - 0.27}] $shiftn_track
        }
    }

    # Short the dummies and tie them to the vss frame
    foreach side {-1 1} {
        set x [expr {$side * 9.0}]
        rect metal1 [expr {$x - 0.655}] [expr {$pair_y - 1.39}] [expr {$x + 0.655}] [expr {$pair_y + 1.39}]
        rect metal1 [expr {min($x, $side * 15.0)}] [expr {$pair_y - 0.3}] [expr {max($x, $side * 15.0)}] [expr {$pair_y + 0.3}]
    }

    # Carry each gate track up past the inner side of its follower to the current sources
    set bus_low [expr {$block_y - 3.0}]
    set bus_high [expr {$block_y + 3.0}]
    foreach {side track} [list -1 $shiftp_track 1 $shiftn_track] {
        set x [expr {$side * 5.05}]
        rect metal3 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$bus_low + 0.3}]
        via via2 $x $track
        rect metal2 [expr {$side * 4.75}] [expr {$follower_y + 3.1}] [expr {$side * 5.9}] [expr {$follower_y + 3.6}]
        via via2 $x [expr {$follower_y + 3.35}]
        via via2 $x $bus_low
    }

    # Tail from the pair down to MT
    foreach x {-3.0 3.0} {
        rect metal3 [expr {$x - 0.3}] 0.9 [expr {$x + 0.3}] [expr {$pair_y + 0.3}]
        via via2 $x $pair_y
        via via2 $x 1.2
    }

    # MT drains to tail and sources to vss, the strips beside MTD and its source to vss
    rect metal2 -13.9 0.3 13.9 1.5
    rect metal2 -15.4 -1.5 15.4 -0.3
    foreach {centre first} {-7.355 0 7.355 1} {
        for {set strip 0} {$strip <= 16} {incr strip} {
            set x [expr {$centre + ($strip - 8) * 0.79}]
            if {$strip % 2 == 0 && $strip != 16 - 16 * $first} {
                via via1 $x 0.75
            } else {
                via via1 $x -0.9
            }
        }
    }
    via via1 -0.395 -0.9
    via via1 -15.0 -0.9
    via via1 15.0 -0.9

    # Gates of MT and MTD on one line with MTD's drain, the dummies' gates to their source strips
    rect metal1 -13.51 2.6 13.51 2.95
    for {set finger 0} {$finger < 16} {incr finger} {
        foreach x [list [expr {-13.28 + $finger * 0.79}] [expr {13.28 - $finger * 0.79}]] {
            if {$finger < 15} {
                rect metal1 [expr {$x - 0.23}] 2.16 [expr {$x + 0.23}] 2.6
            }
        }
    }
    rect metal1 -0.23 2.16 0.51 2.6
    rect metal1 0.28 1.9 0.51 2.16
    foreach side {-1 1} {
        rect metal1 [expr {$side * 0.92}] -2.39 [expr {$side * 1.66}] -2.16
        rect metal1 [expr {$side * 0.92}] -2.39 [expr {$side * 1.15}] -1.9
    }

    # tail_gate up to MPT on metal4
    via via1 0.0 2.78
    rect metal2 -0.215 2.65 0.215 3.64
    via via2 0.0 3.5
    rect metal3 -0.19 3.335 0.19 4.39
    via via3 0.0 4.2
    rect metal4 -0.3 4.2 0.3 [expr {$block_y - 0.5}]

    # Substrate ties: bottom rail and two frame columns
    rect psd -18.4 -4.0 18.4 -3.4
    rect psc -18.2 -3.785 18.2 -3.615
    rect locali -18.3 -3.87 18.3 -3.53
    rect mcon -18.1 -3.785 18.1 -3.615
    rect metal1 -18.4 -4.3 18.4 -3.1
    foreach x {-15.0 15.0} {
        rect psd [expr {$x - 0.25}] -4.0 [expr {$x + 0.25}] 9.5
        rect psc [expr {$x - 0.085}] -3.8 [expr {$x + 0.085}] 9.3
        rect locali [expr {$x - 0.17}] -3.87 [expr {$x + 0.17}] 9.38
        rect mcon [expr {$x - 0.085}] -3.8 [expr {$x + 0.085}] 9.3
        rect metal1 [expr {$x - 0.4}] -4.3 [expr {$x + 0.4}] 9.5
    }

    # Followers: sources and n-well to shift, drains to vss, gates to the input
    foreach {side port index} {-1 inp 1 1 inn 2} {
        set xf [expr {$side * $follower_x}]
        for {set strip 0} {$strip <= 12} {incr strip} {
            set x [expr {$xf + ($strip - 6) * 0.74}]
            if {$strip % 2} {
                via via1 $x [expr {$follower_y - 4.2}]
                via via1 $x [expr {$follower_y - 2.5}]
            } else {
                via via1 $x [expr {$follower_y + 2.5}]
                via via1 $x [expr {$follower_y + 4.2}]
            }
        }
        rect metal2 [expr {$xf - 4.6}] [expr {$follower_y + 2.15}] [expr {$xf + 4.6}] [expr {$follower_y + 4.55}]
        set rail_x [expr {$side * 18.3}]
        rect metal2 [expr {min($xf - 4.6 * $side, $rail_x)}] [expr {$follower_y - 4.55}] \
            [expr {max($xf - 4.6 * $side, $rail_x)}] [expr {$follower_y - 2.15}]

        # Tie the n-well to the outer source strip through a short tap
        set y $follower_y
        set tap_inner [expr {$xf + $side * 4.855}]
        set tap_outer [expr {$xf + $side * 5.255}]
        set tap [expr {$xf + $side * 5.055}]
        rect nwell [expr {min($xf + $side * 4.6, $xf + $side * 5.435)}] [expr {$y - 1.18}] \
            [expr {max($xf + $side * 4.6, $xf + $side * 5.435)}] [expr {$y + 1.18}]
        rect nsd [expr {min($tap_inner, $tap_outer)}] [expr {$y - 1.0}] [expr {max($tap_inner, $tap_outer)}] [expr {$y + 1.0}]
        rect nsc [expr {$tap - 0.085}] [expr {$y - 0.8}] [expr {$tap + 0.085}] [expr {$y + 0.8}]
        rect locali [expr {$tap - 0.115}] [expr {$y - 0.88}] [expr {$tap + 0.115}] [expr {$y + 0.88}]
        rect locali [expr {min($tap, $xf + $side * 4.4)}] [expr {$y - 0.3}] [expr {max($tap, $xf + $side * 4.4)}] [expr {$y + 0.3}]
        rect metal1 [expr {$xf - 4.275}] [expr {$follower_y + 5.205}] [expr {$xf + 4.275}] [expr {$follower_y + 5.435}]
        rect metal1 [expr {$xf - 4.275}] [expr {$follower_y - 5.435}] [expr {$xf + 4.275}] [expr {$follower_y - 5.205}]
        set gate_x [expr {$xf + $side * 4.0}]
        set port_x [expr {$side * 21.0}]
        foreach y [list [expr {$follower_y + 5.32}] [expr {$follower_y - 5.32}]] {
            via via1 $gate_x $y h
            rect metal2 [expr {min($gate_x, $port_x)}] [expr {$y - 0.175}] [expr {max($gate_x, $port_x)}] [expr {$y + 0.175}]
        }
        rect metal2 [expr {$port_x - 0.4}] [expr {$follower_y - 5.5}] [expr {$port_x + 0.4}] [expr {$follower_y + 5.5}]
        label_port $port metal2 $port_x $follower_y $index
    }

    # Follower drains down to the vss rail
    foreach x {-18.0 18.0} {
        rect metal3 [expr {$x - 0.3}] -4.3 [expr {$x + 0.3}] [expr {$follower_y - 3.0}]
        via via2 $x [expr {$follower_y - 3.35}]
        rect metal2 [expr {$x - 0.4}] -4.3 [expr {$x + 0.4}] -3.1
        via via2 $x -3.4
        via via1 $x -4.0
    }

    # Resistor ends: dummies shorted to vdd, loads to the pair drains
    set bottom_head [expr {$load_y - 6.05}]
    set top_head [expr {$load_y + 6.05}]
    rect metal1 -3.49 [expr {$top_head - 1.25}] 3.49 $top_head
    foreach x {-2.835 2.835} {
        rect metal1 [expr {$x - 0.655}] $bottom_head [expr {$x + 0.655}] $top_head
    }
    foreach {x drain_y port index} [list -0.945 $outn_y outn 4 0.945 $outp_y outp 3] {
        via via1 $x [expr {$bottom_head + 0.35}]
        rect metal2 [expr {$x - 0.35}] [expr {$bottom_head + 0.05}] [expr {$x + 0.35}] [expr {$bottom_head + 1.25}]
        via via2 $x [expr {$bottom_head + 0.95}]
        rect metal3 [expr {$x - 0.3}] [expr {$drain_y - 0.3}] [expr {$x + 0.3}] [expr {$bottom_head + 1.25}]
        rect metal3 [expr {min($x, 0.0) - 0.3}] [expr {$drain_y - 0.3}] [expr {max($x, 0.0) + 0.3}] [expr {$drain_y + 0.3}]
        via via2 0.0 $drain_y
        label_port $port metal3 $x [expr {$pair_y + 3.5}] $index
    }

    # Source block: drains onto short buses, sources out to the vdd rails
    foreach {x side} [list [expr {-$unit_x}] 1 $unit_x 1 [expr {-$unit_x}] -1 $unit_x -1] {
        for {set strip 0} {$strip <= 16} {incr strip} {
            set xs [expr {$x + ($strip - 8) * 1.29}]
            if {$strip % 2 == 0} {
                rect metal1 [expr {$xs - 0.115}] [expr {$block_y + $side * 4.82}] [expr {$xs + 0.115}] [expr {$block_y + $side * 5.94}]
            } else {
                via via1 $xs [expr {$block_y + $side * 3.0}]
            }
        }
    }
    rect metal2 -24.13 [expr {$bus_high - 0.2}] -5.2 [expr {$bus_high + 0.2}]
    rect metal2 -1.7 [expr {$bus_high - 0.2}] 24.13 [expr {$bus_high + 0.2}]
    rect metal2 -24.13 [expr {$bus_low - 0.2}] -1.3 [expr {$bus_low + 0.2}]
    rect metal2 1.3 [expr {$bus_low - 0.2}] 24.13 [expr {$bus_low + 0.2}]

    # MD and MPT: sources to vdd, MD drains to the gate line, MPT drains to tail_gate
    foreach side {1 -1} {
        for {set strip 0} {$strip <= 6} {incr strip} {
            set xs [expr {($strip - 3) * 1.29}]
            if {$strip % 2} {
                rect metal1 [expr {$xs - 0.115}] [expr {$block_y + $side * 3.9}] [expr {$xs + 0.115}] [expr {$block_y + $side * 5.94}]
            } elseif {$strip == 0 || $strip == 6} {
                via via1 $xs [expr {$block_y + $side * 1.2}]
            } else {
                rect metal1 [expr {$xs - 0.115}] [expr {$block_y + $side * 0.1}] [expr {$xs + 0.115}] [expr {$block_y + $side * 0.8}]
            }
        }
    }
    rect metal1 -25.0 [expr {$block_y - 0.2}] 25.0 [expr {$block_y + 0.2}]
    foreach x {-3.87 3.87} {
        rect metal2 [expr {$x - 0.15}] [expr {$block_y - 1.2}] [expr {$x + 0.15}] [expr {$block_y + 1.2}]
    }
    rect metal2 -3.87 [expr {$block_y - 0.15}] 3.87 [expr {$block_y + 0.15}]
    via via2 0.0 $block_y
    rect metal3 -0.19 [expr {$block_y - 0.69}] 0.19 $block_y
    via via3 0.0 [expr {$block_y - 0.5}]

    # Cross the quad: shiftp from the top right to the bottom left, shiftn from the top left to the bottom right
    rect metal3 -1.8 [expr {$bus_low - 0.3}] -1.2 [expr {$bus_high + 0.3}]
    via via2 -1.5 $bus_high
    via via2 -1.5 $bus_low
    set jog [expr {$bus_high + 0.9}]
    rect metal2 -5.6 [expr {$bus_high - 0.2}] -5.2 [expr {$jog + 0.2}]
    rect metal2 -5.6 [expr {$jog - 0.2}] 1.7 [expr {$jog + 0.2}]
    rect metal3 1.2 [expr {$bus_low - 0.3}] 1.8 [expr {$jog + 0.3}]
    via via2 1.5 $jog
    via via2 1.5 $bus_low

    # N-well with tap rails above and below and tap columns at the ends
    rect nwell -26.85 [expr {$block_y - 7.39}] 26.85 [expr {$block_y + 7.39}]
    foreach side {-1 1} {
        set y [expr {$block_y + $side * 6.54}]
        rect nsd -26.35 [expr {$y - 0.35}] 26.35 [expr {$y + 0.35}]
        rect nsc -26.15 [expr {$y - 0.085}] 26.15 [expr {$y + 0.085}]
        rect locali -26.25 [expr {$y - 0.17}] 26.25 [expr {$y + 0.17}]
        rect mcon -26.15 [expr {$y - 0.085}] 26.15 [expr {$y + 0.085}]
        rect metal1 -26.5 [expr {$y - 0.6}] 26.5 [expr {$y + 0.6}]
        set x [expr {$side * 26.1}]
        rect nsd [expr {$x - 0.25}] [expr {$block_y - 6.89}] [expr {$x + 0.25}] [expr {$block_y + 6.89}]
        rect nsc [expr {$x - 0.085}] [expr {$block_y - 6.7}] [expr {$x + 0.085}] [expr {$block_y + 6.7}]
        rect locali [expr {$x - 0.17}] [expr {$block_y - 6.71}] [expr {$x + 0.17}] [expr {$block_y + 6.71}]
        rect mcon [expr {$x - 0.085}] [expr {$block_y - 6.7}] [expr {$x + 0.085}] [expr {$block_y + 6.7}]
        rect metal1 [expr {$x - 0.4}] [expr {$block_y - 7.14}] [expr {$x + 0.4}] [expr {$block_y + 7.14}]
    }

    # Loads' vdd up to the lower rail
    via via1 0.0 [expr {$top_head - 0.95}]
    rect metal2 -0.4 [expr {$top_head - 1.25}] 0.4 $top_head
    via via2 0.0 [expr {$top_head - 0.3}]
    rect metal3 -0.4 [expr {$top_head - 0.6}] 0.4 [expr {$block_y - 5.94}]
    rect metal2 -0.4 [expr {$block_y - 7.14}] 0.4 [expr {$block_y - 5.94}]
    via via1 0.0 [expr {$block_y - 6.9}]
    via via2 0.0 [expr {$block_y - 6.2}]

    # MS1 and MS2: drains up to the gate line, gates to nbias, sources and ring to vss
    via via1 $sink_x $sink_y
    rect metal2 [expr {$sink_x - 0.2}] [expr {$sink_y - 0.13}] [expr {$sink_x + 0.2}] [expr {$sink_y + 0.7}]
    via via2 $sink_x [expr {$sink_y + 0.5}]
    rect metal3 [expr {$sink_x - 0.3}] [expr {$sink_y + 0.2}] [expr {$sink_x + 0.3}] [expr {$block_y + 0.3}]
    via via2 $sink_x $block_y
    rect metal2 24.6 [expr {$block_y - 0.14}] [expr {$sink_x + 0.185}] [expr {$block_y + 0.14}]
    via via1 24.8 $block_y h
    rect locali [expr {$sink_x - 1.9}] [expr {$sink_y - 0.2}] [expr {$sink_x - 1.25}] [expr {$sink_y + 0.2}]
    rect locali [expr {$sink_x + 1.25}] [expr {$sink_y - 0.2}] [expr {$sink_x + 1.9}] [expr {$sink_y + 0.2}]
    rect metal1 [expr {$sink_x - 1.125}] [expr {$sink_y + 1.16}] [expr {$sink_x + 1.125}] [expr {$sink_y + 1.5}]
    via via1 [expr {$sink_x + 0.8}] [expr {$sink_y + 1.3}] h
    rect metal2 [expr {$sink_x + 0.6}] [expr {$sink_y + 1.1}] [expr {$sink_x + 6.0}] [expr {$sink_y + 1.5}]
    label_port nbias metal2 [expr {$sink_x + 5.5}] [expr {$sink_y + 1.3}] 5
    rect mcon [expr {$sink_x - 1.0}] [expr {$sink_y - 1.87}] [expr {$sink_x + 1.0}] [expr {$sink_y - 1.7}]
    rect metal1 17.7 [expr {$sink_y - 1.95}] [expr {$sink_x + 1.1}] [expr {$sink_y - 1.6}]
    via via1 18.0 [expr {$sink_y - 1.75}]
    rect metal2 17.785 [expr {$sink_y - 1.88}] 18.215 [expr {$follower_y - 4.3}]

    # Supply ports
    label_port vdd metal1 -20.0 [expr {$block_y + 6.54}] 6
    label_port vss metal1 0.0 -3.7 7

    select top cell
    save la_input
    foreach cell [dict values $generated] {
        writeall force $cell
    }
} message]} {
    puts stderr "la_input layout failed: $message"
    exit 1
}

quit -noprompt
