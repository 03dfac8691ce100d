# summing_stage layout: folded-cascode summing stage of the two input pairs (coordinates in um)

cellname create summing_stage
load summing_stage

source [file join [file dirname [info script]] common.tcl]

# 5 V devices as the kit draws them: 0.29 um of contacted diffusion at each end of a finger
set end 0.29
set island_gap 0.6
set device_gap 0.8

# Transistors are placed by the lower left corner of their diffusion. The generator places an nfet by its
# poly, which reaches 0.13 um below the diffusion, and a pfet by its own n-well.
proc nmos {name x y w l nf} {
    place $name nfet_g5v0d10v5 $x [expr {$y - 0.13}] w $w l $l nf $nf guard 0 botc 0
}

proc pmos {name x y w l nf} {
    place $name pfet_g5v0d10v5 [expr {$x - 0.18}] [expr {$y - 0.31}] w $w l $l nf $nf guard 0 botc 0
}

# gate contacts sit 0.16 um (nfet) or 0.205 um (pfet) above the diffusion
proc gate_y {y w type} {
    if {$type eq "n"} {
        return [expr {$y + $w + 0.16}]
    }
    return [expr {$y + $w + 0.205}]
}

# one metal1 bar over the gate contacts of fingers from x0 to x1
proc gate_bar {x0 x1 y w type} {
    set bottom [gate_y $y $w $type]
    rect metal1 [expr {$x0 + 0.31}] $bottom [expr {$x1 - 0.31}] [expr {$bottom + 0.23}]
}

# a gate bar taken up to metal3 through a landing pad just above it
proc gate_stack {x y w type} {
    set bottom [gate_y $y $w $type]
    rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    stack $x [expr {$bottom + 0.3}]
    return [expr {$bottom + 0.3}]
}

# metal2 strap from x0 to x1 over the strips listed, with a via on each
proc strap {y0 x0 x1 strips} {
    set y1 [expr {$y0 + 0.6}]
    rect metal2 $x0 $y0 $x1 $y1
    foreach x $strips {
        strip_via $x $y0 $y1
    }
}

# vertical metal3 trunk from y0 to y1 with a via2 on each strap centre listed
proc trunk {x y0 y1 straps} {
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    foreach y $straps {
        via2_at $x $y
    }
}

proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diffusion mvpsd
        set contact mvpsc
    } else {
        set diffusion mvnsd
        set contact mvnsc
    }
    rect $diffusion $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect $contact [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
    rect viali [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc tap_ring {kind x0 y0 x1 y1 width} {
    tap $kind $x0 $y0 $x1 [expr {$y0 + $width}]
    tap $kind $x0 [expr {$y1 - $width}] $x1 $y1
    tap $kind $x0 $y0 [expr {$x0 + $width}] $y1
    tap $kind [expr {$x1 - $width}] $y0 $x1 $y1
}

# A dummy finger has gate, source and drain on its rail, joined at the top and run down to the tap below
proc dummy_ties {x y w l type tap_top} {
    set width [width_of $l 1]
    rect metal1 [expr {$x + 0.03}] [expr {$y + $w - 0.3}] [expr {$x + $width - 0.03}] \
        [expr {[gate_y $y $w $type] + 0.23}]
    foreach j {0 1} {
        set sx [strip_x $x $l $j]
        rect metal1 [expr {$sx - 0.115}] $tap_top [expr {$sx + 0.115}] [expr {$y + 0.5}]
    }
}

# strip centres of one device: parity 0 gives the even strips (sources), 1 the odd ones (drains)
proc strips {x l nf parity} {
    set result {}
    for {set j $parity} {$j <= $nf} {incr j 2} {
        lappend result [strip_x $x $l $j]
    }
    return $result
}

# a dummy resistor is shorted end to end over its body
proc short_resistor {x y length} {
    rect metal1 [expr {$x + 0.3}] [expr {$y + 0.975}] [expr {$x + $length - 0.3}] [expr {$y + 1.875}]
}

# D A B D resistors of 2.85 um, turned, one above the other, each with one end tied across to tie_x, the
# dummies shorted: returns k and the y of resistor k for k = 0 to 3
proc resistor_row {prefix x y l length tie_x} {
    set pitch [expr {2.85 + 1.0}]
    set names [list ${prefix}_dummy_1 ${prefix}a ${prefix}b ${prefix}_dummy_2]
    set positions {}
    for {set k 0} {$k < 4} {incr k} {
        set at [expr {$y + $k*$pitch}]
        place_turned [lindex $names $k] res_high_po_2p85 $x $at l $l guard 0
        rect metal1 $tie_x [expr {$at + 0.4}] [expr {$x + 1.6}] [expr {$at + 2.45}]
        if {$k == 0 || $k == 3} {
            short_resistor $x $at $length
        }
        lappend positions $k $at
    }
    return $positions
}

# outline: substrate ring, bottom mirror rows, NMOS cascodes and clamps, then the n-well with the PMOS
set ring_width 1.0
set left_x -1.8
set right_x 63.36
set row1_y 1.93
set tap1_y 23.1
set row2_y 25.03
set tap2_y 46.2
set small_n_y 48.13
set rd4_y 48.0
set well_bottom 64.4
set small_p_y 66.9
set rd3_y 66.7
set tap3_y 81.9
set m3_y 83.9
set well_top 107.6
set top_y 109.4
set well_left 4.145
set well_right 57.415

# bottom mirror M4a/M4b: two rows of single fingers, A B B A ... in one and B A A B ... in the other, so
# both centroids sit in the middle of the pair of rows. A dummy finger closes each row.
set m4_w 20
set m4_l 4
set m4_pitch [expr {[width_of $m4_l 1] + $island_gap}]
set row_kinds(1) {D A B B A A B B A A B D}
set row_kinds(2) {D B A A B B A A B B A D}
set row_y(1) $row1_y
set row_y(2) $row2_y
set row_tap(1) $ring_width
set row_tap(2) [expr {$tap1_y + $ring_width}]
foreach row {1 2} {
    set y $row_y($row)
    set strap_y(sb_a,$row) [expr {$y + 0.8}]
    set strap_y(sb_b,$row) [expr {$y + 1.8}]
    set strap_y(fold_bot_a,$row) [expr {$y + 17.6}]
    set strap_y(fold_bot_b,$row) [expr {$y + 18.6}]
    set source(A) {}
    set source(B) {}
    set drain(A) {}
    set drain(B) {}
    set count(A) 0
    set count(B) 0
    set dummies 0
    set x 0
    foreach kind $row_kinds($row) {
        if {$kind eq "D"} {
            incr dummies
            nmos m4_dummy_${row}_$dummies $x $y $m4_w $m4_l 1
            dummy_ties $x $y $m4_w $m4_l n $row_tap($row)
        } else {
            incr count($kind)
            nmos m4[string tolower $kind]_${row}_$count($kind) $x $y $m4_w $m4_l 1
            lappend source($kind) [strip_x $x $m4_l 0]
            lappend drain($kind) [strip_x $x $m4_l 1]
        }
        set x [expr {$x + $m4_pitch}]
    }
    set strap_left [expr {$m4_pitch + 0.03 - 0.3}]
    set strap_right [expr {10*$m4_pitch + [width_of $m4_l 1] - 0.03 + 0.3}]
    strap $strap_y(sb_a,$row) $strap_left $strap_right $source(A)
    strap $strap_y(sb_b,$row) $strap_left $strap_right $source(B)
    strap $strap_y(fold_bot_a,$row) $strap_left $strap_right $drain(A)
    strap $strap_y(fold_bot_b,$row) $strap_left $strap_right $drain(B)
    gate_bar $m4_pitch [expr {10*$m4_pitch + [width_of $m4_l 1]}] $y $m4_w n
}

# Rd4: D A B D, whole resistors laid flat and stacked, each drawn at its schematic length (the generator draws
# the body 0.16 um shorter and extraction adds it back)
set rd4_x 0.2
set rd4_l 17.32
set rd4_length [expr {$rd4_l - 0.16 + 2*2.16}]
# vss ends to the ring
array set rd4_at [resistor_row rd4 $rd4_x $rd4_y $rd4_l $rd4_length $left_x]

# NMOS cascodes side by side, then the PMOS-only clamps and their switches (10 um fingers)
set small_w 10
set small_l 0.5
set m6a_x [expr {$rd4_x + $rd4_length + 1.5}]
set m6b_x [expr {$m6a_x + [width_of $small_l 3] + $device_gap}]
set mca_x [expr {$m6b_x + [width_of $small_l 4] + $device_gap}]
set mcb_x [expr {$mca_x + [width_of $small_l 10] + $device_gap}]
set msa_x [expr {$mcb_x + [width_of $small_l 10] + $device_gap}]
set msb_x [expr {$msa_x + [width_of $small_l 2] + $device_gap}]
set msb_right [expr {$msb_x + [width_of $small_l 2]}]
nmos m6a $m6a_x $small_n_y $small_w $small_l 3
nmos m6b $m6b_x $small_n_y $small_w $small_l 4
nmos mca $mca_x $small_n_y $small_w $small_l 10
nmos mcb $mcb_x $small_n_y $small_w $small_l 10
nmos msa $msa_x $small_n_y $small_w $small_l 2
nmos msb $msb_x $small_n_y $small_w $small_l 2

set y $small_n_y
set clamp_a_y [expr {$y + 0.6}]
set clamp_b_y [expr {$y + 1.7}]
set fold_bot_a_y [expr {$y + 2.8}]
set fold_bot_b_y [expr {$y + 3.9}]
set float_bot_y [expr {$y + 5.0}]
set gate_n_y [expr {$y + 6.1}]
set mca_drains [strips $mca_x $small_l 10 1]
set mcb_drains [strips $mcb_x $small_l 10 1]
set msa_drain [strip_x $msa_x $small_l 1]
set msb_drain [strip_x $msb_x $small_l 1]
strap $clamp_a_y [expr {$mca_x - 0.27}] [expr {$msa_drain + 0.3}] \
    [concat [strips $mca_x $small_l 10 0] $msa_drain]
strap $clamp_b_y [expr {$mcb_x - 0.27}] [expr {$msb_drain + 0.3}] \
    [concat [strips $mcb_x $small_l 10 0] $msb_drain]
strap $fold_bot_a_y [expr {$m6a_x - 0.27}] [expr {[lindex $mca_drains end] + 0.3}] \
    [concat [strips $m6a_x $small_l 3 0] $mca_drains]
strap $fold_bot_b_y [expr {$m6b_x - 0.27}] [expr {[lindex $mcb_drains end] + 0.3}] \
    [concat [strips $m6b_x $small_l 4 0] $mcb_drains]
strap $float_bot_y [expr {$m6a_x - 0.27}] [expr {$m6a_x + [width_of $small_l 3] + 0.27}] \
    [strips $m6a_x $small_l 3 1]
strap $gate_n_y [expr {$m6b_x - 0.27}] [expr {$m6b_x + [width_of $small_l 4] + 0.27}] \
    [strips $m6b_x $small_l 4 1]

gate_bar $m6a_x [expr {$m6b_x + [width_of $small_l 4]}] $y $small_w n
gate_bar $mca_x [expr {$mca_x + [width_of $small_l 10]}] $y $small_w n
gate_bar $mcb_x [expr {$mcb_x + [width_of $small_l 10]}] $y $small_w n
gate_bar $msa_x $msb_right $y $small_w n

# the clamps are diodes: drains up into their gate bars
foreach x [concat $mca_drains $mcb_drains] {
    rect metal1 [expr {$x - 0.115}] [expr {$y + $small_w - 0.4}] [expr {$x + 0.115}] \
        [expr {[gate_y $y $small_w n] + 0.23}]
}

# switch sources straight down to the tap
foreach x [concat [strips $msa_x $small_l 2 0] [strips $msb_x $small_l 2 0]] {
    rect metal1 [expr {$x - 0.115}] [expr {$tap2_y + 0.9}] [expr {$x + 0.115}] [expr {$y + 0.5}]
}

# trunks to the bottom mirror: folding nodes, its gates, and its sources from the tops of Rd4a and Rd4b
set fold_bot_a_x [expr {$m6a_x + 0.6}]
set float_bot_x [expr {$m6a_x + 2.0}]
set fold_bot_b_x [expr {$m6b_x + 0.9}]
trunk $fold_bot_a_x $strap_y(fold_bot_a,1) [expr {$fold_bot_a_y + 0.6}] \
    [list [expr {$strap_y(fold_bot_a,1) + 0.3}] [expr {$strap_y(fold_bot_a,2) + 0.3}] [expr {$fold_bot_a_y + 0.3}]]
trunk $fold_bot_b_x $strap_y(fold_bot_b,1) [expr {$fold_bot_b_y + 0.6}] \
    [list [expr {$strap_y(fold_bot_b,1) + 0.3}] [expr {$strap_y(fold_bot_b,2) + 0.3}] [expr {$fold_bot_b_y + 0.3}]]
set gate1 [gate_stack $float_bot_x $row1_y $m4_w n]
gate_stack $float_bot_x $row2_y $m4_w n
trunk $float_bot_x [expr {$gate1 - 0.3}] [expr {$float_bot_y + 0.6}] [list [expr {$float_bot_y + 0.3}]]

set rd4_head [expr {$rd4_x + $rd4_length - 1.08}]
set sb_a_x [expr {$rd4_head - 0.5}]
set sb_b_x [expr {$rd4_head + 0.5}]
set head_a [expr {$rd4_at(1) + 1.425}]
set head_b [expr {$rd4_at(2) + 1.425}]
stack $sb_a_x $head_a
stack $sb_b_x $head_b
trunk $sb_a_x $strap_y(sb_a,1) [expr {$head_a + 0.3}] \
    [list [expr {$strap_y(sb_a,1) + 0.3}] [expr {$strap_y(sb_a,2) + 0.3}]]
trunk $sb_b_x $strap_y(sb_b,1) [expr {$head_b + 0.3}] \
    [list [expr {$strap_y(sb_b,1) + 0.3}] [expr {$strap_y(sb_b,2) + 0.3}]]

# n-well, its ring and the strip between the PMOS bands
rect nwell $well_left $well_bottom $well_right $well_top
set nring_left [expr {$well_left + 0.5}]
set nring_right [expr {$well_right - 0.5}]
tap_ring n $nring_left [expr {$well_bottom + 0.5}] $nring_right [expr {$well_top - 0.5}] $ring_width
tap n $nring_left $tap3_y $nring_right [expr {$tap3_y + $ring_width}]
set content_left [expr {$nring_left + $ring_width + 0.8}]

# Rd3: D A B D over the n-well, as Rd4
set rd3_x $content_left
set rd3_l 23.02
set rd3_length [expr {$rd3_l - 0.16 + 2*2.16}]
# vdd ends to the n-well ring
array set rd3_at [resistor_row rd3 $rd3_x $rd3_y $rd3_l $rd3_length $nring_left]
set rd3_head [expr {$rd3_x + $rd3_length - 1.08}]

# PMOS cascodes side by side, then the keeper MK2 and MK1
set m5a_x [expr {$rd3_x + $rd3_length + 1.5}]
set m5b_x [expr {$m5a_x + [width_of $small_l 5] + $device_gap}]
set mk2_x [expr {$m5b_x + [width_of $small_l 5] + $device_gap}]
set mk1_x [expr {$mk2_x + [width_of $small_l 1] + $device_gap}]
set mk1_l 1
pmos m5a $m5a_x $small_p_y $small_w $small_l 5
pmos m5b $m5b_x $small_p_y $small_w $small_l 5
pmos mk2 $mk2_x $small_p_y $small_w $small_l 1
pmos mk1 $mk1_x $small_p_y $small_w $mk1_l 6
set mk1_right [expr {$mk1_x + [width_of $mk1_l 6]}]

set y $small_p_y
set keep_y [expr {$y + 0.6}]
set float_top_y [expr {$y + 1.7}]
set gate_p_y [expr {$y + 2.8}]
set fold_top_a_y [expr {$y + 3.9}]
set fold_top_b_y [expr {$y + 5.0}]
set mk2_source [strip_x $mk2_x $small_l 0]
set mk2_drain [strip_x $mk2_x $small_l 1]
set mk1_drains [strips $mk1_x $mk1_l 6 1]
set mk2_gate_x [expr {$mk2_x + 0.54}]
strap $keep_y [expr {$mk2_source - 0.3}] [expr {[lindex $mk1_drains end] + 0.3}] \
    [concat $mk2_source $mk1_drains]
strap $float_top_y [expr {$m5a_x - 0.27}] [expr {$mk2_drain + 0.3}] \
    [concat [strips $m5a_x $small_l 5 1] $mk2_drain]
strap $gate_p_y [expr {$m5b_x - 0.27}] [expr {$m5b_x + [width_of $small_l 5] + 0.27}] \
    [strips $m5b_x $small_l 5 1]
strap $fold_top_a_y [expr {$m5a_x - 0.27}] [expr {$mk2_gate_x + 0.3}] [strips $m5a_x $small_l 5 0]
strap $fold_top_b_y [expr {$m5b_x - 0.27}] [expr {$m5b_x + [width_of $small_l 5] + 0.27}] \
    [strips $m5b_x $small_l 5 0]

gate_bar $m5a_x [expr {$m5b_x + [width_of $small_l 5]}] $y $small_w p
gate_bar $mk2_x [expr {$mk2_x + [width_of $small_l 1]}] $y $small_w p
gate_bar $mk1_x $mk1_right $y $small_w p

# MK1 sources down to the ring
foreach x [strips $mk1_x $mk1_l 6 0] {
    rect metal1 [expr {$x - 0.115}] [expr {$well_bottom + 1.4}] [expr {$x + 0.115}] [expr {$y + 0.5}]
}

# MK2 gate on fold_top_a, through metal3 from the strap below
set mk2_gate [gate_stack $mk2_gate_x $y $small_w p]
trunk $mk2_gate_x $fold_top_a_y [expr {$mk2_gate + 0.3}] [list [expr {$fold_top_a_y + 0.3}]]

# top sources M3a/M3b: one row of single fingers in A B B A order, a dummy finger at each end
set m3_w 21
set m3_l 1
set m3_pitch [expr {[width_of $m3_l 1] + $island_gap}]
set m3_x [expr {($content_left + $mk1_right - 22*$m3_pitch + $island_gap)/2}]
set y $m3_y
set st_a_y [expr {$y + 17.8}]
set st_b_y [expr {$y + 18.8}]
set m3_fold_a_y [expr {$y + 0.8}]
set m3_fold_b_y [expr {$y + 1.8}]
set source(A) {}
set source(B) {}
set drain(A) {}
set drain(B) {}
set count(A) 0
set count(B) 0
set dummies 0
set x $m3_x
foreach kind {D A B B A A B B A A B B A A B B A A B B A D} {
    if {$kind eq "D"} {
        incr dummies
        pmos m3_dummy_$dummies $x $y $m3_w $m3_l 1
        dummy_ties $x $y $m3_w $m3_l p [expr {$tap3_y + $ring_width}]
    } else {
        incr count($kind)
        pmos m3[string tolower $kind]_$count($kind) $x $y $m3_w $m3_l 1
        lappend source($kind) [strip_x $x $m3_l 0]
        lappend drain($kind) [strip_x $x $m3_l 1]
    }
    set x [expr {$x + $m3_pitch}]
}
set m3_first [expr {$m3_x + $m3_pitch}]
set m3_last [expr {$m3_x + 20*$m3_pitch + [width_of $m3_l 1]}]
strap $st_a_y [expr {$m3_first - 0.27}] [expr {$m3_last + 0.27}] $source(A)
strap $st_b_y [expr {$m3_first - 0.27}] [expr {$m3_last + 0.27}] $source(B)
strap $m3_fold_a_y [expr {$m3_first - 0.27}] [expr {$m3_last + 0.27}] $drain(A)
strap $m3_fold_b_y [expr {$m3_first - 0.27}] [expr {$m3_last + 0.27}] $drain(B)
gate_bar $m3_first $m3_last $y $m3_w p

# trunks up to the top sources: folding nodes from the cascodes, st_a and st_b from the tops of Rd3a and Rd3b
set fold_top_a_x [expr {$m5a_x + 2.12}]
set fold_top_b_x [expr {$m5b_x + 2.12}]
trunk $fold_top_a_x $fold_top_a_y [expr {$m3_fold_a_y + 0.6}] \
    [list [expr {$fold_top_a_y + 0.3}] [expr {$m3_fold_a_y + 0.3}]]
trunk $fold_top_b_x $fold_top_b_y [expr {$m3_fold_b_y + 0.6}] \
    [list [expr {$fold_top_b_y + 0.3}] [expr {$m3_fold_b_y + 0.3}]]
set st_a_x [expr {$rd3_head - 0.5}]
set st_b_x [expr {$rd3_head + 0.5}]
set head_a [expr {$rd3_at(1) + 1.425}]
set head_b [expr {$rd3_at(2) + 1.425}]
stack $st_a_x $head_a
stack $st_b_x $head_b
trunk $st_a_x [expr {$head_a - 0.3}] [expr {$st_a_y + 0.6}] [list [expr {$st_a_y + 0.3}]]
trunk $st_b_x [expr {$head_b - 0.3}] [expr {$st_b_y + 0.6}] [list [expr {$st_b_y + 0.3}]]

# substrate ring and the tap strips between the NMOS rows
tap_ring p $left_x 0 $right_x $top_y $ring_width
tap p $left_x $tap1_y $right_x [expr {$tap1_y + $ring_width}]
tap p $left_x $tap2_y $right_x [expr {$tap2_y + $ring_width}]

# ports, in the schematic's order, and the inner nets that benches probe
set gate_m3 [gate_y $m3_y $m3_w p]
set gate_m5 [gate_y $small_p_y $small_w p]
set gate_m6 [gate_y $small_n_y $small_w n]
label_at vdd metal1 $nring_left [expr {$well_bottom + 0.5}] [expr {$nring_left + $ring_width}] \
    [expr {$well_bottom + 1.5}] 1
label_at vss metal1 $left_x 0 [expr {$left_x + $ring_width}] $ring_width 2
label_at vbp metal1 [expr {$m3_first + 0.31}] $gate_m3 [expr {$m3_first + 1.31}] [expr {$gate_m3 + 0.23}] 3
label_at vbp_cas metal1 [expr {$m5a_x + 0.31}] $gate_m5 [expr {$m5a_x + 1.31}] [expr {$gate_m5 + 0.23}] 4
label_at vbn_cas metal1 [expr {$m6a_x + 0.31}] $gate_m6 [expr {$m6a_x + 1.31}] [expr {$gate_m6 + 0.23}] 5
label_at fold_top_a metal3 [expr {$fold_top_a_x - 0.3}] [expr {$m3_fold_a_y - 0.4}] \
    [expr {$fold_top_a_x + 0.3}] $m3_fold_a_y 6
label_at fold_top_b metal3 [expr {$fold_top_b_x - 0.3}] [expr {$m3_fold_b_y - 0.4}] \
    [expr {$fold_top_b_x + 0.3}] $m3_fold_b_y 7
label_at fold_bot_a metal3 [expr {$fold_bot_a_x - 0.3}] [expr {$fold_bot_a_y - 1.0}] \
    [expr {$fold_bot_a_x + 0.3}] $fold_bot_a_y 8
label_at fold_bot_b metal3 [expr {$fold_bot_b_x - 0.3}] [expr {$fold_bot_b_y - 1.0}] \
    [expr {$fold_bot_b_x + 0.3}] $fold_bot_b_y 9
label_at float_top metal2 [expr {$m5a_x - 0.27}] $float_top_y [expr {$m5a_x + 0.73}] [expr {$float_top_y + 0.6}] 10
label_at float_bot metal3 [expr {$float_bot_x - 0.3}] [expr {$float_bot_y - 1.0}] \
    [expr {$float_bot_x + 0.3}] $float_bot_y 11
label_at gate_p metal2 [expr {$m5b_x - 0.27}] $gate_p_y [expr {$m5b_x + 0.73}] [expr {$gate_p_y + 0.6}] 12
label_at gate_n metal2 [expr {$m6b_x - 0.27}] $gate_n_y [expr {$m6b_x + 0.73}] [expr {$gate_n_y + 0.6}] 13
label_at itail_p metal1 [expr {$mk1_x + 0.31}] $gate_m5 [expr {$mk1_x + 1.31}] [expr {$gate_m5 + 0.23}] 14
label_at n_kill metal1 [expr {$msa_x + 0.31}] $gate_m6 [expr {$msa_x + 1.31}] [expr {$gate_m6 + 0.23}] 15
label_at st_a metal2 [expr {$m3_first - 0.27}] $st_a_y [expr {$m3_first + 0.73}] [expr {$st_a_y + 0.6}]
label_at st_b metal2 [expr {$m3_first - 0.27}] $st_b_y [expr {$m3_first + 0.73}] [expr {$st_b_y + 0.6}]
label_at sb_a metal2 [expr {$m4_pitch - 0.27}] $strap_y(sb_a,1) [expr {$m4_pitch + 0.73}] \
    [expr {$strap_y(sb_a,1) + 0.6}]
label_at sb_b metal2 [expr {$m4_pitch - 0.27}] $strap_y(sb_b,1) [expr {$m4_pitch + 0.73}] \
    [expr {$strap_y(sb_b,1) + 0.6}]
label_at keep metal2 [expr {$mk2_source - 0.3}] $keep_y [expr {$mk2_source + 0.7}] [expr {$keep_y + 0.6}]
label_at clamp_a metal2 [expr {$mca_x - 0.27}] $clamp_a_y [expr {$mca_x + 0.73}] [expr {$clamp_a_y + 0.6}]
label_at clamp_b metal2 [expr {$mcb_x - 0.27}] $clamp_b_y [expr {$mcb_x + 0.73}] [expr {$clamp_b_y + 0.6}]

select top cell
gds write summing_stage
quit -noprompt
