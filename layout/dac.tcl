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

    # Assign the 8 x 17 core, bottom row first: a bit per sink unit, R for the
    # reference diode, F for the feeders of MSD, D for the dummy
    # Every group sits point-symmetric about the centre. Bit 0 has a single
    # unit, so it and the core dummy sit opposite each other.
    set core_rows {
        5RF4R5F3R2F5R4FR5
        5F4R3F5R2R5FR4F5R
        F5R4F5R1R5R4F3R5F
        5FR4R5FDR3F5R4RF5
        5FR4R5F3R0F5R4RF5
        F5R3F4R5R1R5F4R5F
        R5F4RF5R2R5F3R4F5
        5RF4R5F2R3F5R4FR5
    }
    set columns 19
    set rows 10
    set pitch_x 7.5
    set pitch_y 5.1
    set slot_of_group {5 0 4 1 3 2 F 3 2 4 1 4 0 4}
    set right_edge [expr {($columns - 1) * $pitch_x}]
    set top_edge [expr {($rows - 1) * $pitch_y}]

    # Place one drain bus per sink bit and one for the feeders on the array's right
    foreach group {5 4 3 2 1 0 F} offset {0 1 2 3 4 5 6} {
        set bus_x($group) [expr {$right_edge + 4.8 + 0.8 * $offset}]
        set bus_low($group) 1e9
        set bus_high($group) -1e9
    }

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set line_end -1e9
        array unset track_start
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set group D
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set group [string index [lindex $core_rows [expr {$row - 1}]] [expr {$column - 1}]]
            }
            switch -- $group {
                D { set name dummy_c${column}_r${row} }
                R { set name ref_c${column}_r${row} }
                F { set name feed_c${column}_r${row} }
                default { set name sink${group}_c${column}_r${row} }
            }
            place sky130_fd_pr__nfet_01v8 $name $x $y w 0.5 l 6 nf 1 guard 0

            # Tie the source to the tap line above
            rect metal1 [expr {$x - 3.43}] [expr {$y - 0.25}] [expr {$x - 3.13}] [expr {$y + 1.9}]

            if {$group eq "D"} {
                # Tie drain and gate there too, so LVS drops the dummy
                rect metal1 [expr {$x + 3.13}] [expr {$y - 0.25}] [expr {$x + 3.43}] [expr {$y + 1.9}]
                rect metal1 [expr {$x - 0.3}] [expr {$y + 0.41}] [expr {$x + 0.3}] [expr {$y + 1.9}]
                continue
            }

            # Connect the gate to the row's unit line
            rect metal1 [expr {$x - 0.3}] [expr {$y - 0.685}] [expr {$x + 0.3}] [expr {$y - 0.365}]
            via1 $x [expr {$y - 0.525}]
            set line_end [expr {max($line_end, $x + 0.3)}]
            rect metal1 [expr {$x + 3.02}] [expr {$y - 0.25}] [expr {$x + 3.28}] [expr {$y + 0.25}]
            via1 [expr {$x + 3.15}] $y

            # Drop a reference diode's drain onto the unit line below it
            if {$group eq "R"} {
                stub [expr {$x + 3.15}] [expr {$y - 0.7}] [expr {$y + 0.18}]
                set line_end [expr {max($line_end, $x + 3.29)}]
                continue
            }

            # Take the drain up to the group's track
            set track_y [expr {$y + 0.9 + 0.7 * [dict get $slot_of_group $group]}]
            stub [expr {$x + 3.15}] [expr {$y - 0.18}] [expr {$track_y + 0.19}]
            via2 [expr {$x + 3.15}] $track_y
            if {![info exists track_start($group)]} {
                set track_start($group) [expr {$x + 3.15}]
            }
        }

        # Run the row's unit line and drain tracks
        if {$line_end > -1e9} {
            rect metal2 -5.6 [expr {$y - 0.7}] $line_end [expr {$y - 0.35}]
        }
        foreach group [array names track_start] {
            set track_y [expr {$y + 0.9 + 0.7 * [dict get $slot_of_group $group]}]
            track [expr {$track_start($group) - 0.2}] [expr {$bus_x($group) + 0.2}] $track_y
            via2 $bus_x($group) $track_y
            set bus_low($group) [expr {min($bus_low($group), $track_y)}]
            set bus_high($group) [expr {max($bus_high($group), $track_y)}]
        }
    }

    # Lay tap rows between the unit rows and join them on the left
    for {set row -1} {$row < $rows} {incr row} {
        set tap_y [expr {$row * $pitch_y + 1.9}]
        tap p -3.8 [expr {$right_edge + 3.8}] $tap_y
        rect metal1 -4.6 [expr {$tap_y - 0.15}] -3.7 [expr {$tap_y + 0.15}]
    }
    set bottom_tap_y [expr {-$pitch_y + 1.9}]
    rect metal1 -4.6 [expr {$bottom_tap_y - 0.15}] -4.0 [expr {$top_edge + 2.05}]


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

    # Draw the drain buses
    foreach group {5 4 3 2 1 0} {
        rect metal2 [expr {$bus_x($group) - 0.2}] [expr {$bus_low($group) - 0.25}] \
            [expr {$bus_x($group) + 0.2}] [expr {$bus_high($group) + 0.25}]
    }

    # Cover the inverter p-devices with one n-well
    set x $origin_x
    set top_switch_y [expr {$first_y + $row_pitch * 5}]
    rect nwell [expr {$x + 4.0}] [expr {$first_y - 2.0}] [expr {$x + 8.8}] [expr {$top_switch_y + 0.9}]

    puts "dac: drawing the PMOS row"

    # Place MSD and MS as ABBAABBA between dummies
    # Every PMOS dummy has its terminals on vdd.
    set y [expr {$top_edge + 6.5}]
    set ref_y [expr {$y - 3.0}]
    set msd_y [expr {$y - 3.7}]
    set vdd_y [expr {$y - 4.4}]
    set gate_y [expr {$y + 2.5}]
    set tie_y [expr {$y + 3.9}]
    set mirror_x [expr {$right_edge - 27.3}]
    set mirror_names {dummy_left msd_a ms_a ms_b msd_b msd_c ms_c ms_d msd_d dummy_middle}
    foreach name $mirror_names index {0 1 2 3 4 5 6 7 8 9} {
        set device_x [expr {$mirror_x + 3.2 * $index}]
        place sky130_fd_pr__pfet_01v8 $name $device_x $y w 3.36 l 2 nf 1 guard 0 topc 1 botc 0
        set source_x [expr {$device_x - 1.145}]
        set drain_x [expr {$device_x + 1.145}]
        pad_to_track $source_x [expr {$y - 1.86}] $vdd_y
        switch -glob -- $name {
            dummy* {
                pad_to_track $drain_x [expr {$y - 1.86}] $vdd_y
                gate_to_track $device_x [expr {$y + 1.705}] 0.98 $tie_y
            }
            ms_* {
                pad_to_track $drain_x [expr {$y - 1.86}] $ref_y
                gate_to_track $device_x [expr {$y + 1.705}] 0.98 $gate_y
            }
            msd_* {
                # Join drain and gate in metal1 to make the diode
                pad_to_track $drain_x [expr {$y - 1.86}] $msd_y
                rect metal1 [expr {$device_x + 1.03}] [expr {$y + 1.44}] [expr {$device_x + 1.26}] [expr {$y + 1.935}]
                rect metal1 [expr {$device_x + 0.98}] [expr {$y + 1.705}] [expr {$device_x + 1.26}] [expr {$y + 1.935}]
                gate_to_track $device_x [expr {$y + 1.705}] 0.98 $gate_y
            }
        }
    }
    set mirror_right [expr {$mirror_x + 3.2 * 9}]

    set reference_right [expr {$mirror_right + 2.0}]

    # Tap the n-well and cover the row
    tap n [expr {$mirror_x - 1.6}] [expr {$reference_right + 1.0}] [expr {$y - 2.6}]
    via1 [expr {$reference_right + 0.6}] [expr {$y - 2.6}]
    stub [expr {$reference_right + 0.6}] [expr {$y - 2.42}] [expr {$vdd_y - 0.19}]
    via2 [expr {$reference_right + 0.6}] $vdd_y
    rect nwell [expr {$mirror_x - 1.9}] [expr {$y - 3.05}] [expr {$reference_right + 1.3}] [expr {$y + 2.3}]

    # Run the row's tracks
    track [expr {$mirror_x + 3.2 - 0.2}] [expr {$mirror_x + 3.2 * 8 + 0.2}] $gate_y
    track [expr {$mirror_x - 1.345}] [expr {$vdd_bus_x + 0.2}] $tie_y
    track [expr {$mirror_x + 3.2 * 2 + 1.145 - 0.2}] [expr {$ref_bus_x + 0.2}] $ref_y
    track [expr {$mirror_x + 3.2 + 1.145 - 0.2}] [expr {$bus_x(F) + 0.2}] $msd_y
    track [expr {$mirror_x - 1.345}] [expr {$vdd_bus_x + 0.2}] $vdd_y
    via2 $ref_bus_x $ref_y
    via2 $vdd_bus_x $vdd_y
    via2 $vdd_bus_x $tie_y
    via2 $bus_x(F) $msd_y

    # Draw the feeder bus up to the msd track, and join the unit lines on the left
    rect metal2 [expr {$bus_x(F) - 0.2}] [expr {$bus_low(F) - 0.25}] [expr {$bus_x(F) + 0.2}] [expr {$msd_y + 0.25}]
    rect metal2 -5.6 [expr {$pitch_y - 0.7}] -5.0 [expr {$top_edge - $pitch_y - 0.35}]

    # Draw the reference and supply buses
    rect metal2 [expr {$ref_bus_x - 0.2}] [expr {$first_y - 3.25}] [expr {$ref_bus_x + 0.2}] [expr {$ref_y + 0.25}]
    rect metal2 [expr {$vss_bus_x - 0.2}] [expr {$bottom_tap_y - 0.25}] [expr {$vss_bus_x + 0.2}] [expr {$top_switch_y - 3.45}]
    rect metal2 [expr {$vdd_bus_x - 0.2}] [expr {$first_y - 4.65}] [expr {$vdd_bus_x + 0.2}] [expr {$tie_y + 0.25}]

    # Join the array ground to the switch rows along the bottom tap line
    rect metal1 [expr {$right_edge + 3.6}] [expr {$bottom_tap_y - 0.15}] [expr {$vss_bus_x + 0.2}] [expr {$bottom_tap_y + 0.15}]
    via1 $vss_bus_x $bottom_tap_y

    # Label the ports in the order of the schematic
    foreach bit {5 4 3 2 1 0} {
        lassign $code_track($bit) label_x label_y
        port_label code$bit metal3 $label_x [expr {$label_y - 0.2}] [expr {$label_x + 0.4}] [expr {$label_y + 0.2}]
    }
    port_label ref_in metal2 [expr {$ref_bus_x - 0.2}] [expr {$first_y - 3.2}] [expr {$ref_bus_x + 0.2}] [expr {$first_y - 2.8}]
    port_label unit metal2 -5.6 [expr {$pitch_y}] -5.0 [expr {$pitch_y + 0.4}]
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
