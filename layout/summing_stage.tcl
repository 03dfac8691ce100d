# summing_stage layout: folded-cascode summing stage of the two input pairs (coordinates in um)

cellname create summing_stage
load summing_stage

source [file join [file dirname [info script]] common.tcl]

# 5 V devices as the kit draws them: 0.29 um of contacted diffusion at each end of a finger
set end 0.29
set island_gap 0.6
# The 32 um fingers of the top sources and the 30 um fingers of the NMOS cascodes leave their middle farther
# than 15 um from the taps above and below, so their rows get a tap column in every gap (LU.2, LU.3), as
# input_n's pair does.
set column_gap 1.2

# a dummy resistor is shorted end to end over its body
proc short_resistor {x y length} {
    rect metal1 [expr {$x + 0.3}] [expr {$y + 0.975}] [expr {$x + $length - 0.3}] [expr {$y + 1.875}]
}

# D A B B A D resistors of 2.85 um, turned, one above the other, each with one end tied across to tie_x, the
# dummies shorted: each side is two units in parallel with a common centroid. Returns k and the y of resistor k
# for k = 0 to 5.
proc resistor_row {prefix x y l length tie_x} {
    set pitch [expr {2.85 + 1.0}]
    set names [list ${prefix}_dummy_1 ${prefix}a1 ${prefix}b1 ${prefix}b2 ${prefix}a2 ${prefix}_dummy_2]
    set positions {}
    for {set k 0} {$k < 6} {incr k} {
        set at [expr {$y + $k*$pitch}]
        place_turned [lindex $names $k] res_high_po_2p85 $x $at l $l guard 0
        rect metal1 $tie_x [expr {$at + 0.4}] [expr {$x + 1.6}] [expr {$at + 2.45}]
        if {$k == 0 || $k == 5} {
            short_resistor $x $at $length
        }
        lappend positions $k $at
    }
    return $positions
}

# A resistor row is 22.1 um high, and each unit is drawn at its schematic length: the generator draws the body
# 0.16 um shorter and extraction adds it back, and a 2.16 um head at each end makes the outline.
set resistor_row_height [expr {5*(2.85 + 1.0) + 2.85}]
proc resistor_length {l} {
    return [expr {$l - 0.16 + 2*2.16}]
}

# Outline, bottom up: the substrate ring, the two rows of the bottom mirror, Rd4 beside the NMOS cascodes, then
# the n-well with Rd3 beside the PMOS cascodes and the two rows of the top sources. Each band takes its height
# from the devices in it, the n-well its width from its widest band, and the rings are drawn last.
set ring_width 1.0
set left_x -1.8
set well_left [expr {$left_x + $ring_width + 1.0}]
set nring_left [expr {$well_left + 0.5}]
set content_left [expr {$nring_left + $ring_width + 0.8}]

# bottom mirror M4a/M4b, W = 400 and nf = 20 each: two rows of single fingers, A B B A ... in one and
# B A A B ... in the other, so both centroids sit in the middle of the pair of rows. A dummy finger closes each
# row.
set m4_w 20
set m4_l 2.3
set m4_nf 20
set row1_y 1.93
set tap1_y [expr {$row1_y + $m4_w + 1.17}]
set row2_y [expr {$tap1_y + $ring_width + 0.93}]
set tap2_y [expr {$row2_y + $m4_w + 1.17}]
set m4_right [row_width $m4_l [expr {$m4_nf + 2}] $island_gap]
set row_y(1) $row1_y
set row_y(2) $row2_y
set row_tap(1) $ring_width
set row_tap(2) [expr {$tap1_y + $ring_width}]
foreach row {1 2} first {A B} {
    set y $row_y($row)
    set strap_y(sb_a,$row) [expr {$y + 0.8}]
    set strap_y(sb_b,$row) [expr {$y + 1.8}]
    set strap_y(fold_bot_a,$row) [expr {$y + $m4_w - 2.4}]
    set strap_y(fold_bot_b,$row) [expr {$y + $m4_w - 1.4}]
    foreach {key value} [finger_row m4_$row 0 $y $m4_w $m4_l n [concat D [pair_kinds $m4_nf $first] D] \
            $island_gap 0 $row_tap($row)] {
        set m4($row,$key) $value
    }
}

# Rd4: D A B B A D, whole resistors laid flat and stacked, vss ends to the ring
set rd4_l 35.4
set rd4_length [resistor_length $rd4_l]
set rd4_x 0.2
set rd4_y [expr {$tap2_y + $ring_width + 0.8}]
array set rd4_at [resistor_row rd4 $rd4_x $rd4_y $rd4_l $rd4_length $left_x]

# NMOS cascodes M6a/M6b, W = 120 and nf = 4 each: one row of single fingers, A B B A ..., a dummy finger at
# each end
set m6_w 30
set m6_l 0.5
set m6_nf 4
set m6_x [expr {$rd4_x + $rd4_length + 1.5}]
set small_n_y [expr {$tap2_y + $ring_width + 0.93}]
set y $small_n_y
array set m6 [finger_row m6 $m6_x $y $m6_w $m6_l n [concat D [pair_kinds [expr {2*$m6_nf}] A] D] \
    $column_gap $tap2_y [expr {$tap2_y + $ring_width}]]
set m6_right [expr {$m6_x + [row_width $m6_l [expr {2*$m6_nf + 2}] $column_gap]}]
gate_bar $m6(first) $m6(last) $y $m6_w n

# trunks to the bottom mirror: folding nodes, its gates, and its sources from the tops of Rd4a and Rd4b
set fold_bot_a_x [expr {$m6(first) + 0.6}]
set float_bot_x [expr {$m6(first) + 2.0}]
set fold_bot_b_x [expr {$m6(first) + 3.4}]
set rd4_head [expr {$rd4_x + $rd4_length - 1.08}]
set sb_a_x [expr {$rd4_head - 0.5}]
set sb_b_x [expr {$rd4_head + 0.5}]

set fold_bot_a_y [expr {$y + 0.6}]
set fold_bot_b_y [expr {$y + 1.7}]
set float_bot_y [expr {$y + 2.8}]
set gate_n_y [expr {$y + 3.9}]
strap_to $fold_bot_a_y $m6(source_A) $fold_bot_a_x
strap_to $fold_bot_b_y $m6(source_B) $fold_bot_b_x
strap_to $float_bot_y $m6(drain_A) $float_bot_x
set gate_n_left [strap_to $gate_n_y $m6(drain_B) {}]

foreach row {1 2} {
    strap_to $strap_y(sb_a,$row) $m4($row,source_A) $sb_a_x
    strap_to $strap_y(sb_b,$row) $m4($row,source_B) $sb_b_x
    strap_to $strap_y(fold_bot_a,$row) $m4($row,drain_A) $fold_bot_a_x
    strap_to $strap_y(fold_bot_b,$row) $m4($row,drain_B) $fold_bot_b_x
    gate_bar $m4($row,first) $m4($row,last) $row_y($row) $m4_w n
}

trunk $fold_bot_a_x $strap_y(fold_bot_a,1) [expr {$fold_bot_a_y + 0.6}] \
    [list [expr {$strap_y(fold_bot_a,1) + 0.3}] [expr {$strap_y(fold_bot_a,2) + 0.3}] [expr {$fold_bot_a_y + 0.3}]]
trunk $fold_bot_b_x $strap_y(fold_bot_b,1) [expr {$fold_bot_b_y + 0.6}] \
    [list [expr {$strap_y(fold_bot_b,1) + 0.3}] [expr {$strap_y(fold_bot_b,2) + 0.3}] [expr {$fold_bot_b_y + 0.3}]]
set gate1 [gate_stack $float_bot_x $row1_y $m4_w n]
gate_stack $float_bot_x $row2_y $m4_w n
trunk $float_bot_x [expr {$gate1 - 0.3}] [expr {$float_bot_y + 0.6}] [list [expr {$float_bot_y + 0.3}]]

# the a units are the first and fourth resistors of the row, the b units the second and third
set head_a [expr {$rd4_at(4) + 1.425}]
set head_b [expr {$rd4_at(3) + 1.425}]
stack $sb_a_x [expr {$rd4_at(1) + 1.425}]
stack $sb_a_x $head_a
stack $sb_b_x [expr {$rd4_at(2) + 1.425}]
stack $sb_b_x $head_b
trunk $sb_a_x $strap_y(sb_a,1) [expr {$head_a + 0.3}] \
    [list [expr {$strap_y(sb_a,1) + 0.3}] [expr {$strap_y(sb_a,2) + 0.3}]]
trunk $sb_b_x $strap_y(sb_b,1) [expr {$head_b + 0.3}] \
    [list [expr {$strap_y(sb_b,1) + 0.3}] [expr {$strap_y(sb_b,2) + 0.3}]]

# the n-well starts 2 um above the NMOS band
set well_bottom [expr {max([gate_y $small_n_y $m6_w n] + 0.23, $rd4_y + $resistor_row_height) + 2.0}]

# Rd3: D A B B A D over the n-well, as Rd4, vdd ends to the n-well ring
set rd3_l 52.94
set rd3_length [resistor_length $rd3_l]
set rd3_x $content_left
set rd3_y [expr {$well_bottom + 2.3}]
array set rd3_at [resistor_row rd3 $rd3_x $rd3_y $rd3_l $rd3_length $nring_left]
set rd3_head [expr {$rd3_x + $rd3_length - 1.08}]

# PMOS cascodes M5a/M5b, W = 150 and nf = 6 each: one row of single fingers, A B B A ..., a dummy finger at
# each end
set m5_w 25
set m5_l 0.5
set m5_nf 6
set m5_x [expr {$rd3_x + $rd3_length + 1.5}]
set small_p_y [expr {$well_bottom + 2.5}]
set y $small_p_y
array set m5 [finger_row m5 $m5_x $y $m5_w $m5_l p [concat D [pair_kinds [expr {2*$m5_nf}] A] D] \
    $island_gap 0 [expr {$well_bottom + 0.5 + $ring_width}]]
set m5_right [expr {$m5_x + [row_width $m5_l [expr {2*$m5_nf + 2}] $island_gap]}]
gate_bar $m5(first) $m5(last) $y $m5_w p

set fold_top_a_x [expr {$m5(first) + 0.6}]
set fold_top_b_x [expr {$m5(first) + 2.0}]
set st_a_x [expr {$rd3_head - 0.5}]
set st_b_x [expr {$rd3_head + 0.5}]

set fold_top_a_y [expr {$y + 0.6}]
set fold_top_b_y [expr {$y + 1.7}]
set float_top_y [expr {$y + 2.8}]
set gate_p_y [expr {$y + 3.9}]
strap_to $fold_top_a_y $m5(source_A) $fold_top_a_x
strap_to $fold_top_b_y $m5(source_B) $fold_top_b_x
set float_top_left [strap_to $float_top_y $m5(drain_A) {}]
set gate_p_left [strap_to $gate_p_y $m5(drain_B) {}]

# top sources M3a/M3b, W = 640 and nf = 20 each: two rows of single fingers, A B B A ... in one and
# B A A B ... in the other, a dummy finger at each end of a row and a tap column in every gap. The rows sit
# in the middle of the widest band.
set m3_w 32
set m3_l 1
set m3_nf 20
set tap3_y [expr {max($small_p_y + $m5_w + 1.2, $rd3_y + $resistor_row_height + 0.8)}]
set m3_y(1) [expr {$tap3_y + $ring_width + 1.0}]
set tap4_y [expr {$m3_y(1) + $m3_w + 1.2}]
set m3_y(2) [expr {$tap4_y + $ring_width + 1.0}]
set m3_tap(1) $tap3_y
set m3_tap(2) $tap4_y
set m3_row_width [row_width $m3_l [expr {$m3_nf + 2}] $column_gap]
set content_right [expr {$content_left + max($m3_row_width, $m5_right - $content_left)}]
set m3_x [expr {($content_left + $content_right - $m3_row_width)/2}]
foreach row {1 2} first {A B} {
    set y $m3_y($row)
    set st_a_strap($row) [expr {$y + $m3_w - 3.2}]
    set st_b_strap($row) [expr {$y + $m3_w - 2.2}]
    set m3_fold_a($row) [expr {$y + 0.8}]
    set m3_fold_b($row) [expr {$y + 1.8}]
    array set m3 [finger_row m3_$row $m3_x $y $m3_w $m3_l p [concat D [pair_kinds $m3_nf $first] D] \
        $column_gap $m3_tap($row) [expr {$m3_tap($row) + $ring_width}]]
    strap_to $st_a_strap($row) $m3(source_A) $st_a_x
    strap_to $st_b_strap($row) $m3(source_B) $st_b_x
    strap_to $m3_fold_a($row) $m3(drain_A) $fold_top_a_x
    strap_to $m3_fold_b($row) $m3(drain_B) $fold_top_b_x
    gate_bar $m3(first) $m3(last) $y $m3_w p
}
set m3_left $m3(first)

# trunks up to the top sources: folding nodes from the cascodes, st_a and st_b from the tops of Rd3a and Rd3b,
# and vbp from the first row's gates to the second's
trunk $fold_top_a_x $fold_top_a_y [expr {$m3_fold_a(2) + 0.6}] \
    [list [expr {$fold_top_a_y + 0.3}] [expr {$m3_fold_a(1) + 0.3}] [expr {$m3_fold_a(2) + 0.3}]]
trunk $fold_top_b_x $fold_top_b_y [expr {$m3_fold_b(2) + 0.6}] \
    [list [expr {$fold_top_b_y + 0.3}] [expr {$m3_fold_b(1) + 0.3}] [expr {$m3_fold_b(2) + 0.3}]]
# trunks start at the lower unit of each side and take the upper one on the way
set head_a [expr {$rd3_at(1) + 1.425}]
set head_b [expr {$rd3_at(2) + 1.425}]
stack $st_a_x $head_a
stack $st_a_x [expr {$rd3_at(4) + 1.425}]
stack $st_b_x $head_b
stack $st_b_x [expr {$rd3_at(3) + 1.425}]
trunk $st_a_x [expr {$head_a - 0.3}] [expr {$st_a_strap(2) + 0.6}] \
    [list [expr {$st_a_strap(1) + 0.3}] [expr {$st_a_strap(2) + 0.3}]]
trunk $st_b_x [expr {$head_b - 0.3}] [expr {$st_b_strap(2) + 0.6}] \
    [list [expr {$st_b_strap(1) + 0.3}] [expr {$st_b_strap(2) + 0.3}]]
set vbp_x [expr {$m3_left + 1.0}]
set vbp1 [gate_stack $vbp_x $m3_y(1) $m3_w p]
set vbp2 [gate_stack $vbp_x $m3_y(2) $m3_w p]
trunk $vbp_x [expr {$vbp1 - 0.3}] [expr {$vbp2 + 0.3}] {}

# n-well, its ring and the strips between the PMOS bands
set well_top [expr {$m3_y(2) + $m3_w + 1.2 + $ring_width + 0.5}]
set nring_right [expr {$content_right + 0.8 + $ring_width}]
set well_right [expr {$nring_right + 0.5}]
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring n $nring_left [expr {$well_bottom + 0.5}] $nring_right [expr {$well_top - 0.5}] $ring_width
tap n $nring_left $tap3_y $nring_right [expr {$tap3_y + $ring_width}]
tap n $nring_left $tap4_y $nring_right [expr {$tap4_y + $ring_width}]

# substrate ring and the tap strips between the NMOS rows
set top_y [expr {$well_top + 0.8 + $ring_width}]
set right_x [expr {max($well_right + 1.0, $m4_right + 0.8, $m6_right + 0.8) + $ring_width}]
tap_ring p $left_x 0 $right_x $top_y $ring_width
tap p $left_x $tap1_y $right_x [expr {$tap1_y + $ring_width}]
tap p $left_x $tap2_y $right_x [expr {$tap2_y + $ring_width}]

# ports, in the schematic's order, and the inner nets that benches probe
set gate_m3 [gate_y $m3_y(1) $m3_w p]
set gate_m5 [gate_y $small_p_y $m5_w p]
set gate_m6 [gate_y $small_n_y $m6_w n]
label_at vdd metal1 $nring_left [expr {$well_bottom + 0.5}] [expr {$nring_left + $ring_width}] \
    [expr {$well_bottom + 1.5}] 1
label_at vss metal1 $left_x 0 [expr {$left_x + $ring_width}] $ring_width 2
label_at vbp metal1 [expr {$m3_left + 0.31}] $gate_m3 [expr {$m3_left + 1.31}] [expr {$gate_m3 + 0.23}] 3
label_at vbp_cas metal1 [expr {$m5(first) + 0.31}] $gate_m5 [expr {$m5(first) + 1.31}] [expr {$gate_m5 + 0.23}] 4
label_at vbn_cas metal1 [expr {$m6(first) + 0.31}] $gate_m6 [expr {$m6(first) + 1.31}] [expr {$gate_m6 + 0.23}] 5
label_at fold_top_a metal3 [expr {$fold_top_a_x - 0.3}] [expr {$m3_fold_a(1) - 0.4}] \
    [expr {$fold_top_a_x + 0.3}] $m3_fold_a(1) 6
label_at fold_top_b metal3 [expr {$fold_top_b_x - 0.3}] [expr {$m3_fold_b(1) - 0.4}] \
    [expr {$fold_top_b_x + 0.3}] $m3_fold_b(1) 7
label_at fold_bot_a metal3 [expr {$fold_bot_a_x - 0.3}] [expr {$fold_bot_a_y - 1.0}] \
    [expr {$fold_bot_a_x + 0.3}] $fold_bot_a_y 8
label_at fold_bot_b metal3 [expr {$fold_bot_b_x - 0.3}] [expr {$fold_bot_b_y - 1.0}] \
    [expr {$fold_bot_b_x + 0.3}] $fold_bot_b_y 9
label_at float_top metal2 $float_top_left $float_top_y [expr {$float_top_left + 1.0}] [expr {$float_top_y + 0.6}] 10
label_at float_bot metal3 [expr {$float_bot_x - 0.3}] [expr {$float_bot_y - 1.0}] \
    [expr {$float_bot_x + 0.3}] $float_bot_y 11
label_at gate_p metal2 $gate_p_left $gate_p_y [expr {$gate_p_left + 1.0}] [expr {$gate_p_y + 0.6}] 12
label_at gate_n metal2 $gate_n_left $gate_n_y [expr {$gate_n_left + 1.0}] [expr {$gate_n_y + 0.6}] 13
label_at st_a metal3 [expr {$st_a_x - 0.3}] [expr {$st_a_strap(1) - 1.0}] [expr {$st_a_x + 0.3}] $st_a_strap(1)
label_at st_b metal3 [expr {$st_b_x - 0.3}] [expr {$st_b_strap(1) - 1.0}] [expr {$st_b_x + 0.3}] $st_b_strap(1)
label_at sb_a metal3 [expr {$sb_a_x - 0.3}] [expr {$strap_y(sb_a,2) - 1.0}] [expr {$sb_a_x + 0.3}] \
    $strap_y(sb_a,2)
label_at sb_b metal3 [expr {$sb_b_x - 0.3}] [expr {$strap_y(sb_b,2) - 1.0}] [expr {$sb_b_x + 0.3}] \
    $strap_y(sb_b,2)

select top cell
gds write summing_stage
quit -noprompt
