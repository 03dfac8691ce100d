# output_stage layout: common-source output devices and the two Miller capacitors (coordinates in um)

cellname create output_stage
load output_stage

source [file join [file dirname [info script]] common.tcl]

# 5 V devices as the kit draws them: 0.29 um of contacted diffusion at each end of a finger
set end 0.29

# An nfet drawn with its gate contacts below the diffusion. The generator then places it by its poly, which
# reaches 0.44 um below the diffusion, and the contacts sit 0.16 to 0.39 um below it.
proc nmos_low_gate {name x y w l nf} {
    place $name nfet_g5v0d10v5 $x [expr {$y - 0.44}] w $w l $l nf $nf guard 0 topc 0 botc 1
}

# metal2 strap of any height over the strips listed
proc wide_strap {x0 x1 y0 y1 strips} {
    rect metal2 $x0 $y0 $x1 $y1
    foreach x $strips {
        strip_via $x $y0 $y1
    }
}

# metal1 landing on a gate bar at x, with a via up to a metal2 piece of the same size
proc gate_pad {x y0 y1} {
    rect metal1 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    rect metal2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.17}] [expr {$x + 0.13}] [expr {$y1 - 0.17}]
}

# A MIM unit as the generator draws it is 31.86 by 30.4 um (metal3 bottom plate), with its metal4 top plate
# 0.395 um inside. Its top plate is taken by a metal4 tab to a metal3 strap in the channel between the rows,
# above or below the unit, with a via3 on the strap only.
set unit_pitch 32.0
set unit_width 31.86
set unit_height 30.4
proc top_plate_tab {x y strap strap_height} {
    set middle [expr {$x + $::unit_width/2}]
    if {$strap > $y} {
        set y0 [expr {$y + $::unit_height - 1.4}]
        set y1 [expr {$strap + $strap_height}]
    } else {
        set y0 $strap
        set y1 [expr {$y + 1.4}]
    }
    rect metal4 [expr {$middle - 3.0}] $y0 [expr {$middle + 3.0}] $y1
    rect via3 [expr {$middle - 2.7}] [expr {$strap + 0.2}] [expr {$middle + 2.7}] [expr {$strap + $strap_height - 0.2}]
}

# MIM units in each Miller capacitor
set units(ccp) 6
set units(ccn) 6

# Bands, bottom up: substrate ring, gate_n line, CCn row, channel with the fold_bot_b and fold_top_b straps,
# CCp row, gate_p line, substrate ring. The output devices sit east of the capacitors, NMOS at the bottom and
# PMOS at the top in its own n-well.
set ring_width 1.0
set line_height 0.6
set strap_height 1.0
set gate_n_y 1.6
# other metal3 keeps 1.2 um from a bottom plate (capm.2b)
set plate_space 1.2
set row_y(ccn) [expr {$gate_n_y + $line_height + 0.8}]
set strap_y(ccn) [expr {$row_y(ccn) + $unit_height + $plate_space}]
set strap_y(ccp) [expr {$strap_y(ccn) + $strap_height + 0.8}]
set row_y(ccp) [expr {$strap_y(ccp) + $strap_height + $plate_space}]
set gate_p_y [expr {$row_y(ccp) + $unit_height + 0.8}]

# Miller capacitors: top plates on the folding nodes, bottom plates on out
set cap_x 2.0
set row_units [expr {max($units(ccp), $units(ccn))}]
set cap_right [expr {$cap_x + ($row_units - 1)*$unit_pitch + $unit_width}]
foreach capacitor {ccp ccn} {
    for {set unit 0} {$unit < $units($capacitor)} {incr unit} {
        set x [expr {$cap_x + $unit*$unit_pitch}]
        place ${capacitor}_[expr {$unit + 1}] cap_mim_m3_1 $x $row_y($capacitor) w 30 l 30
        top_plate_tab $x $row_y($capacitor) $strap_y($capacitor) $strap_height
    }
    set last_tab [expr {$cap_x + ($units($capacitor) - 1)*$unit_pitch + $unit_width/2 + 3.0}]
    rect metal3 0 $strap_y($capacitor) [expr {$last_tab + 0.5}] [expr {$strap_y($capacitor) + $strap_height}]
    rect metal3 $cap_x $row_y($capacitor) $cap_right [expr {$row_y($capacitor) + $unit_height}]
}

# the two rows of bottom plates meet on a trunk east of the capacitors
set trunk_width 2.0
set cap_trunk_x $cap_right
rect metal3 $cap_trunk_x $row_y(ccn) [expr {$cap_trunk_x + $trunk_width}] [expr {$row_y(ccp) + $unit_height}]

# output devices: one column of ten fingers each, both at L = 0.5
set device_l 0.5
set device_nf 10
set pmos_w 30
set nmos_w 5
set well_left [expr {$cap_trunk_x + $trunk_width + 1.0}]
set nring_left [expr {$well_left + 0.5}]
set device_x [expr {$nring_left + $ring_width + 0.8}]
set device_width [width_of $device_l $device_nf]
set device_right [expr {$device_x + $device_width}]
set nring_right [expr {$device_right + 0.8 + $ring_width}]
set well_right [expr {$nring_right + 0.5}]
set right_x [expr {$well_right + 1.0 + $ring_width}]
set sources {}
set drains {}
for {set j 0} {$j <= $device_nf} {incr j} {
    if {$j % 2 == 0} {
        lappend sources [strip_x $device_x $device_l $j]
    } else {
        lappend drains [strip_x $device_x $device_l $j]
    }
}

# Metal2 carries 2.8 mA per um of width and metal3 6.8 mA (average, at a junction temperature of 90 C, in the
# kit's sky130_fd_sc_hd technology LEF), so the 5 mA drive needs 1.8 um of metal2. The drain straps are 2 um
# (NMOS) and 2.5 um (PMOS) wide and the metal3 trunks 2 um. The drains reach each strap through 30 or more via1
# and each strap reaches each trunk through 16 or more via2, against the LEF's 0.29 mA a via1 and 0.48 mA a via2.
set nmos_strap 2.0
set pmos_strap 2.5
set out_x0 [expr {$right_x - $trunk_width}]

# MOn: gates on the gate_n line below, sources down to the ring
set nmos_y [expr {$gate_n_y + $line_height/2 + 0.46}]
nmos_low_gate mon $device_x $nmos_y $nmos_w $device_l $device_nf
set gate_bottom [expr {$nmos_y - 0.39}]
rect metal1 [expr {$device_x + 0.31}] $gate_bottom [expr {$device_right - 0.31}] [expr {$nmos_y - 0.16}]
gate_pad [expr {$device_x + 0.61}] $gate_n_y [expr {$gate_n_y + $line_height}]
rect metal2 0 $gate_n_y [expr {$device_x + 0.91}] [expr {$gate_n_y + $line_height}]
set nmos_source_y [expr {$nmos_y + 0.2}]
set nmos_drain_y [expr {$nmos_y + 2.8}]
wide_strap [expr {$device_x - 0.3}] [expr {$device_right + 0.3}] $nmos_source_y [expr {$nmos_source_y + $nmos_strap}] $sources
wide_strap $cap_trunk_x $right_x $nmos_drain_y [expr {$nmos_drain_y + $nmos_strap}] $drains
set supply_x0 [expr {$device_x + 1.5}]
rect metal2 $supply_x0 0 $device_right [expr {$nmos_source_y + $nmos_strap}]
rect via1 [expr {$supply_x0 + 0.2}] 0.2 [expr {$device_right - 0.2}] [expr {$ring_width - 0.2}]

# MOp: gates on the gate_p line above, sources up to the n-well ring and on to the top edge
set pmos_y [expr {$gate_p_y - 0.205 - $pmos_w}]
pmos mop $device_x $pmos_y $pmos_w $device_l $device_nf
rect metal1 [expr {$device_x + 0.31}] $gate_p_y [expr {$device_right - 0.31}] [expr {$gate_p_y + 0.23}]
gate_pad [expr {$device_x + 0.61}] $gate_p_y [expr {$gate_p_y + $line_height}]
rect metal2 0 $gate_p_y [expr {$device_x + 0.91}] [expr {$gate_p_y + $line_height}]
set pmos_source_y [expr {$pmos_y + $pmos_w - 0.3 - $pmos_strap}]
set pmos_drain_y [expr {$pmos_y + 0.3}]
wide_strap [expr {$device_x - 0.3}] [expr {$device_right + 0.3}] $pmos_source_y [expr {$pmos_source_y + $pmos_strap}] $sources
wide_strap $cap_trunk_x $right_x $pmos_drain_y [expr {$pmos_drain_y + $pmos_strap}] $drains

# drains to both trunks, out at the east edge
foreach y [list $nmos_drain_y $pmos_drain_y] height [list $nmos_strap $pmos_strap] {
    foreach x [list $cap_trunk_x $out_x0] {
        rect via2 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $trunk_width - 0.2}] [expr {$y + $height - 0.2}]
    }
}
rect metal3 $out_x0 $nmos_drain_y $right_x [expr {$pmos_drain_y + $pmos_strap}]

# n-well and its ring around MOp
set well_bottom [expr {$pmos_y - 1.0 - $ring_width - 0.5}]
set well_top [expr {$gate_p_y + $line_height + 0.8 + $ring_width + 0.5}]
rect nwell $well_left $well_bottom $well_right $well_top
set nring_top [expr {$well_top - 0.5}]
tap_ring n $nring_left [expr {$well_bottom + 0.5}] $nring_right $nring_top $ring_width

# substrate ring, with vdd taken over it to the top edge
set top_y [expr {$well_top + 1.0 + $ring_width}]
tap_ring p 0 0 $right_x $top_y $ring_width
rect metal2 $supply_x0 $pmos_source_y $device_right $top_y
rect via1 [expr {$supply_x0 + 0.2}] [expr {$nring_top - $ring_width + 0.2}] [expr {$device_right - 0.2}] \
    [expr {$nring_top - 0.2}]

# ports, in the schematic's order
label_at vdd metal2 $supply_x0 [expr {$top_y - $ring_width}] $device_right $top_y 1
label_at vss metal2 $supply_x0 0 $device_right $ring_width 2
label_at gate_p metal2 0 $gate_p_y $ring_width [expr {$gate_p_y + $line_height}] 3
label_at gate_n metal2 0 $gate_n_y $ring_width [expr {$gate_n_y + $line_height}] 4
label_at out metal3 $out_x0 $nmos_drain_y $right_x [expr {$pmos_drain_y + $pmos_strap}] 5
label_at fold_top_b metal3 0 $strap_y(ccp) $ring_width [expr {$strap_y(ccp) + $strap_height}] 6
label_at fold_bot_b metal3 0 $strap_y(ccn) $ring_width [expr {$strap_y(ccn) + $strap_height}] 7

select top cell
gds write output_stage
quit -noprompt
