# tia_pair layout

# Convert um to internal units (5 nm)
proc u {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Place a kit device with its origin at x y
proc place {name x y device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {[u $x] - ($urx - $llx) / 2}] [expr {[u $y] - ($ury - $lly) / 2}]
    select clear
}

# Contacts centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Strap a tap strip to metal1 over x1 y1 x2 y2
proc strap {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.045}] [expr {$y1 - 0.06}] [expr {$x2 + 0.045}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# Draw a tap ring 0.17 um wide inside the outer box
proc tap_ring {diff contact x1 y1 x2 y2} {
    set width 0.17
    set inset 0.48
    foreach layer [list $diff locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] [expr {$y1 + $width}]
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - $width}] [expr {$x2 - $inset}] $y2
    rect $contact $x1 [expr {$y1 + $inset}] [expr {$x1 + $width}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - $width}] [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
}

proc port_label {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Draw an isolated p-well for an nfet at x y: nwell ring with its tap, p-well inside
proc isolated_well {x y inner_x inner_y} {
    set outer_x [expr {$inner_x + 1.53}]
    set outer_y [expr {$inner_y + 1.53}]
    rect nwell [expr {$x - $outer_x}] [expr {$y - $outer_y}] [expr {$x + $outer_x}] [expr {$y - $inner_y}]
    rect nwell [expr {$x - $outer_x}] [expr {$y + $inner_y}] [expr {$x + $outer_x}] [expr {$y + $outer_y}]
    rect nwell [expr {$x - $outer_x}] [expr {$y - $outer_y}] [expr {$x - $inner_x}] [expr {$y + $outer_y}]
    rect nwell [expr {$x + $inner_x}] [expr {$y - $outer_y}] [expr {$x + $outer_x}] [expr {$y + $outer_y}]
    rect pwell [expr {$x - $inner_x}] [expr {$y - $inner_y}] [expr {$x + $inner_x}] [expr {$y + $inner_y}]
    set tap_x [expr {$inner_x + 0.85}]
    set tap_y [expr {$inner_y + 0.85}]
    tap_ring nsubdiff nsubdiffcont [expr {$x - $tap_x}] [expr {$y - $tap_y}] [expr {$x + $tap_x}] [expr {$y + $tap_y}]
}

# Draw the deep n-well so that the ring overlaps its edge 0.45 um outside and 1.08 um inside
proc deep_nwell {x y inner_x inner_y} {
    set edge_x [expr {$inner_x + 1.08}]
    set edge_y [expr {$inner_y + 1.08}]
    rect dnwell [expr {$x - $edge_x}] [expr {$y - $edge_y}] [expr {$x + $edge_x}] [expr {$y + $edge_y}]
}

if {[catch {

units internal
snap internal
cellname rename (UNNAMED) tia_pair

# Unit roles along both transistor rows: 16 main, 4 replica, dummies at the ends
set replica_slots {3 8 13 18}
set last_slot 21
proc slot_role {slot} {
    global replica_slots last_slot
    if {$slot == 0 || $slot == $last_slot} { return dummy }
    if {[lsearch $replica_slots $slot] >= 0} { return replica }
    return main
}

puts "tia_pair: NMOS row"

# NMOS row: M1 and M1R in units of four 2.5 um fingers, sources shared between units
set nmos_pitch 1.96
set main_count 0
set replica_count 0
set dummy_count 0
for {set slot 0} {$slot <= $last_slot} {incr slot} {
    set x [expr {($slot - 10.5) * $nmos_pitch}]
    set role [slot_role $slot]
    switch $role {
        main { set name [format m1_u%02d $main_count]; incr main_count }
        replica { set name m1r_u$replica_count; incr replica_count }
        dummy { set name m1_dummy$dummy_count; incr dummy_count }
    }
    place $name $x 0 sky130_fd_pr__nfet_01v8_lvt w 2.5 l 0.2 nf 4 guard 0

    # Join the four gates by a poly bar over the top contacts
    rect poly [expr {$x - 0.835}] 1.36 [expr {$x + 0.835}] 1.69
    rect metal1 [expr {$x - 0.88}] 1.41 [expr {$x + 0.88}] 1.64
    rect metal1 [expr {$x - 0.88}] -1.64 [expr {$x + 0.88}] -1.41

    # Drop sources on the vss track, drains on out or ref_out
    foreach offset {-0.98 0 0.98} { via1 [expr {$x + $offset}] -0.95 }
    foreach offset {-0.49 0.49} {
        switch $role {
            main { via1 [expr {$x + $offset}] -0.25 }
            replica { via1 [expr {$x + $offset}] 0.45 }
            dummy { via1 [expr {$x + $offset}] -0.95 }
        }
    }

    # Take main gates up to in, replica gates down to ref_in
    switch $role {
        main {
            rect metal1 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] 2.86
            via1 $x 2.7
        }
        replica {
            rect metal1 [expr {$x - 0.15}] -2.86 [expr {$x + 0.15}] -1.5
            via1 $x -2.7
        }
        dummy {
            if {$slot == 0} {
                rect metal1 -22.26 1.41 [expr {$x + 0.88}] 1.64
            } else {
                rect metal1 [expr {$x - 0.88}] 1.41 22.26 1.64
            }
        }
    }
}

# Tie the NMOS row's substrate ring to vss
rect pwell -22.4 -2.3 22.4 2.3
tap_ring psubdiff psubdiffcont -22.215 -2.12 22.215 2.12
strap -22.215 -1.5 -22.045 1.5
strap 22.045 -1.5 22.215 1.5
via1 -22.13 -0.95
via1 22.13 -0.95

# Run the NMOS tracks and gate buses, with vss between out and ref_in
rect metal2 -35.0 -1.15 58.0 -0.75
rect metal2 -30.4 -0.45 19.3 -0.05
rect metal2 -21.0 0.25 15.5 0.65
rect metal2 -19.2 2.5 19.2 2.9
rect metal2 -15.3 -2.9 55.6 -2.5

puts "tia_pair: PMOS row"

# PMOS row: MB and MBR in units of four 2 um fingers
set pmos_y 7.0
set pmos_pitch 3.16
set main_count 0
set replica_count 0
set dummy_count 0
rect nwell -35.595 [expr {$pmos_y - 2.095}] 35.595 [expr {$pmos_y + 2.095}]
for {set slot 0} {$slot <= $last_slot} {incr slot} {
    set x [expr {($slot - 10.5) * $pmos_pitch}]
    set role [slot_role $slot]
    switch $role {
        main { set name [format mb_u%02d $main_count]; incr main_count }
        replica { set name mbr_u$replica_count; incr replica_count }
        dummy { set name mb_dummy$dummy_count; incr dummy_count }
    }
    place $name $x $pmos_y sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 4 guard 0

    # Drop sources on vdd, drains on out or ref_out
    foreach offset {-1.58 0 1.58} { via1 [expr {$x + $offset}] [expr {$pmos_y - 0.675}] }
    foreach offset {-0.79 0.79} {
        switch $role {
            main { via1 [expr {$x + $offset}] $pmos_y }
            replica { via1 [expr {$x + $offset}] [expr {$pmos_y + 0.675}] }
            dummy { via1 [expr {$x + $offset}] [expr {$pmos_y - 0.675}] }
        }
    }

    # Tie each dummy's gates to the vdd ring
    if {$slot == 0} {
        rect metal1 -35.46 [expr {$pmos_y + 1.205}] [expr {$x + 1.415}] [expr {$pmos_y + 1.435}]
    } elseif {$slot == $last_slot} {
        rect metal1 [expr {$x - 1.415}] [expr {$pmos_y + 1.205}] 35.46 [expr {$pmos_y + 1.435}]
    }
}

# Join the active PMOS gates on one pbias bar
set pbias_x1 [expr {-9.5 * $pmos_pitch - 1.415}]
set pbias_x2 [expr {9.5 * $pmos_pitch + 1.415}]
rect metal1 $pbias_x1 [expr {$pmos_y + 1.205}] $pbias_x2 [expr {$pmos_y + 1.435}]

# Tie the n-well ring to vdd
tap_ring nsubdiff nsubdiffcont -35.415 [expr {$pmos_y - 1.915}] 35.415 [expr {$pmos_y + 1.915}]
strap -35.415 [expr {$pmos_y - 1.3}] -35.245 [expr {$pmos_y + 1.3}]
strap 35.245 [expr {$pmos_y - 1.3}] 35.415 [expr {$pmos_y + 1.3}]
via1 -35.33 [expr {$pmos_y - 0.675}]
via1 35.33 [expr {$pmos_y - 0.675}]

# Run the PMOS tracks
rect metal2 -35.5 [expr {$pmos_y - 0.85}] 35.5 [expr {$pmos_y - 0.5}]
rect metal2 -32.0 [expr {$pmos_y - 0.175}] 32.0 [expr {$pmos_y + 0.175}]
rect metal2 -25.6 [expr {$pmos_y + 0.5}] 25.6 [expr {$pmos_y + 0.85}]

# Join the rows' out and ref_out tracks
foreach x {-15.5 -3 3 15.5} {
    rect metal3 [expr {$x - 0.2}] -0.45 [expr {$x + 0.2}] [expr {$pmos_y + 0.2}]
    via2 $x -0.25
    via2 $x $pmos_y
}
foreach x {-6.6 6.6} {
    rect metal3 [expr {$x - 0.2}] 0.25 [expr {$x + 0.2}] [expr {$pmos_y + 0.85}]
    via2 $x 0.45
    via2 $x [expr {$pmos_y + 0.675}]
}

puts "tia_pair: loads and capacitors"

# ML and MLR: isolated p-wells side by side, same orientation
set load_y 16.6
set ml_x 8.2
set mlr_x -9.0
set ml_inner_x 6.205
set mlr_inner_x 2.365
set load_inner_y 1.8
isolated_well $ml_x $load_y $ml_inner_x $load_inner_y
isolated_well $mlr_x $load_y $mlr_inner_x $load_inner_y
deep_nwell $ml_x $load_y $ml_inner_x $load_inner_y
deep_nwell $mlr_x $load_y $mlr_inner_x $load_inner_y
place ml $ml_x $load_y sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 16 guard 1
place mlr $mlr_x $load_y sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 4 guard 1

# Wire each load: sources and body on the low track, drains on vdd, gates on a bar
foreach {x fingers ring} [list $ml_x 16 5.69 $mlr_x 4 1.85] {
    set half [expr {$fingers / 2}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$x + ($strip - $half) * 0.64}]
        if {$strip % 2 == 0} {
            via1 $strip_x [expr {$load_y - 0.29}]
        } else {
            via1 $strip_x [expr {$load_y + 0.29}]
        }
    }
    set edge [expr {$half * 0.64}]
    rect locali [expr {$x - $ring}] [expr {$load_y - 0.3}] [expr {$x - $edge}] [expr {$load_y + 0.3}]
    rect locali [expr {$x + $edge}] [expr {$load_y - 0.3}] [expr {$x + $ring}] [expr {$load_y + 0.3}]
    set bar [expr {($half - 0.5) * 0.64 + 0.155}]
    rect metal1 [expr {$x - $bar}] [expr {$load_y + 0.66}] [expr {$x + $bar}] [expr {$load_y + 1.0}]
    rect metal1 [expr {$x - $bar}] [expr {$load_y - 0.89}] [expr {$x + $bar}] [expr {$load_y - 0.66}]
}

# Run the load tracks out to the n-well ring taps and the capacitors
rect metal2 2.8 [expr {$load_y - 0.44}] 16.3 [expr {$load_y - 0.14}]
rect metal2 2.8 [expr {$load_y + 0.14}] 15.35 [expr {$load_y + 0.44}]
rect metal2 -13.3 [expr {$load_y - 0.44}] -7.5 [expr {$load_y - 0.14}]
rect metal2 -12.35 [expr {$load_y + 0.14}] -7.5 [expr {$load_y + 0.44}]
strap 15.085 [expr {$load_y + 0.1}] 15.255 [expr {$load_y + 0.48}]
via1 15.17 [expr {$load_y + 0.29}]
strap -12.215 [expr {$load_y + 0.1}] -12.045 [expr {$load_y + 0.48}]
via1 -12.13 [expr {$load_y + 0.29}]

# Take the loads' out, ref_out and vdd down to the PMOS tracks
foreach x {5 11.5} {
    rect metal3 [expr {$x - 0.2}] [expr {$pmos_y - 0.2}] [expr {$x + 0.2}] [expr {$load_y - 0.1}]
    via2 $x $pmos_y
    via2 $x [expr {$load_y - 0.29}]
}
rect metal3 -8.56 [expr {$pmos_y + 0.5}] -8.16 [expr {$load_y - 0.1}]
via2 -8.36 [expr {$pmos_y + 0.675}]
via2 -8.36 [expr {$load_y - 0.29}]
foreach x {8.5 -10.2} {
    rect metal3 [expr {$x - 0.2}] [expr {$pmos_y - 0.85}] [expr {$x + 0.2}] [expr {$load_y + 0.44}]
    via2 $x [expr {$pmos_y - 0.675}]
    via2 $x [expr {$load_y + 0.29}]
}

# C_X beside ML: bottom plate to out, top plate to inductor_gate
set cx_x 20.6
place cx $cx_x $load_y sky130_fd_pr__cap_mim_m3_1 w 6 l 6
via2 16.09 [expr {$load_y - 0.29}]
rect metal3 15.9 [expr {$load_y - 0.5}] 16.7 [expr {$load_y - 0.08}]
rect metal3 14.9 [expr {$load_y + 0.55}] 15.45 [expr {$load_y + 1.55}]
via2 15.09 [expr {$load_y + 0.83}]
via3 15.2 [expr {$load_y + 1.31}]
rect metal4 15.0 [expr {$load_y + 1.14}] 17.2 [expr {$load_y + 1.48}]

# C_XR beside MLR: bottom plate to ref_out, top plate to replica_gate
set cxr_x -16.2
place cxr $cxr_x $load_y sky130_fd_pr__cap_mim_m3_1 w 3 l 3
via2 -13.06 [expr {$load_y - 0.29}]
rect metal3 -13.8 [expr {$load_y - 0.5}] -12.85 [expr {$load_y - 0.08}]
rect metal4 -17.2 [expr {$load_y + 1.2}] -16.6 [expr {$load_y + 3.35}]
rect metal3 -17.2 [expr {$load_y + 2.9}] -16.6 [expr {$load_y + 4.75}]
via3 -16.9 [expr {$load_y + 3.15}]
via2 -16.9 [expr {$load_y + 4.5}]

# inductor_gate: ML gate bar, C_X and the far end of R_G
set gate_wire_y1 [expr {$load_y + 0.63}]
set gate_wire_y2 [expr {$load_y + 1.03}]
via1 12.83 [expr {$load_y + 0.83}]
rect metal2 12.6 $gate_wire_y1 39.03 $gate_wire_y2

# replica_gate: MLR gate bar, C_XR and the far end of R_GR
set replica_wire_y1 [expr {$load_y + 4.3}]
set replica_wire_y2 [expr {$load_y + 4.7}]
rect metal2 -17.25 $replica_wire_y1 54.8 $replica_wire_y2
rect metal2 -9.2 [expr {$load_y + 0.63}] -8.8 $replica_wire_y2
via1 -9.0 [expr {$load_y + 0.83}]

puts "tia_pair: resistors and C_D"

# R_G and R_GR: one array of 25 um strips, dummies at both ends
set array_x 38.0
set array_y 6.8
set strip_pitch 0.83
set strip_top [expr {$array_y + 12.42}]
set strip_bottom [expr {$array_y - 12.42}]
set strip_names {rg_dummy0 rg_u3 rg_u2 rg_u1 rg_u0}
for {set index 0} {$index < 16} {incr index} { lappend strip_names [format rgr_u%02d $index] }
lappend strip_names rg_dummy1
set index 0
foreach name $strip_names {
    set x [expr {$array_x + $index * $strip_pitch}]
    place $name $x $array_y sky130_fd_pr__res_high_po_0p35 l 25 guard 0
    incr index
}

# Join the strips in series on metal1: R_G leftwards from vb, R_GR rightwards
foreach {first top} {1 0 2 1 3 0 4 1} {
    set x [expr {$array_x + $first * $strip_pitch}]
    if {$top} {
        rect metal1 $x [expr {$strip_top + 0.9}] [expr {$x + $strip_pitch}] [expr {$strip_top + 1.3}]
    } else {
        rect metal1 $x [expr {$strip_bottom - 1.3}] [expr {$x + $strip_pitch}] [expr {$strip_bottom - 0.9}]
    }
}
for {set first 5} {$first < 20} {incr first} {
    set x [expr {$array_x + $first * $strip_pitch}]
    if {$first % 2 == 0} {
        rect metal1 $x [expr {$strip_top + 0.9}] [expr {$x + $strip_pitch}] [expr {$strip_top + 1.3}]
    } else {
        rect metal1 $x [expr {$strip_bottom - 1.3}] [expr {$x + $strip_pitch}] [expr {$strip_bottom - 0.9}]
    }
}

# Take inductor_gate and replica_gate from the array's free ends
set rg_end_x [expr {$array_x + $strip_pitch}]
via1 $rg_end_x [expr {$strip_top + 0.23}]
rect metal2 [expr {$rg_end_x - 0.2}] $gate_wire_y1 [expr {$rg_end_x + 0.2}] [expr {$strip_top + 0.36}]
via1 [expr {$array_x + 20 * $strip_pitch}] [expr {$load_y + 4.5}]

# Tie each dummy strip's ends together and to vss
foreach {x wire_x1 wire_x2} [list $array_x 37.48 37.93 [expr {$array_x + 21 * $strip_pitch}] 55.5 55.9] {
    rect metal1 $wire_x1 [expr {$strip_bottom - 2.0}] $wire_x2 [expr {$strip_top + 2.0}]
    via1 [expr {($wire_x1 + $wire_x2) / 2}] -0.95
}

# R_F, R_F2 and their replicas side by side between two dummy strips, top heads level:
# R_F beside R_FR, and R_F with R_F2 centred where R_FR with R_FR2 is
set head_top -1.3
set rf_length 12.7
set rf_body [expr {$rf_length - 0.16}]
foreach {name x} {rf_dummy0 -33.88 rfr -31.99 rf -30.1 rf2 -28.21 rfr2 -26.32 rf_dummy1 -24.43} {
    place $name $x [expr {$head_top - $rf_body / 2}] sky130_fd_pr__res_high_po_1p41 l $rf_length guard 0
}
via1 -30.1 -0.25
via1 -28.21 -0.25
via1 -31.99 0.45
via1 -26.32 0.45
set rf_bottom [expr {$head_top - $rf_body - 2.0}]
foreach {x wire_x1 wire_x2} {-33.88 -35.08 -34.38 -24.43 -23.93 -23.45} {
    rect metal1 $wire_x1 $rf_bottom $wire_x2 0.7
    via1 $x -0.95
}

# R_SR beside the replica's strips: its top head on replica_top, which joins the
# replica strips' top heads, its bottom head up and over to ref_out
set rsr_x -38.6
place rsr $rsr_x [expr {$head_top - 0.4}] sky130_fd_pr__res_high_po_5p73 l 0.96 guard 0
via1 $rsr_x 0.45
rect metal2 [expr {$rsr_x - 0.2}] 0.25 -26.12 0.65
via1 -40.9 -3.2
rect metal2 -41.1 -3.33 -40.7 1.7
rect metal2 -41.1 1.3 -20.6 1.7
rect metal2 -21.0 0.25 -20.6 1.7

# C_D: four MIM units over the resistor array, top plates facing inwards
set cd_left 45.805
set cd_right 64.615
set cd_low 13.075
set cd_high 30.425
place cd1 $cd_left $cd_low sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
place cd2 $cd_right $cd_low sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
place cd3 $cd_left $cd_high sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
place cd4 $cd_right $cd_high sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
foreach name {cd1 cd3} {
    select cell $name
    sideways
    select clear
}

# Join the C_D top plates to ref_in and the bottom plates to vss
foreach y [list $cd_low $cd_high] {
    rect metal4 54.0 [expr {$y - 0.5}] 56.4 [expr {$y + 0.5}]
}
rect metal4 54.8 -3.35 55.6 $cd_high
via2 55.2 -2.7
via3 55.2 -3.15
rect metal3 54.9 -3.4 55.5 -2.45
rect metal3 54.61 5.3 55.81 6.0
rect metal3 38.0 21.1 39.0 22.4
rect metal3 72.0 21.1 73.0 22.4
rect metal3 43.8 -1.15 44.2 5.2
via2 44.0 -0.95

puts "tia_pair: range switches"

# MS and MSR below the strips' bottom heads: units of five 4 um fingers in the
# order main, replica, replica, main, dummies at the ends, all the same way round
set switch_x -29.155
set switch_y -19.9
set switch_pitch 3.2
foreach {slot name role} {0 ms_dummy0 dummy 1 ms_u0 main 2 msr_u0 replica 3 msr_u1 replica 4 ms_u1 main 5 ms_dummy1 dummy} {
    set x [expr {$switch_x + ($slot - 2.5) * $switch_pitch}]
    place $name $x $switch_y sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 5 guard 0

    # Join the five gates by a poly bar over the top contacts
    rect poly [expr {$x - 1.035}] [expr {$switch_y + 2.11}] [expr {$x + 1.035}] [expr {$switch_y + 2.44}]
    rect metal1 [expr {$x - 1.105}] [expr {$switch_y + 2.16}] [expr {$x + 1.105}] [expr {$switch_y + 2.39}]
    rect metal1 [expr {$x - 1.105}] [expr {$switch_y - 2.39}] [expr {$x + 1.105}] [expr {$switch_y - 2.16}]

    # Drop sources on fb or ref_fb, drains on main_switch or replica_switch, dummies on vss
    foreach offset {-1.2 -0.72 -0.24 0.24 0.72 1.2} drain {0 1 0 1 0 1} {
        switch $role {
            main { set track [expr {$drain ? 0 : -0.7}] }
            replica { set track [expr {$drain ? 1.4 : 0.7}] }
            dummy { set track -1.4 }
        }
        via1 [expr {$x + $offset}] [expr {$switch_y + $track}]
    }

    # Tie each dummy's gates to the ring
    if {$slot == 0} {
        rect metal1 -39.055 [expr {$switch_y + 2.16}] [expr {$x + 1.105}] [expr {$switch_y + 2.39}]
    } elseif {$slot == 5} {
        rect metal1 [expr {$x - 1.105}] [expr {$switch_y + 2.16}] -19.255 [expr {$switch_y + 2.39}]
    }
}

# Join the active gates on one range bar
rect metal1 -35.06 [expr {$switch_y + 2.16}] -23.25 [expr {$switch_y + 2.39}]

# Tie the switch row's substrate ring to vss, and through the dummy strips' wires to the vss track
rect pwell -39.195 [expr {$switch_y - 3.06}] -19.115 [expr {$switch_y + 3.06}]
tap_ring psubdiff psubdiffcont -39.01 [expr {$switch_y - 2.88}] -19.3 [expr {$switch_y + 2.88}]
strap -39.01 [expr {$switch_y - 2.3}] -38.84 [expr {$switch_y + 2.3}]
strap -19.47 [expr {$switch_y - 2.3}] -19.3 [expr {$switch_y + 2.3}]
via1 -38.925 [expr {$switch_y - 1.4}]
via1 -19.385 [expr {$switch_y - 1.4}]
foreach {wire_x1 wire_x2} {-35.08 -34.38 -23.93 -23.45} {
    rect metal1 $wire_x1 [expr {$switch_y + 2.71}] $wire_x2 $rf_bottom
    strap [expr {$wire_x1 + 0.045}] [expr {$switch_y + 2.71}] [expr {$wire_x2 - 0.045}] [expr {$switch_y + 2.88}]
}

# Run the switch tracks: vss, fb, main_switch, ref_fb, replica_switch
rect metal2 -39.01 [expr {$switch_y - 1.6}] -19.3 [expr {$switch_y - 1.2}]
rect metal2 -35.35 [expr {$switch_y - 0.9}] -22.95 [expr {$switch_y - 0.5}]
rect metal2 -35.35 [expr {$switch_y - 0.2}] -22.95 [expr {$switch_y + 0.2}]
rect metal2 -32.2 [expr {$switch_y + 0.5}] -26.1 [expr {$switch_y + 0.9}]
rect metal2 -32.2 [expr {$switch_y + 1.2}] -26.1 [expr {$switch_y + 1.6}]

# Take each strip's bottom head down to its track
foreach {x track} {-31.99 0.7 -30.1 -0.7 -28.21 0 -26.32 1.4} {
    via1 $x -15.5
    via2 $x -14.5
    rect metal2 [expr {$x - 0.185}] -15.63 [expr {$x + 0.185}] -14.36
    rect metal3 [expr {$x - 0.2}] [expr {$switch_y + $track - 0.165}] [expr {$x + 0.2}] -14.335
    via2 $x [expr {$switch_y + $track}]
}

puts "tia_pair: C_F"

# C_F: two C_D units under the NMOS row beside the switches, top plates facing inwards
set cf_left -9.405
set cf_right 9.405
set cf_y -11.8
place cf1 $cf_left $cf_y sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
place cf2 $cf_right $cf_y sky130_fd_pr__cap_mim_m3_1 w 15.75 l 15.75
select cell cf1
sideways
select clear

# Bring ref_fb on under cf1 to a via stack below the gap, then up on metal4 to both top plates.
# Keep the stack out of the gap because its metal3 must stay 1.2 um from the bottom plates (capm.2b).
set stack_y [expr {$cf_y - 9.6}]
rect metal2 -26.3 [expr {$switch_y + 0.5}] 0.2 [expr {$switch_y + 0.9}]
rect metal2 -0.2 [expr {$stack_y - 0.14}] 0.2 [expr {$switch_y + 0.9}]
rect metal3 -0.4 [expr {$stack_y - 0.19}] 0.4 [expr {$stack_y + 0.19}]
via2 0 $stack_y
via3 0 $stack_y
rect metal4 -1.2 [expr {$stack_y - 0.2}] 1.2 [expr {$cf_y - 6.6}]

# Extend the ref_out risers down to the bottom plates
foreach x {-6.6 6.6} {
    rect metal3 [expr {$x - 0.2}] [expr {$cf_y + 7.8}] [expr {$x + 0.2}] 0.45
}

# Label the ports in the schematic's order
port_label in 1 metal2 -19.2 2.5 -18.8 2.9
port_label ref_in 2 metal2 -15.3 -2.9 -14.9 -2.5
port_label out 3 metal2 -21.0 -0.45 -20.6 -0.05
port_label ref_out 4 metal2 -21.0 0.25 -20.6 0.65
port_label fb 5 metal1 -30.4 -15.1 -29.8 -14.7
port_label ref_fb 6 metal1 -32.29 -15.1 -31.69 -14.7
port_label vb 7 metal1 [expr {$array_x + 4 * $strip_pitch}] [expr {$strip_top + 0.9}] [expr {$array_x + 5 * $strip_pitch}] [expr {$strip_top + 1.3}]
port_label pbias 8 metal1 -1.0 [expr {$pmos_y + 1.205}] 1.0 [expr {$pmos_y + 1.435}]
port_label range 9 metal1 -29.655 [expr {$switch_y + 2.16}] -28.655 [expr {$switch_y + 2.39}]
port_label vdd 10 metal2 -1.0 [expr {$pmos_y - 0.85}] 1.0 [expr {$pmos_y - 0.5}]
port_label vss 11 metal2 -1.0 -1.15 1.0 -0.75

select top cell
writeall force
puts "tia_pair written"

} message]} {
    puts stderr "tia_pair layout: $message"
    exit 1
}
quit -noprompt
