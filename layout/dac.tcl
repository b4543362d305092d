# Offset DAC layout

# Convert um to Magic's internal 5 nm grid
proc grid {value} {
    return [expr {round($value * 200)}]
}

# Paint one box
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Drop vias centred at (x, y)
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a 0.4 um metal3 track
proc track {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Run a vertical metal2 stub
proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

# Take a source or drain pad down to a metal3 track
proc pad_to_track {x pad_bottom track_y} {
    rect metal1 [expr {$x - 0.13}] $pad_bottom [expr {$x + 0.13}] [expr {$pad_bottom + 0.32}]
    via1 $x [expr {$pad_bottom + 0.16}]
    stub $x [expr {$pad_bottom + 0.34}] [expr {$track_y - 0.19}]
    via2 $x $track_y
}

# Take a source or drain pad down to a metal1 line
proc pad_to_metal1 {x pad_bottom line_y} {
    rect metal1 [expr {$x - 0.13}] $pad_bottom [expr {$x + 0.13}] [expr {$pad_bottom + 0.32}]
    via1 $x [expr {$pad_bottom + 0.16}]
    stub $x [expr {$pad_bottom + 0.34}] [expr {$line_y - 0.18}]
    via1 $x $line_y
}

# Take a gate contact up to a metal3 track
proc gate_to_track {x gate_bottom half_width track_y} {
    set half [expr {max($half_width, 0.16)}]
    rect metal1 [expr {$x - $half}] $gate_bottom [expr {$x + $half}] [expr {$gate_bottom + 0.32}]
    via1 $x [expr {$gate_bottom + 0.16}]
    stub $x $gate_bottom [expr {$track_y + 0.19}]
    via2 $x $track_y
}

# Draw a substrate or well tap strip with its metal1 line
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.07}] [expr {$y - 0.115}] [expr {$x2 - 0.07}] [expr {$y + 0.115}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
}

# Generate each device cell once and keep its bounding box
set device_cells [dict create]

proc device_cell {device arguments} {
    global device_cells
    set key [list $device {*}$arguments]
    if {![dict exists $device_cells $key]} {
        set cell [magic::gencell_makecell sky130::$device {*}$arguments]
        pushstack $cell
        select top cell
        set bounds [box values]
        popstack
        dict set device_cells $key [list $cell $bounds]
    }
    return [dict get $device_cells $key]
}

# Place one device with its gate centre at (x, y)
proc place {device name x y args} {
    lassign [device_cell $device $args] cell bounds
    set left [expr {[grid $x] + [lindex $bounds 0]}]
    set bottom [expr {[grid $y] + [lindex $bounds 1]}]
    box values $left $bottom $left $bottom
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] placed_left placed_bottom
    set dx [expr {$left - $placed_left}]
    set dy [expr {$bottom - $placed_bottom}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

if {[catch {
    load dac -silent
    units internal
    snap internal
    puts "dac: drawing the unit array"

    # Assign the 8 x 8 core, bottom row first (bit per unit, D for the dummy)
    # Bit 0 has a single unit, so it and the core dummy sit point-symmetric about the centre.
    set core_rows {
        52545453
        45154535
        54535452
        4535D545
        54505354
        25453545
        53545154
        35454525
    }
    set pitch_x 7.5
    set pitch_y 4.4
    set slot_of_bit {5 0 4 1 3 2 2 3 1 3 0 3}
    set right_edge [expr {9 * $pitch_x}]
    set top_edge [expr {9 * $pitch_y}]

    # Place one sink bus per bit on the array's right
    foreach bit {5 4 3 2 1 0} {
        set bus_x($bit) [expr {$right_edge + 4.8 + 0.8 * (5 - $bit)}]
        set bus_low($bit) 1e9
        set bus_high($bit) -1e9
    }

    for {set row 0} {$row < 10} {incr row} {
        set y [expr {$row * $pitch_y}]
        set nbias_end -1e9
        array unset track_start
        for {set column 0} {$column < 10} {incr column} {
            set x [expr {$column * $pitch_x}]
            set bit D
            if {$row > 0 && $row < 9 && $column > 0 && $column < 9} {
                set bit [string index [lindex $core_rows [expr {$row - 1}]] [expr {$column - 1}]]
            }
            if {$bit eq "D"} {
                set name dummy_c${column}_r${row}
            } else {
                set name sink${bit}_c${column}_r${row}
            }
            place sky130_fd_pr__nfet_01v8 $name $x $y w 0.5 l 6 nf 1 guard 0

            # Tie the source to the tap line above
            rect metal1 [expr {$x - 3.43}] [expr {$y - 0.25}] [expr {$x - 3.13}] [expr {$y + 1.9}]

            if {$bit eq "D"} {
                # Tie drain and gate there too, so LVS drops the dummy
                rect metal1 [expr {$x + 3.13}] [expr {$y - 0.25}] [expr {$x + 3.43}] [expr {$y + 1.9}]
                rect metal1 [expr {$x - 0.3}] [expr {$y + 0.41}] [expr {$x + 0.3}] [expr {$y + 1.9}]
                continue
            }

            # Connect the gate to the row's nbias line
            rect metal1 [expr {$x - 0.3}] [expr {$y - 0.685}] [expr {$x + 0.3}] [expr {$y - 0.365}]
            via1 $x [expr {$y - 0.525}]
            set nbias_end $x

            # Take the drain up to the bit's track
            set track_y [expr {$y + 0.9 + 0.7 * [dict get $slot_of_bit $bit]}]
            rect metal1 [expr {$x + 3.02}] [expr {$y - 0.25}] [expr {$x + 3.28}] [expr {$y + 0.25}]
            via1 [expr {$x + 3.15}] $y
            stub [expr {$x + 3.15}] [expr {$y - 0.18}] [expr {$track_y + 0.19}]
            via2 [expr {$x + 3.15}] $track_y
            if {![info exists track_start($bit)]} {
                set track_start($bit) [expr {$x + 3.15}]
            }
        }

        # Run the row's nbias line and bit tracks
        if {$nbias_end > -1e9} {
            rect metal2 -5.6 [expr {$y - 0.7}] [expr {$nbias_end + 0.3}] [expr {$y - 0.35}]
        }
        foreach bit [array names track_start] {
            set track_y [expr {$y + 0.9 + 0.7 * [dict get $slot_of_bit $bit]}]
            track [expr {$track_start($bit) - 0.2}] [expr {$bus_x($bit) + 0.2}] $track_y
            via2 $bus_x($bit) $track_y
            set bus_low($bit) [expr {min($bus_low($bit), $track_y)}]
            set bus_high($bit) [expr {max($bus_high($bit), $track_y)}]
        }
    }

    # Lay tap rows between the unit rows and join them on the left
    for {set row -1} {$row < 10} {incr row} {
        set tap_y [expr {$row * $pitch_y + 1.9}]
        tap p -3.8 [expr {$right_edge + 3.8}] $tap_y
        rect metal1 -4.6 [expr {$tap_y - 0.15}] -3.7 [expr {$tap_y + 0.15}]
    }
    set bottom_tap_y [expr {-$pitch_y + 1.9}]
    rect metal1 -4.6 [expr {$bottom_tap_y - 0.15}] -4.0 [expr {$top_edge + 2.05}]

    # Join the nbias lines on the left
    rect metal2 -5.6 [expr {$pitch_y - 0.7}] -5.0 [expr {8 * $pitch_y - 0.35}]

    puts "dac: drawing the switch rows"

    # Build one switch row per bit beside the array
    set origin_x [expr {$right_edge + 11.0}]
    set ref_bus_x [expr {$origin_x + 9.4}]
    set vss_bus_x [expr {$origin_x + 10.2}]
    set vdd_bus_x [expr {$origin_x + 11.0}]
    set row_pitch 7.1
    set first_y 2.0

    foreach bit {0 1 2 3 4 5} {
        set y [expr {$first_y + $row_pitch * $bit}]
        set x $origin_x
        set sink_y [expr {$y - 2.3}]
        set ref_y [expr {$y - 3.0}]
        set vss_y [expr {$y - 3.7}]
        set vdd_y [expr {$y - 4.4}]
        set code_y [expr {$y + 1.3}]
        set code_bar_y [expr {$y + 2.0}]

        place sky130_fd_pr__nfet_01v8 MSI$bit $x $y w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__nfet_01v8 MSV$bit [expr {$x + 1.5}] $y w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__nfet_01v8 MIN$bit [expr {$x + 3.0}] $y w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__pfet_01v8 MIP$bit [expr {$x + 5.5}] $y w 1 l 0.15 nf 1 guard 0 topc 1 botc 0

        # Tap the substrate and the well
        tap p [expr {$x - 0.6}] [expr {$x + 3.5}] [expr {$y - 1.3}]
        tap n [expr {$x + 4.9}] [expr {$x + 6.6}] [expr {$y - 1.3}]
        via1 [expr {$x + 0.75}] [expr {$y - 1.3}]
        stub [expr {$x + 0.75}] [expr {$y - 1.12}] [expr {$vss_y - 0.19}]
        via2 [expr {$x + 0.75}] $vss_y
        via1 [expr {$x + 6.2}] [expr {$y - 1.3}]
        stub [expr {$x + 6.2}] [expr {$y - 1.12}] [expr {$vdd_y - 0.19}]
        via2 [expr {$x + 6.2}] $vdd_y

        # Bring the sink node from its bus on metal1
        pad_to_metal1 [expr {$x + 0.22}] [expr {$y - 0.655}] $sink_y
        pad_to_metal1 [expr {$x + 1.28}] [expr {$y - 0.655}] $sink_y
        rect metal1 [expr {$bus_x($bit) - 0.2}] [expr {$sink_y - 0.2}] [expr {$x + 1.48}] [expr {$sink_y + 0.2}]
        via1 $bus_x($bit) $sink_y
        set bus_low($bit) [expr {min($bus_low($bit), $sink_y)}]
        set bus_high($bit) [expr {max($bus_high($bit), $sink_y)}]

        # Connect sources and drains
        pad_to_track [expr {$x - 0.22}] [expr {$y - 0.655}] $ref_y
        pad_to_track [expr {$x + 1.72}] [expr {$y - 0.655}] $vdd_y
        pad_to_track [expr {$x + 2.78}] [expr {$y - 0.405}] $vss_y
        pad_to_track [expr {$x + 3.22}] [expr {$y - 0.405}] $sink_y
        pad_to_track [expr {$x + 5.28}] [expr {$y - 0.68}] $sink_y
        pad_to_track [expr {$x + 5.72}] [expr {$y - 0.68}] $vdd_y

        # Connect the gates
        gate_to_track $x [expr {$y + 0.505}] 0.145 $code_y
        gate_to_track [expr {$x + 1.5}] [expr {$y + 0.505}] 0.145 $code_bar_y
        gate_to_track [expr {$x + 3.0}] [expr {$y + 0.255}] 0.145 $code_y
        gate_to_track [expr {$x + 5.5}] [expr {$y + 0.525}] 0.145 $code_y

        # Lift the inverter output to the MSV gate track
        stub [expr {$x + 4.25}] [expr {$sink_y - 0.19}] [expr {$code_bar_y + 0.19}]
        via2 [expr {$x + 4.25}] $sink_y
        via2 [expr {$x + 4.25}] $code_bar_y

        # Run the row's tracks to the buses
        track [expr {$x + 3.02}] [expr {$x + 5.48}] $sink_y
        track [expr {$x - 0.42}] [expr {$ref_bus_x + 0.2}] $ref_y
        track [expr {$x + 0.55}] [expr {$vss_bus_x + 0.2}] $vss_y
        track [expr {$x + 1.52}] [expr {$vdd_bus_x + 0.2}] $vdd_y
        track [expr {$x - 0.2}] [expr {$x + 5.7}] $code_y
        track [expr {$x + 1.3}] [expr {$x + 4.45}] $code_bar_y
        via2 $ref_bus_x $ref_y
        via2 $vss_bus_x $vss_y
        via2 $vdd_bus_x $vdd_y
        set code_track($bit) [list [expr {$x + 1.0}] $code_y]
    }

    # Draw the sink buses
    foreach bit {5 4 3 2 1 0} {
        rect metal2 [expr {$bus_x($bit) - 0.2}] [expr {$bus_low($bit) - 0.25}] \
            [expr {$bus_x($bit) + 0.2}] [expr {$bus_high($bit) + 0.25}]
    }

    puts "dac: drawing the source MS"

    # Place MS between two dummies
    set y [expr {$first_y + $row_pitch * 6}]
    set x $origin_x
    set ref_y [expr {$y - 3.0}]
    set vss_y [expr {$y - 3.7}]
    set vdd_y [expr {$y - 4.4}]
    set pbias_y [expr {$y + 1.6}]
    set tie_y [expr {$y + 2.3}]
    place sky130_fd_pr__pfet_01v8 MS_dummy_left [expr {$x + 4.5}] $y w 1.68 l 0.5 nf 1 guard 0 topc 1 botc 0
    place sky130_fd_pr__pfet_01v8 MS [expr {$x + 6.0}] $y w 1.68 l 0.5 nf 1 guard 0 topc 1 botc 0
    place sky130_fd_pr__pfet_01v8 MS_dummy_right [expr {$x + 7.5}] $y w 1.68 l 0.5 nf 1 guard 0 topc 1 botc 0
    tap n [expr {$x + 4.2}] [expr {$x + 8.6}] [expr {$y - 1.75}]
    rect metal1 [expr {$x + 8.0}] [expr {$y - 1.9}] [expr {$x + 8.6}] [expr {$y - 1.6}]
    via1 [expr {$x + 8.35}] [expr {$y - 1.75}]
    stub [expr {$x + 8.35}] [expr {$y - 1.57}] [expr {$vdd_y - 0.19}]
    via2 [expr {$x + 8.35}] $vdd_y

    foreach offset {4.105 4.895 7.105 7.895} {
        pad_to_track [expr {$x + $offset}] [expr {$y - 1.02}] $vss_y
    }
    pad_to_track [expr {$x + 5.605}] [expr {$y - 1.02}] $vdd_y
    pad_to_track [expr {$x + 6.395}] [expr {$y - 1.02}] $ref_y
    gate_to_track [expr {$x + 6.0}] [expr {$y + 0.865}] 0.23 $pbias_y
    gate_to_track [expr {$x + 4.5}] [expr {$y + 0.865}] 0.23 $tie_y
    gate_to_track [expr {$x + 7.5}] [expr {$y + 0.865}] 0.23 $tie_y

    track [expr {$x + 6.2}] [expr {$ref_bus_x + 0.2}] $ref_y
    track [expr {$x + 3.9}] [expr {$vss_bus_x + 0.2}] $vss_y
    track [expr {$x + 5.4}] [expr {$vdd_bus_x + 0.2}] $vdd_y
    track [expr {$x + 5.8}] [expr {$x + 12.0}] $pbias_y
    track [expr {$x + 4.3}] [expr {$vss_bus_x + 0.2}] $tie_y
    via2 $ref_bus_x $ref_y
    via2 $vss_bus_x $vss_y
    via2 $vdd_bus_x $vdd_y
    via2 $vss_bus_x $tie_y

    # Cover the inverter p-devices and MS with one n-well
    rect nwell [expr {$x + 4.0}] [expr {$first_y - 2.0}] [expr {$x + 8.8}] [expr {$y + 1.6}]

    # Draw the reference and supply buses
    set top_y [expr {$tie_y + 0.25}]
    rect metal2 [expr {$ref_bus_x - 0.2}] [expr {$first_y - 3.25}] [expr {$ref_bus_x + 0.2}] [expr {$ref_y + 0.25}]
    rect metal2 [expr {$vss_bus_x - 0.2}] [expr {$bottom_tap_y - 0.25}] [expr {$vss_bus_x + 0.2}] $top_y
    rect metal2 [expr {$vdd_bus_x - 0.2}] [expr {$first_y - 4.65}] [expr {$vdd_bus_x + 0.2}] [expr {$vdd_y + 0.25}]

    # Join the array ground to the switch rows along the bottom tap line
    rect metal1 [expr {$right_edge + 3.6}] [expr {$bottom_tap_y - 0.15}] [expr {$vss_bus_x + 0.2}] [expr {$bottom_tap_y + 0.15}]
    via1 $vss_bus_x $bottom_tap_y

    # Label the ports in the order of the schematic
    foreach bit {5 4 3 2 1 0} {
        lassign $code_track($bit) label_x label_y
        port_label code$bit metal3 $label_x [expr {$label_y - 0.2}] [expr {$label_x + 0.4}] [expr {$label_y + 0.2}]
    }
    port_label ref_in metal2 [expr {$ref_bus_x - 0.2}] [expr {$first_y - 3.2}] [expr {$ref_bus_x + 0.2}] [expr {$first_y - 2.8}]
    port_label nbias metal2 -5.6 [expr {$pitch_y}] -5.0 [expr {$pitch_y + 0.4}]
    port_label pbias metal3 [expr {$x + 11.4}] [expr {$pbias_y - 0.2}] [expr {$x + 11.8}] [expr {$pbias_y + 0.2}]
    port_label vdd metal2 [expr {$vdd_bus_x - 0.2}] [expr {$first_y - 4.6}] [expr {$vdd_bus_x + 0.2}] [expr {$first_y - 4.2}]
    port_label vss metal2 [expr {$vss_bus_x - 0.2}] [expr {$bottom_tap_y - 0.2}] [expr {$vss_bus_x + 0.2}] [expr {$bottom_tap_y + 0.2}]

    # Write the cell and its devices
    set cells [cellname list children dac]
    puts "dac: writing dac and [llength $cells] device cells"
    save dac
    writeall force {*}$cells
} message]} {
    puts stderr "dac: $message"
    exit 1
}
quit -noprompt
