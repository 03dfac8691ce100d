# input_n layout: NMOS input pair, steering pair, tail mirror and their resistors (coordinates in um)

cellname create input_n
load input_n

source [file join [file dirname [info script]] common.tcl]

# 5 V nfet as the kit draws it: 0.29 um of contacted diffusion at each end of a finger
set end 0.29
set island_gap 0.6

# p-tap on 5 V diffusion, contacted to metal1 over its whole length
proc tap {x0 y0 x1 y1} {
    rect mvpsd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect mvpsc [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
    rect viali [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Fingers 50 um long leave their middle farther than 15 um from the rows above and below, so the
# input pair gets a tap column in every gap (LU.2).
proc tap_column {x y0 y1} {
    rect mvpsd [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect mvpsc [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc tap_ring {x0 y0 x1 y1 width} {
    tap $x0 $y0 $x1 [expr {$y0 + $width}]
    tap $x0 [expr {$y1 - $width}] $x1 $y1
    tap $x0 $y0 [expr {$x0 + $width}] $y1
    tap [expr {$x1 - $width}] $y0 $x1 $y1
}

# A dummy finger has gate, source and drain on vss, joined at the top and run down to the tap below
proc dummy_ties {x y w l tap_top} {
    set width [width_of $l 1]
    rect metal1 [expr {$x + 0.03}] [expr {$y + 0.13 + $w - 0.3}] [expr {$x + $width - 0.03}] \
        [expr {$y + $w + 0.52}]
    foreach j {0 1} {
        set sx [strip_x $x $l $j]
        rect metal1 [expr {$sx - 0.115}] $tap_top [expr {$sx + 0.115}] [expr {$y + 0.5}]
    }
}

# band heights
set ring_width 1.0
set tail_y 1.8
set tap2_y 13.3
set steer_y 15.1
set tap1_y 41.4
set pair_y 43.2
set inp_bus_y 94.3
set inn_bus_y 95.2
set top_y 97.3
set left_x -4.4

# trunks in the left channel
set fold_a_x -2.6
set fold_b_x -1.4

# input pair: two-finger units in A B B A order, a dummy finger at each end
set pair_w 50
set pair_l 2.5
set sa_strap [list [expr {$pair_y + 49.43}] [expr {$pair_y + 50.03}]]
set sb_strap [list [expr {$pair_y + 48.48}] [expr {$pair_y + 49.08}]]
set pair_fold(A) [list [expr {$pair_y + 24.5}] [expr {$pair_y + 25.1}]]
set pair_fold(B) [list [expr {$pair_y + 25.6}] [expr {$pair_y + 26.2}]]
set pair_source(A) $sa_strap
set pair_source(B) $sb_strap
set gate_bus(A) [list $inn_bus_y [expr {$inn_bus_y + 0.4}]]
set gate_bus(B) [list $inp_bus_y [expr {$inp_bus_y + 0.4}]]

set x 0
set count(A) 0
set count(B) 0
set dummies 0
set pair_units {}
set pair_taps {}
set pair_gap 1.2
set pair_order [concat D [lrepeat 6 A B B A] D]
foreach kind $pair_order {
    if {$x > 0} {
        lappend pair_taps [expr {$x - $pair_gap/2}]
    }
    if {$kind eq "D"} {
        incr dummies
        place m1_dummy_$dummies nfet_g5v0d10v5 $x $pair_y w $pair_w l $pair_l nf 1 guard 0 botc 0
        dummy_ties $x $pair_y $pair_w $pair_l [expr {$tap1_y + $ring_width}]
        set x [expr {$x + [width_of $pair_l 1] + $pair_gap}]
        continue
    }
    incr count($kind)
    place m1[string tolower $kind]_$count($kind) nfet_g5v0d10v5 $x $pair_y \
        w $pair_w l $pair_l nf 2 guard 0 botc 0
    lappend pair_units $x
    set drain [strip_x $x $pair_l 1]
    strip_via $drain {*}$pair_fold($kind)
    foreach j {0 2} {
        strip_via [strip_x $x $pair_l $j] {*}$pair_source($kind)
    }

    # both gate contacts of the unit, then up to its input bus
    set gate_y [expr {$pair_y + $pair_w + 0.29}]
    rect metal1 [expr {$x + 0.31}] $gate_y [expr {$x + [width_of $pair_l 2] - 0.31}] [expr {$gate_y + 0.23}]
    lassign $gate_bus($kind) bus0 bus1
    rect metal1 [expr {$drain - 0.2}] $gate_y [expr {$drain + 0.2}] $bus1
    rect via1 [expr {$drain - 0.13}] [expr {$bus0 + 0.07}] [expr {$drain + 0.13}] [expr {$bus1 - 0.07}]
    set x [expr {$x + [width_of $pair_l 2] + $pair_gap}]
}
set pair_right [expr {$x - $pair_gap}]
set pair_first [lindex $pair_units 0]
set pair_last [expr {[lindex $pair_units end] + [width_of $pair_l 2]}]

# input buses, straps and drain trunks
set bus_start [expr {[strip_x $pair_first $pair_l 1] - 0.4}]
set bus_end [expr {[strip_x [lindex $pair_units end] $pair_l 1] + 0.4}]
foreach kind {A B} {
    rect metal2 $bus_start [lindex $gate_bus($kind) 0] $bus_end [lindex $gate_bus($kind) 1]
}
rect metal2 [expr {$fold_a_x - 0.3}] [lindex $pair_fold(A) 0] $pair_last [lindex $pair_fold(A) 1]
rect metal2 [expr {$fold_b_x - 0.3}] [lindex $pair_fold(B) 0] $pair_last [lindex $pair_fold(B) 1]
via2_at $fold_a_x [expr {[lindex $pair_fold(A) 0] + 0.3}]
via2_at $fold_b_x [expr {[lindex $pair_fold(B) 0] + 0.3}]

# Rs and Rd: D A B D, whole resistors, all drawn the same way up. The generator draws the body 0.16 um
# shorter than l and extraction adds it back, so each unit is given its schematic length. An outline is
# that body plus a 2.16 um head at each end.
set column_x [expr {$pair_right + 1.5}]
set rs_top [expr {$pair_y + 0.13 + $pair_w}]
set rs_length 10.66
set rs_y [expr {$rs_top - $rs_length}]
set rd_length 33.43
set rd_y [expr {$rs_y - 1.0 - $rd_length}]
set rs_pitch [expr {2.85 + 1.0}]
set rd_pitch [expr {1.41 + 1.0}]
set rd_group_x [expr {$column_x + (4*2.85 + 3.0 - (4*1.41 + 3.0))/2}]
set names {rs_dummy_1 rsa rsb rs_dummy_2}
for {set k 0} {$k < 4} {incr k} {
    set rs_x($k) [expr {$column_x + $k*$rs_pitch}]
    place [lindex $names $k] res_high_po_2p85 $rs_x($k) $rs_y l 6.5 guard 0
}
set names {rd_dummy_1 rda rdb rd_dummy_2}
for {set k 0} {$k < 4} {incr k} {
    set rd_x($k) [expr {$rd_group_x + $k*$rd_pitch}]
    place [lindex $names $k] res_high_po_1p41 $rd_x($k) $rd_y l 29.27 guard 0
}
set column_right [expr {$rs_x(3) + 2.85}]
set right_x [expr {$column_right + 0.9 + $ring_width}]

# sources into the tops of Rsa and Rsb
set rsa_middle [expr {$rs_x(1) + 1.425}]
set rsb_middle [expr {$rs_x(2) + 1.425}]
rect metal2 [expr {$pair_first - 0.3}] [lindex $sa_strap 0] [expr {$rsa_middle + 0.5}] [lindex $sa_strap 1]
rect metal2 [expr {$pair_first - 0.3}] [lindex $sb_strap 0] [expr {$rsb_middle + 0.5}] [lindex $sb_strap 1]
rect via1 [expr {$rsa_middle - 0.3}] [lindex $sa_strap 0] [expr {$rsa_middle + 0.3}] [lindex $sa_strap 1]
rect via1 [expr {$rsb_middle - 0.3}] [lindex $sb_strap 0] [expr {$rsb_middle + 0.3}] [lindex $sb_strap 1]

# tail node between the resistor groups
set tail_x [expr {($rs_x(1) + 2.85 + $rs_x(2))/2}]
rect metal1 [expr {$rs_x(1) + 0.02}] [expr {$rs_y + 0.3}] [expr {$rs_x(2) + 2.83}] [expr {$rs_y + 1.8}]
rect metal1 [expr {$rd_x(1) + 0.05}] [expr {$rd_y + $rd_length - 1.8}] [expr {$rd_x(2) + 1.36}] \
    [expr {$rd_y + $rd_length - 0.3}]
rect metal1 [expr {$tail_x - 0.25}] [expr {$rd_y + $rd_length - 1.8}] [expr {$tail_x + 0.25}] \
    [expr {$rs_y + 1.8}]
set tail_stack_y [expr {$rs_y - 0.5}]
stack $tail_x $tail_stack_y

# dummy resistors shorted end to end, tied across to the pair's end finger and to the ring
set pair_end_strip [strip_x [expr {$pair_right - [width_of $pair_l 1]}] $pair_l 1]
set rs_tie_y [expr {$rs_y + $rs_length/2}]
set rd_tie_y [expr {$rd_y + $rd_length/2}]
foreach k {0 3} {
    set middle [expr {$rs_x($k) + 1.425}]
    rect metal1 [expr {$middle - 0.45}] [expr {$rs_y + 0.3}] [expr {$middle + 0.45}] [expr {$rs_top - 0.3}]
    set middle [expr {$rd_x($k) + 0.705}]
    rect metal1 [expr {$middle - 0.25}] [expr {$rd_y + 0.3}] [expr {$middle + 0.25}] \
        [expr {$rd_y + $rd_length - 0.3}]
}
rect metal1 [expr {$pair_end_strip - 0.115}] [expr {$rs_tie_y - 0.3}] [expr {$rs_x(0) + 1.425}] \
    [expr {$rs_tie_y + 0.3}]
rect metal1 [expr {$pair_end_strip - 0.115}] [expr {$rd_tie_y - 0.3}] [expr {$rd_x(0) + 0.705}] \
    [expr {$rd_tie_y + 0.3}]
rect metal1 [expr {$rs_x(3) + 1.425}] [expr {$rs_tie_y - 0.3}] $right_x [expr {$rs_tie_y + 0.3}]
rect metal1 [expr {$rd_x(3) + 0.705}] [expr {$rd_tie_y - 0.3}] $right_x [expr {$rd_tie_y + 0.3}]

# bottoms of Rda and Rdb down to the steering sources
set da_x [expr {$rd_x(1) + 0.705}]
set db_x [expr {$rd_x(2) + 0.705}]
set rd_stack_y [expr {$rd_y + 1.1}]
stack $da_x $rd_stack_y
stack $db_x $rd_stack_y

# steering pair: same arrangement as the input pair, gates on itail_n
set steer_w 25
set steer_l 4
set steer_fold(A) [list [expr {$steer_y + 10.0}] [expr {$steer_y + 10.6}]]
set steer_fold(B) [list [expr {$steer_y + 11.1}] [expr {$steer_y + 11.7}]]
set steer_source(A) [list [expr {$steer_y + 22.5}] [expr {$steer_y + 23.1}]]
set steer_source(B) [list [expr {$steer_y + 23.6}] [expr {$steer_y + 24.2}]]

set x 0
set count(A) 0
set count(B) 0
set dummies 0
set steer_units {}
foreach kind {D A B B A A B B A D} {
    if {$kind eq "D"} {
        incr dummies
        place md_dummy_$dummies nfet_g5v0d10v5 $x $steer_y w $steer_w l $steer_l nf 1 guard 0 botc 0
        dummy_ties $x $steer_y $steer_w $steer_l [expr {$tap2_y + $ring_width}]
        set x [expr {$x + [width_of $steer_l 1] + $island_gap}]
        continue
    }
    incr count($kind)
    place md[string tolower $kind]_$count($kind) nfet_g5v0d10v5 $x $steer_y \
        w $steer_w l $steer_l nf 2 guard 0 botc 0
    lappend steer_units $x
    strip_via [strip_x $x $steer_l 1] {*}$steer_fold($kind)
    foreach j {0 2} {
        strip_via [strip_x $x $steer_l $j] {*}$steer_source($kind)
    }
    set x [expr {$x + [width_of $steer_l 2] + $island_gap}]
}
set steer_first [lindex $steer_units 0]
set steer_last [expr {[lindex $steer_units end] + [width_of $steer_l 2]}]

# one gate bar over every steering unit carries itail_n
set steer_gate_y [expr {$steer_y + $steer_w + 0.29}]
rect metal1 [expr {$steer_first + 0.31}] $steer_gate_y [expr {$steer_last - 0.31}] [expr {$steer_gate_y + 0.23}]

rect metal2 [expr {$fold_a_x - 0.3}] [lindex $steer_fold(A) 0] $steer_last [lindex $steer_fold(A) 1]
rect metal2 [expr {$fold_b_x - 0.3}] [lindex $steer_fold(B) 0] $steer_last [lindex $steer_fold(B) 1]
via2_at $fold_a_x [expr {[lindex $steer_fold(A) 0] + 0.3}]
via2_at $fold_b_x [expr {[lindex $steer_fold(B) 0] + 0.3}]
set source_end [expr {max($steer_last, $db_x + 0.45)}]
foreach kind {A B} {
    rect metal2 [expr {$steer_first - 0.3}] [lindex $steer_source($kind) 0] $source_end [lindex $steer_source($kind) 1]
}
via2_at $da_x [expr {[lindex $steer_source(A) 0] + 0.3}]
via2_at $db_x [expr {[lindex $steer_source(B) 0] + 0.3}]
rect metal3 [expr {$da_x - 0.25}] [lindex $steer_source(A) 0] [expr {$da_x + 0.25}] [expr {$rd_stack_y + 0.3}]
rect metal3 [expr {$db_x - 0.25}] [lindex $steer_source(B) 0] [expr {$db_x + 0.25}] [expr {$rd_stack_y + 0.3}]

# drain trunks to the ports
set fold_bottom [lindex $steer_fold(A) 0]
set fold_top [lindex $pair_fold(B) 1]
rect metal3 [expr {$fold_a_x - 0.3}] $fold_bottom [expr {$fold_a_x + 0.3}] $fold_top
rect metal3 [expr {$fold_b_x - 0.3}] $fold_bottom [expr {$fold_b_x + 0.3}] $fold_top

# tail mirror: ten units with the diode in the middle, sources straight down to the ring
set tail_w 10
set tail_l 1
set tail_width [width_of $tail_l 1]
set tail_x0 [expr {$column_right - 11*$tail_width - 10*$island_gap}]
set tail_strap [list [expr {$tail_y + 4.7}] [expr {$tail_y + 5.3}]]
set tail_gate_y [expr {$tail_y + $tail_w + 0.29}]
set x $tail_x0
set units 0
foreach kind {T T T T T D T T T T T} {
    if {$kind eq "D"} {
        place mt0 nfet_g5v0d10v5 $x $tail_y w $tail_w l $tail_l nf 1 guard 0 botc 0
        set drain [strip_x $x $tail_l 1]
        rect metal1 [expr {$drain - 0.115}] [expr {$tail_gate_y - 0.4}] [expr {$drain + 0.115}] \
            [expr {$tail_gate_y + 0.23}]
    } else {
        incr units
        place mt_$units nfet_g5v0d10v5 $x $tail_y w $tail_w l $tail_l nf 1 guard 0 botc 0
        strip_via [strip_x $x $tail_l 1] {*}$tail_strap
    }
    set source [strip_x $x $tail_l 0]
    rect metal1 [expr {$source - 0.115}] [expr {$ring_width - 0.1}] [expr {$source + 0.115}] [expr {$tail_y + 0.5}]
    set x [expr {$x + $tail_width + $island_gap}]
}
set tail_right [expr {$x - $island_gap}]
rect metal1 [expr {$tail_x0 + 0.31}] $tail_gate_y [expr {$tail_right - 0.31}] [expr {$tail_gate_y + 0.41}]
rect metal2 [expr {$tail_x0 - 0.3}] [lindex $tail_strap 0] [expr {$tail_right + 0.3}] [lindex $tail_strap 1]
via2_at $tail_x [expr {[lindex $tail_strap 0] + 0.3}]
rect metal3 [expr {$tail_x - 0.25}] [lindex $tail_strap 0] [expr {$tail_x + 0.25}] [expr {$tail_stack_y + 0.3}]

# Rst: four units in series, laid flat and stacked with Rst1 at the bottom
set rst_x 0.6
set rst_length 37.73
set rst_pitch [expr {0.69 + 1.0}]
set rst_top_middle [expr {$tail_gate_y + 0.205}]
for {set k 0} {$k < 4} {incr k} {
    set rst_middle($k) [expr {$rst_top_middle - (3 - $k)*$rst_pitch}]
    place_turned rst[expr {$k + 1}] res_high_po_0p69 $rst_x [expr {$rst_middle($k) - 0.345}] l 33.57 guard 0
}
set rst_left [expr {$rst_x + 1.08}]
set rst_right [expr {$rst_x + $rst_length - 1.08}]
foreach {side low high} [list $rst_left 0 1 $rst_right 1 2 $rst_left 2 3] {
    rect metal1 [expr {$side - 0.6}] $rst_middle($low) [expr {$side + 0.6}] $rst_middle($high)
}

# itail_n from the steering gate bar down to Rst1, tgate from Rst4 across to the tail gates
set itail_stack_y [expr {$steer_gate_y + 0.3}]
rect metal1 [expr {$rst_right - 0.3}] $steer_gate_y [expr {$rst_right + 0.3}] [expr {$itail_stack_y + 0.3}]
stack $rst_right $itail_stack_y
stack $rst_right $rst_middle(0)
rect metal3 [expr {$rst_right - 0.25}] [expr {$rst_middle(0) - 0.3}] [expr {$rst_right + 0.25}] \
    [expr {$itail_stack_y + 0.3}]
rect metal1 $rst_right $tail_gate_y [expr {$tail_x0 + 0.5}] [expr {$tail_gate_y + 0.41}]

# substrate ring and the tap strips between the bands
tap_ring $left_x 0 $right_x $top_y $ring_width
tap $left_x $tap2_y $right_x [expr {$tap2_y + $ring_width}]
tap $left_x $tap1_y [expr {$pair_right + 0.8}] [expr {$tap1_y + $ring_width}]
foreach column $pair_taps {
    tap_column $column $tap1_y $top_y
}

# ports, in the schematic's order, and the inner nets that benches probe
label_at vss metal1 $left_x 0 [expr {$left_x + $ring_width}] $ring_width 1
label_at inn metal2 $bus_start [lindex $gate_bus(A) 0] [expr {$bus_start + 1.0}] [lindex $gate_bus(A) 1] 3
label_at inp metal2 [expr {$bus_end - 1.0}] [lindex $gate_bus(B) 0] $bus_end [lindex $gate_bus(B) 1] 2
label_at itail_n metal1 [expr {$steer_first + 0.31}] $steer_gate_y [expr {$steer_first + 1.31}] \
    [expr {$steer_gate_y + 0.23}] 4
label_at fold_top_a metal3 [expr {$fold_a_x - 0.3}] [expr {$fold_top - 1.0}] [expr {$fold_a_x + 0.3}] $fold_top 5
label_at fold_top_b metal3 [expr {$fold_b_x - 0.3}] $fold_bottom [expr {$fold_b_x + 0.3}] [expr {$fold_bottom + 1.0}] 6
label_at sa metal2 $pair_first [lindex $sa_strap 0] [expr {$pair_first + 1.0}] [lindex $sa_strap 1]
label_at sb metal2 [expr {$pair_right - 1.0}] [lindex $sb_strap 0] $pair_right [lindex $sb_strap 1]
label_at tail metal3 [expr {$tail_x - 0.25}] [expr {$tail_stack_y - 1.0}] [expr {$tail_x + 0.25}] $tail_stack_y
label_at da metal3 [expr {$da_x - 0.25}] [lindex $steer_source(A) 0] [expr {$da_x + 0.25}] [lindex $steer_source(A) 1]
label_at db metal3 [expr {$db_x - 0.25}] [expr {$rd_stack_y - 1.0}] [expr {$db_x + 0.25}] $rd_stack_y
label_at tgate metal1 [expr {$rst_right + 1.5}] $tail_gate_y [expr {$rst_right + 2.5}] [expr {$tail_gate_y + 0.41}]

select top cell
gds write input_n
quit -noprompt
