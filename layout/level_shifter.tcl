# level_shifter layout: 1.8 V input inverter and the skewed 5 V latch (coordinates in um)

cellname create level_shifter
load level_shifter

source [file join [file dirname [info script]] common.tcl]

set end 0.29
set island_gap 0.6
set ring_width 1.0

# n-well with its tap ring set in by the well's 0.4 um enclosure
proc well {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
    tap_ring n [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] $::ring_width
}

# metal1 from a source or drain strip down to y
proc strip_down {x y_device y} {
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y_device + 0.1}]
}

# a metal1 riser from a gate contact up to a strap whose bottom is at y, with its via
proc gate_riser {x gate_bottom y} {
    rect metal1 [expr {$x - 0.2}] $gate_bottom [expr {$x + 0.2}] [expr {$y + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$y + 0.17}] [expr {$x + 0.13}] [expr {$y + 0.43}]
}

# a diode: the gate contact joined to the strip at x
proc diode_tie {x gate_bottom} {
    rect metal1 [expr {$x - 0.115}] [expr {$gate_bottom - 0.4}] [expr {$x + 0.115}] [expr {$gate_bottom + 0.23}]
    rect metal1 [expr {$x - 0.115}] $gate_bottom [expr {$x + 0.6}] [expr {$gate_bottom + 0.23}]
}

proc strap_at {y x0 x1} {
    rect metal2 $x0 $y $x1 [expr {$y + 0.6}]
}

# outline
set width 34.985
set height 20.8
set axis 21.2

# bands, bottom up
set nmos_y 2.0
set nmos_top 7.0
set drain_strap_y 2.4
set in_strap_y 7.7
set in_b_strap_y 8.5
set well_bottom 9.2
set well_ring_top [expr {$well_bottom + 0.4 + $ring_width}]
set pad_y 10.9
set row_b_y 12.0
set out_strap_y 13.3
set out_b_strap_y 14.2
set row_c_y 15.4
set logic_strap_y 16.7
set well_top 19.2

# supply trunks and the inverter's two verticals
set vss_x 0.5
set in_x 3.5
set in_b_x 4.435
set logic_x 5.58
set vdd_x 32.485
set out_b_x [expr {$axis - 0.6}]
set out_x [expr {$axis + 0.6}]

# wells: the inverter's on vdd_logic, the latch's on vdd
well 1.6 $well_bottom 6.48 16.6
well 9.005 $well_bottom 33.385 $well_top

# input inverter, M1 above M2
set inverter_x 3.5
pmos xm1 $inverter_x $row_b_y 2 0.5 1
nmos xm2 $inverter_x 6.0 1 0.5 1
strip_down [strip_x $inverter_x 0.5 0] $row_b_y [expr {$well_ring_top - 0.1}]
strip_down [strip_x $inverter_x 0.5 0] 6.0 [expr {$ring_width - 0.1}]
strip_via $in_b_x 12.3 12.9
stack $in_b_x 12.6
strip_via $in_b_x 6.2 6.8
stack $in_b_x 6.5
rect metal3 [expr {$in_b_x - 0.3}] 6.2 [expr {$in_b_x + 0.3}] 12.9
gate_riser [expr {$inverter_x + 0.54}] [gate_y 6.0 1 n] $in_strap_y

# M1 gate over to the in vertical
set m1_gate [gate_y $row_b_y 2 p]
rect metal1 [expr {$in_x - 0.3}] [expr {$m1_gate - 0.005}] [expr {$inverter_x + 0.77}] [expr {$m1_gate + 0.595}]
stack $in_x [expr {$m1_gate + 0.295}]
trunk $in_x $in_strap_y [expr {$m1_gate + 0.595}] [list [expr {$in_strap_y + 0.3}]]

# pull-downs M8 and M9, mirrored about the axis, drains inside
set m8_x [expr {$axis - 2.435}]
set m9_x [expr {$axis + 1.355}]
nmos xm8 $m8_x $nmos_y 5 0.5 1
nmos xm9 $m9_x $nmos_y 5 0.5 1
strip_down [strip_x $m8_x 0.5 0] $nmos_y [expr {$ring_width - 0.1}]
strip_down [strip_x $m9_x 0.5 1] $nmos_y [expr {$ring_width - 0.1}]
strip_via [strip_x $m8_x 0.5 1] $drain_strap_y [expr {$drain_strap_y + 0.6}]
strip_via [strip_x $m9_x 0.5 0] $drain_strap_y [expr {$drain_strap_y + 0.6}]
set m8_gate [expr {$m8_x + 0.54}]
set m9_gate [expr {$m9_x + 0.54}]
gate_riser $m8_gate [gate_y $nmos_y 5 n] $in_strap_y
gate_riser $m9_gate [gate_y $nmos_y 5 n] $in_b_strap_y

# keeper M10, level with the pull-down tops
set m10_x [expr {$m9_x + 1.88}]
set m10_y [expr {$nmos_top - 0.42}]
nmos xm10 $m10_x $m10_y 0.42 1 1
strip_down [strip_x $m10_x 1 0] $m10_y [expr {$ring_width - 0.1}]
strip_down [strip_x $m10_x 1 1] $m10_y [expr {$drain_strap_y - 0.05}]
strip_via [strip_x $m10_x 1 1] $drain_strap_y [expr {$drain_strap_y + 0.6}]
set m10_gate [expr {$m10_x + 0.79}]
gate_riser $m10_gate [gate_y $m10_y 0.42 n] $in_strap_y

# NMOS drain straps and the gate straps above them
strap_at $drain_strap_y [expr {[strip_x $m8_x 0.5 1] - 0.3}] [expr {$out_b_x + 0.3}]
strap_at $drain_strap_y [expr {$out_x - 0.3}] $width
strap_at $in_strap_y 0 [expr {$m8_gate + 0.3}]
strap_at $in_strap_y [expr {$out_b_x - 0.3}] [expr {$m10_gate + 0.3}]
strap_at $in_b_strap_y [expr {$in_b_x - 0.3}] [expr {$m9_gate + 0.3}]
via2_at $in_b_x [expr {$in_b_strap_y + 0.3}]

# leak path M4, M3 and the cross pair M6, M7 in one row
set m4_x [expr {$axis - 10.295}]
set m3_x [expr {$axis - 8.115}]
set m6_x [expr {$axis - 5.935}]
set m7_x [expr {$axis + 1.355}]
pmos xm4 $m4_x $row_b_y 0.42 1 1
pmos xm3 $m3_x $row_b_y 0.42 1 1
pmos xm6 $m6_x $row_b_y 0.42 4 1
pmos xm7 $m7_x $row_b_y 0.42 8 1
set row_b_gate [gate_y $row_b_y 0.42 p]

# leak_a between M4 and the diode M3
set m4_drain [strip_x $m4_x 1 1]
set m3_left [strip_x $m3_x 1 0]
strip_down $m4_drain $row_b_y 11.2
strip_down $m3_left $row_b_y 11.2
rect metal1 [expr {$m4_drain - 0.115}] 11.2 [expr {$m3_left + 0.115}] 11.5
diode_tie $m3_left $row_b_gate

# sources of M3, M6 and M7 down to the well ring
foreach x [list [strip_x $m3_x 1 1] [strip_x $m6_x 4 0] [strip_x $m7_x 8 1]] {
    strip_down $x $row_b_y [expr {$well_ring_top - 0.1}]
}

# cross pair drains down to the risers
set m6_drain [strip_x $m6_x 4 1]
set m7_drain [strip_x $m7_x 8 0]
foreach x [list $m6_drain $m7_drain] {
    strip_down $x $row_b_y [expr {$pad_y - 0.05}]
    strip_via $x $pad_y [expr {$pad_y + 0.6}]
}
strap_at $pad_y [expr {$m6_drain - 0.3}] [expr {$out_b_x + 0.3}]
strap_at $pad_y [expr {$out_x - 0.3}] [expr {$m7_drain + 0.3}]

# cross-coupled gates
set m6_gate [expr {$m6_x + 4.58 - 0.61}]
set m7_gate [expr {$m7_x + 0.61}]
gate_riser $m6_gate $row_b_gate $out_strap_y
gate_riser $m7_gate $row_b_gate $out_b_strap_y
strap_at $out_strap_y [expr {$m6_gate - 0.3}] [expr {$out_x + 0.3}]
strap_at $out_b_strap_y [expr {$out_b_x - 0.3}] $width

# out and out_b risers
trunk $out_b_x $drain_strap_y [expr {$out_b_strap_y + 0.6}] [list [expr {$drain_strap_y + 0.3}] \
    [expr {$in_strap_y + 0.3}] [expr {$pad_y + 0.3}] [expr {$out_b_strap_y + 0.3}]]
trunk $out_x $drain_strap_y [expr {$out_strap_y + 0.6}] [list [expr {$drain_strap_y + 0.3}] \
    [expr {$pad_y + 0.3}] [expr {$out_strap_y + 0.3}]]

# leaker M5 above, its source over M4's diode and its drain onto out_b
set m5_x $m4_x
pmos xm5 $m5_x $row_c_y 0.42 20 1
set m4_left [strip_x $m4_x 1 0]
diode_tie $m4_left $row_b_gate
rect metal1 [expr {$m4_left - 0.115}] $row_b_gate [expr {$m4_left + 0.115}] [expr {$row_c_y + 0.1}]
set m5_drain [strip_x $m5_x 20 1]
strip_down $m5_drain $row_c_y [expr {$out_b_strap_y - 0.05}]
strip_via $m5_drain $out_b_strap_y [expr {$out_b_strap_y + 0.6}]
set m5_gate [expr {$m5_x + 0.61}]
gate_riser $m5_gate [gate_y $row_c_y 0.42 p] $logic_strap_y
strap_at $logic_strap_y [expr {$logic_x - 0.3}] [expr {$m5_gate + 0.3}]

# substrate ring and the supply trunks
tap_ring p 0 0 $width $height $ring_width
trunk $vss_x 0 $height {}
stack $vss_x 0.5
stack $vss_x [expr {$height - 0.5}]
trunk $logic_x 0 $height [list [expr {$logic_strap_y + 0.3}]]
stack $logic_x 13.0
trunk $vdd_x 0 $height {}
stack $vdd_x 12.0
stack $vdd_x 17.0

# ports, in the schematic's order
set top_edge [expr {$height - 1.0}]
set right_edge [expr {$width - 1.0}]
label_at vdd metal3 [expr {$vdd_x - 0.3}] $top_edge [expr {$vdd_x + 0.3}] $height 1
label_at vss metal3 [expr {$vss_x - 0.3}] $top_edge [expr {$vss_x + 0.3}] $height 2
label_at vdd_logic metal3 [expr {$logic_x - 0.3}] $top_edge [expr {$logic_x + 0.3}] $height 3
label_at in metal2 0 $in_strap_y 1.0 [expr {$in_strap_y + 0.6}] 4
label_at out metal2 $right_edge $drain_strap_y $width [expr {$drain_strap_y + 0.6}] 5
label_at out_b metal2 $right_edge $out_b_strap_y $width [expr {$out_b_strap_y + 0.6}] 6
label_at in_b metal3 [expr {$in_b_x - 0.3}] 9.5 [expr {$in_b_x + 0.3}] 10.5
label_at leak_a metal1 [expr {$m4_drain - 0.115}] 11.2 [expr {$m3_left + 0.115}] 11.5
label_at leak_b metal1 [expr {$m4_left - 0.115}] 13.5 [expr {$m4_left + 0.115}] 14.5

select top cell
gds write level_shifter
quit -noprompt
