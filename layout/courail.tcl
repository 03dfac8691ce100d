# courail macro: the drawn leaves placed by coordinates and joined with straight straps (coordinates in um)

source [file join [file dirname [info script]] common.tcl]

set leaves {bias_tree input_n input_p summing_stage class_ab output_stage level_shifter mode_switches}
foreach leaf $leaves {
    gds read $leaf.gds
}
cellname create courail
load courail

# Each leaf is placed by the lower left corner of its bounding box, in one of Magic's orientations. A point of a
# leaf, in the leaf's own coordinates, is found in the macro through the same placement.
set scale [cif scale out]
array set turn {0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}}

proc cell_box {cell} {
    load $cell
    select top cell
    set values [box values]
    load courail
    set box {}
    foreach value $values {
        lappend box [expr {$value*$::scale}]
    }
    return $box
}

proc turned {orientation x y} {
    lassign $::turn($orientation) a b c d
    return [list [expr {$a*$x + $b*$y}] [expr {$c*$x + $d*$y}]]
}

proc put {instance cell x y {orientation 0}} {
    lassign [cell_box $cell] x0 y0 x1 y1
    lassign [turned $orientation $x0 $y0] ax ay
    lassign [turned $orientation $x1 $y1] bx by
    set origin_x [expr {$x - min($ax, $bx)}]
    set origin_y [expr {$y - min($ay, $by)}]
    select clear
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [coord $origin_x] [coord $origin_y]
    identify $instance
    select clear
    set ::placed($instance) [list $origin_x $origin_y $orientation]
    set ::outline($instance) [list $x $y [expr {$x + abs($bx - $ax)}] [expr {$y + abs($by - $ay)}]]
}

proc at {instance x y} {
    lassign $::placed($instance) origin_x origin_y orientation
    lassign [turned $orientation $x $y] dx dy
    return [list [expr {$origin_x + $dx}] [expr {$origin_y + $dy}]]
}

# leaf rectangle, in the leaf's coordinates, painted in the macro
proc leaf_rect {instance layer x0 y0 x1 y1} {
    lassign [at $instance $x0 $y0] ax ay
    lassign [at $instance $x1 $y1] bx by
    rect $layer [tcl::mathfunc::min $ax $bx] [tcl::mathfunc::min $ay $by] \
        [tcl::mathfunc::max $ax $bx] [tcl::mathfunc::max $ay $by]
}

# via stack from layer up to metal4 at a leaf point, with a metal4 landing pad; returns the point in the macro
proc land {instance layer x y} {
    lassign [at $instance $x $y] mx my
    if {$layer eq "metal1"} {
        stack $mx $my
    } elseif {$layer eq "metal2"} {
        via2_at $mx $my
    }
    if {$layer ne "metal3"} {
        rect metal3 [expr {$mx - 0.3}] [expr {$my - 0.3}] [expr {$mx + 0.3}] [expr {$my + 0.3}]
    }
    rect via3 [expr {$mx - 0.16}] [expr {$my - 0.16}] [expr {$mx + 0.16}] [expr {$my + 0.16}]
    rect metal4 [expr {$mx - 0.25}] [expr {$my - 0.25}] [expr {$mx + 0.25}] [expr {$my + 0.25}]
    return [list $mx $my]
}

# metal4 to metal5 at a point
proc via45 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# the same stack taken on to metal5, for a strap that must cross metal4
proc land5 {instance layer x y} {
    lassign [land $instance $layer $x $y] mx my
    via45 $mx $my
    return [list $mx $my]
}

# A strap is a named straight line between two points in the macro, one coordinate shared, drawn width wide about
# the line and half a width past each end: metal4 for a signal, metal5 for a supply or a signal that crosses metal4,
# metal2 in the test path's channel.
proc strap {name layer width from to} {
    lassign $from x0 y0
    lassign $to x1 y1
    if {abs($x0 - $x1) > 0.001 && abs($y0 - $y1) > 0.001} {
        error "strap $name is not straight"
    }
    set half [expr {$width/2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc y_of {instance y} {
    return [lindex [at $instance 0 $y] 1]
}
proc leaf_y {instance macro_y} {
    return [expr {$macro_y - [lindex $::placed($instance) 1]}]
}

# macro outline
set macro_right 548.0
set macro_top 264.0

# a leaf's metal1 ring taken up to a metal5 pad, with two cuts a via level; returns the point in the macro
proc ring_tap {instance x y} {
    lassign [at $instance $x $y] mx my
    rect metal1 [expr {$mx - 0.5}] [expr {$my - 0.5}] [expr {$mx + 0.5}] [expr {$my + 0.5}]
    rect via1 [expr {$mx - 0.4}] [expr {$my - 0.2}] [expr {$mx + 0.4}] [expr {$my + 0.2}]
    rect metal2 [expr {$mx - 0.6}] [expr {$my - 0.6}] [expr {$mx + 0.6}] [expr {$my + 0.6}]
    rect via2 [expr {$mx - 0.45}] [expr {$my - 0.2}] [expr {$mx + 0.45}] [expr {$my + 0.2}]
    rect metal3 [expr {$mx - 0.6}] [expr {$my - 0.6}] [expr {$mx + 0.6}] [expr {$my + 0.6}]
    rect via3 [expr {$mx - 0.5}] [expr {$my - 0.2}] [expr {$mx + 0.5}] [expr {$my + 0.2}]
    via45 $mx $my
    return [list $mx $my]
}

# A supply port's metal2, in leaf coordinates, covered by metal3 to metal5 plates with via arrays; returns the
# plate's centre in the macro
proc supply_plate {instance x0 y0 x1 y1} {
    lassign [at $instance $x0 $y0] ax ay
    lassign [at $instance $x1 $y1] bx by
    set left [expr {min($ax, $bx)}]
    set right [expr {max($ax, $bx)}]
    set low [expr {min($ay, $by)}]
    set high [expr {max($ay, $by)}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $left $low $right $high
    }
    rect via2 [expr {$left + 0.2}] [expr {$low + 0.2}] [expr {$right - 0.2}] [expr {$high - 0.2}]
    rect via3 [expr {$left + 0.2}] [expr {$low + 0.2}] [expr {$right - 0.2}] [expr {$high - 0.2}]
    rect via4 [expr {$left + 0.4}] [expr {$low + 0.4}] [expr {$right - 0.4}] [expr {$high - 0.4}]
    return [list [expr {($left + $right)/2}] [expr {($low + $high)/2}]]
}

# Placement: the core in the middle, output_stage to its right on the out side

set bottom 14.0
put xsum summing_stage 232.0 $bottom
lassign $outline(xsum) sum_left sum_bottom sum_right sum_top
put xin_n input_n 24.0 [expr {$sum_top - 97.7}] h
put xin_p input_p 60.0 30.0
put xout output_stage 330.0 $bottom

# class_ab above the output stage's left end, its gate_p bar level with the summing stage's
set class_ab_bottom [expr {[y_of xsum 87.22] - 9.10 + [lindex [cell_box class_ab] 1]}]
put xab class_ab 330.0 $class_ab_bottom

# bias_tree beside class_ab, and the test path along the top edge under the 1.8 V pins: the three level shifters
# side by side, a channel, then mode_switches above the bias tree
put xbias bias_tree 372.0 92.0
set test_bottom 234.0
put xls_n level_shifter 229.0 $test_bottom
put xls_p level_shifter 271.0 $test_bottom
put xls_m level_shifter 313.0 $test_bottom
put xmode mode_switches 372.0 $test_bottom

# Access to the core's ports: metal2 buses run out past their ends (overlapping them, since Magic's hierarchical
# check reads an abutting piece as a spacing error), metal1 gate bars rise into the gap
# between their strips and the tap row above

leaf_rect xin_n metal2 169.92 95.20 171.20 95.60
leaf_rect xin_n metal2 169.92 94.30 172.40 94.70
leaf_rect xin_p metal2 103.66 29.10 104.70 29.70
leaf_rect xin_p metal2 103.66 28.00 105.90 28.60
leaf_rect xin_p metal2 0.30 54.40 2.30 54.80
leaf_rect xin_p metal2 1.50 55.20 2.30 55.60
leaf_rect xsum metal1 71.70 108.23 72.30 108.85
leaf_rect xsum metal1 51.70 78.29 52.30 79.90
leaf_rect xsum metal2 58.15 52.03 59.70 52.63
leaf_rect xsum metal2 80.51 86.92 81.90 87.52
leaf_rect xsum metal2 82.20 85.82 83.60 86.42

# Landing points, each at a height that lets its strap run straight where it can

set fold_top_a_y 150.0
set fold_top_b_y 140.0
set p(in_n.fold_top_a) [land xin_n metal3 -2.60 [leaf_y xin_n $fold_top_a_y]]
set p(in_n.fold_top_b) [land xin_n metal3 -1.40 [leaf_y xin_n $fold_top_b_y]]
set p(sum.fold_top_a) [land xsum metal3 63.38 [leaf_y xsum $fold_top_a_y]]
set p(sum.fold_top_b) [land xsum metal3 64.78 [leaf_y xsum $fold_top_b_y]]

set p(in_p.fold_bot_a) [land xin_p metal2 105.60 28.30]
set p(in_p.fold_bot_b) [land xin_p metal2 104.40 29.40]
set p(sum.fold_bot_a) [land xsum metal3 44.14 [leaf_y xsum [lindex $p(in_p.fold_bot_a) 1]]]
set p(sum.fold_bot_b) [land xsum metal3 46.94 [leaf_y xsum [lindex $p(in_p.fold_bot_b) 1]]]

set p(out.fold_bot_b) [land xout metal3 0.50 35.10]
set p(sum.miller_bot) [land xsum metal3 46.94 [leaf_y xsum [lindex $p(out.fold_bot_b) 1]]]

set p(in_n.inn) [land xin_n metal2 170.90 95.40]
set p(in_n.inp) [land xin_n metal2 172.10 94.50]
set p(in_n.itail_n) [land xin_n metal3 37.25 30.00]
set p(in_p.inn) [land xin_p metal2 0.60 54.60]
set p(in_p.inp) [land xin_p metal2 1.80 55.40]
set p(sum.vbp) [land xsum metal3 17.06 165.00]
set p(sum.vbp_cas) [land xsum metal1 72.00 108.55]
set p(sum.vbn_cas) [land5 xsum metal1 52.00 79.60]
set p(sum.gate_p) [land xsum metal2 81.60 87.22]
set p(sum.float_top) [land xsum metal2 83.30 86.12]
set p(sum.float_bot) [land xsum metal3 45.54 51.00]
set p(ab.float_top) [land xab metal2 4.00 7.10]
set p(ab.float_bot) [land xab metal2 2.00 6.10]
set p(ab.gate_p) [land xab metal2 16.70 9.10]
set p(ab.gate_n) [land5 xab metal2 24.00 8.10]
set p(sum.gate_n5) [land5 xsum metal2 59.40 52.33]
set p(out.gate_n) [land5 xout metal2 0.50 1.90]
set p(out.gate_p) [land xout metal2 0.50 70.10]
set p(out.fold_top_b) [land5 xout metal3 3.00 36.90]
set p(sum.miller_top) [land5 xsum metal3 64.78 86.00]

proc corner {a b} {
    return [list [lindex $a 0] [lindex $b 1]]
}

# Folding nodes

strap fold_top_a metal4 0.5 $p(in_n.fold_top_a) $p(sum.fold_top_a)
strap fold_top_b metal4 0.5 $p(in_n.fold_top_b) $p(sum.fold_top_b)
strap fold_bot_a metal4 0.5 $p(in_p.fold_bot_a) $p(sum.fold_bot_a)
strap fold_bot_b metal4 0.5 $p(in_p.fold_bot_b) $p(sum.fold_bot_b)
strap miller_bot metal4 0.5 $p(out.fold_bot_b) $p(sum.miller_bot)

# The top Miller capacitor's folding node rises on metal5 over the bottom one's strap and gate_n
strap miller_top_across metal5 1.6 $p(out.fold_top_b) [corner $p(sum.miller_top) $p(out.fold_top_b)]
strap miller_top_up metal5 1.6 [corner $p(sum.miller_top) $p(out.fold_top_b)] $p(sum.miller_top)

# Class-AB control: floating sources and output gates
set float_top_jog_x 327.0
strap float_top_out metal4 0.5 $p(sum.float_top) [list $float_top_jog_x [lindex $p(sum.float_top) 1]]
strap float_top_jog metal4 0.5 [list $float_top_jog_x [lindex $p(sum.float_top) 1]] \
    [list $float_top_jog_x [lindex $p(ab.float_top) 1]]
strap float_top_in metal4 0.5 [list $float_top_jog_x [lindex $p(ab.float_top) 1]] $p(ab.float_top)
strap float_bot_up metal4 0.5 $p(sum.float_bot) [corner $p(sum.float_bot) $p(ab.float_bot)]
strap float_bot_across metal4 0.5 [corner $p(sum.float_bot) $p(ab.float_bot)] $p(ab.float_bot)
strap gate_p_across metal4 0.5 $p(sum.gate_p) $p(ab.gate_p)

# gate_n on metal5: down from the summing stage, across to the output stage's bus, up to class_ab
strap gate_n_down metal5 1.6 $p(sum.gate_n5) [corner $p(sum.gate_n5) $p(out.gate_n)]
strap gate_n_across metal5 1.6 [corner $p(sum.gate_n5) $p(out.gate_n)] [corner $p(ab.gate_n) $p(out.gate_n)]
strap gate_n_up metal5 1.6 [corner $p(ab.gate_n) $p(out.gate_n)] $p(ab.gate_n)

# Output PMOS gate: up on metal5 from the output stage's bus to class_ab, over the floating-source straps
set p(out.gate_p5) [land5 xout metal2 0.50 70.10]
set p(ab.gate_p5) [land5 xab metal2 16.70 9.10]
strap gate_p_up metal5 1.6 $p(out.gate_p5) [corner $p(out.gate_p5) $p(ab.gate_p5)]
strap gate_p_to_class_ab metal5 1.6 [corner $p(out.gate_p5) $p(ab.gate_p5)] $p(ab.gate_p5)

# Bias tree. Its outputs leave its left edge: iab_n and vbp_cas straight across on metal4, iab_p and vbn_cas on
# metal5, and vbp, itail_n, itail_p and imon on metal4 risers over the block, turning left in order of height so
# that no strap crosses another. itail_n and itail_p go on up to mode_switches on metal5.
set p(bias.iab_n) [land xbias metal2 2.50 111.50]
set p(bias.vbp_cas) [land xbias metal2 1.00 117.41]
set p(bias.iab_p) [land5 xbias metal2 3.50 3.33]
set p(bias.vbn_cas) [land5 xbias metal2 16.00 114.70]
set p(bias.vbp) [land xbias metal2 22.00 8.93]
set p(bias.itail_n) [land xbias metal2 26.00 112.30]
set p(bias.itail_p) [land xbias metal2 31.00 4.13]
set p(bias.imon) [land xbias metal2 38.50 2.53]
set p(bias.iref) [land xbias metal3 20.00 1.00]
set p(ab.iab_n) [land xab metal2 11.00 26.69]
set p(ab.iab_p) [land5 xab metal2 7.00 32.39]
set p(sum.vbp) [land xsum metal3 17.06 178.50]
set p(in_p.itail_p) [land5 xin_p metal1 112.40 23.915]
set p(mode.itail_n) [land5 xmode metal2 26.00 1.80]
set p(mode.itail_p) [land5 xmode metal2 31.00 13.35]
set p(mode.imon) [land xmode metal2 38.50 14.50]
set p(mode.ibias_out) [land xmode metal3 35.70 15.00]

set iab_n_x 366.0
set iab_p_x 362.0
strap iab_n_out metal4 0.5 $p(bias.iab_n) [list $iab_n_x [lindex $p(bias.iab_n) 1]]
strap iab_n_down metal4 0.5 [list $iab_n_x [lindex $p(bias.iab_n) 1]] [list $iab_n_x [lindex $p(ab.iab_n) 1]]
strap iab_n_in metal4 0.5 [list $iab_n_x [lindex $p(ab.iab_n) 1]] $p(ab.iab_n)
strap iab_p_out metal5 1.6 $p(bias.iab_p) [list $iab_p_x [lindex $p(bias.iab_p) 1]]
strap iab_p_up metal5 1.6 [list $iab_p_x [lindex $p(bias.iab_p) 1]] [list $iab_p_x [lindex $p(ab.iab_p) 1]]
strap iab_p_in metal5 1.6 [list $iab_p_x [lindex $p(ab.iab_p) 1]] $p(ab.iab_p)
strap vbp_cas_across metal4 0.5 $p(bias.vbp_cas) [corner $p(sum.vbp_cas) $p(bias.vbp_cas)]
strap vbp_cas_down metal4 0.5 [corner $p(sum.vbp_cas) $p(bias.vbp_cas)] $p(sum.vbp_cas)
strap vbn_cas_across metal5 1.6 $p(bias.vbn_cas) [corner $p(sum.vbn_cas) $p(bias.vbn_cas)]
strap vbn_cas_down metal5 1.6 [corner $p(sum.vbn_cas) $p(bias.vbn_cas)] $p(sum.vbn_cas)

set vbp_turn 222.0
set itail_n_turn 226.0
set itail_p_turn 230.0
proc up_to {point y} {
    return [list [lindex $point 0] $y]
}
strap vbp_rise metal4 0.5 $p(bias.vbp) [up_to $p(bias.vbp) $vbp_turn]
strap vbp_across metal4 0.5 [up_to $p(bias.vbp) $vbp_turn] [up_to $p(sum.vbp) $vbp_turn]
strap vbp_down metal4 0.5 [up_to $p(sum.vbp) $vbp_turn] $p(sum.vbp)
strap itail_n_rise metal4 0.5 $p(bias.itail_n) [up_to $p(bias.itail_n) $itail_n_turn]
strap itail_n_across metal4 0.5 [up_to $p(bias.itail_n) $itail_n_turn] [up_to $p(in_n.itail_n) $itail_n_turn]
strap itail_n_down metal4 0.5 [up_to $p(in_n.itail_n) $itail_n_turn] $p(in_n.itail_n)
via45 {*}[up_to $p(bias.itail_n) $itail_n_turn]
strap itail_n_to_mode metal5 1.6 [up_to $p(bias.itail_n) $itail_n_turn] $p(mode.itail_n)
strap itail_p_rise metal4 0.5 $p(bias.itail_p) [up_to $p(bias.itail_p) $itail_p_turn]
strap itail_p_across metal4 0.5 [up_to $p(bias.itail_p) $itail_p_turn] [up_to $p(in_p.itail_p) $itail_p_turn]
via45 {*}[up_to $p(in_p.itail_p) $itail_p_turn]
strap itail_p_down metal5 1.6 [up_to $p(in_p.itail_p) $itail_p_turn] $p(in_p.itail_p)
via45 {*}[up_to $p(bias.itail_p) $itail_p_turn]
strap itail_p_to_mode metal5 1.6 [up_to $p(bias.itail_p) $itail_p_turn] $p(mode.itail_p)
strap imon_rise metal4 0.5 $p(bias.imon) $p(mode.imon)

# iref out to the right edge above the output stage
set iref_y 90.2
strap iref_down metal4 0.5 $p(bias.iref) [list [lindex $p(bias.iref) 0] $iref_y]
strap iref_pin metal4 0.5 [list [lindex $p(bias.iref) 0] $iref_y] [list [expr {$macro_right - 0.25}] $iref_y]

# bias_tree's supplies: vdd from the summing stage's n-well ring, vss from class_ab's substrate ring
proc metal2_tie {name from_instance from_x to_instance to_x to_y} {
    lassign [at $to_instance $to_x $to_y] tx ty
    lassign [at $from_instance $from_x [leaf_y $from_instance $ty]] fx
    rect metal2 [expr {min($fx, $tx) - 0.3}] [expr {$ty - 0.3}] [expr {max($fx, $tx) + 0.3}] [expr {$ty + 0.3}]
    rect via1 [expr {$fx - 0.13}] [expr {$ty - 0.13}] [expr {$fx + 0.13}] [expr {$ty + 0.13}]
}
metal2_tie vdd_bias_tree xsum 85.32 xbias 1.75 99.20
metal2_tie vss_bias_tree xab 28.20 xbias 0.50 37.30

# Test path: the level shifters' outputs to mode_switches' inputs. The nearest shifter's outputs run out on
# metal2, the other two on metal5 rows over their neighbours; each net drops to its input in its own metal3 lane
# of the channel and runs in on metal2.
proc lane {name x from to} {
    rect metal3 [expr {$x - 0.25}] [expr {min($from, $to) - 0.3}] [expr {$x + 0.25}] [expr {max($from, $to) + 0.3}]
}
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2_at $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc via35 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via45 $x $y
}
set row_a [y_of xls_p 2.70]
set row_b 240.30
set row_c [y_of xls_p 14.50]
set row_d 252.20
set p(ls_p.out) [land5 xls_p metal2 34.00 2.70]
set p(ls_p.out_b) [land5 xls_p metal2 34.00 14.50]
set p(ls_n.out) [land5 xls_n metal2 34.00 2.70]
set p(ls_n.out_b) [land5 xls_n metal2 34.00 14.50]
lassign [at xls_m 34.70 2.70] ls_m_edge monitor_h_y
set monitor_hb_y [y_of xls_m 14.50]

foreach {net lane_x source_y input_y} [list \
        n_off_hb 360.0 $row_d 10.10 \
        p_off_hb 362.0 $row_c 8.30 \
        n_off_h 364.0 $row_b 7.40 \
        p_off_h 366.0 $row_a 5.60 \
        monitor_hb 368.0 $monitor_hb_y 6.50 \
        monitor_h 370.0 $monitor_h_y 9.20] {
    set mode_x [lindex [at xmode 0.50 0] 0]
    set to_y [y_of xmode $input_y]
    lane ${net}_lane $lane_x $source_y $to_y
    via2_pad $lane_x $to_y
    strap ${net}_in metal2 0.6 [list $lane_x $to_y] [list $mode_x $to_y]
    set lane_top($net) [list $lane_x $source_y]
}
foreach net {monitor_h monitor_hb} {
    lassign $lane_top($net) lane_x source_y
    via2_pad $lane_x $source_y
    strap ${net}_out metal2 0.6 [list $ls_m_edge $source_y] $lane_top($net)
}
foreach net {n_off_hb p_off_hb n_off_h p_off_h} {
    via35 {*}$lane_top($net)
}
strap p_off_h_row metal5 1.6 $p(ls_p.out) $lane_top(p_off_h)
strap p_off_hb_row metal5 1.6 $p(ls_p.out_b) $lane_top(p_off_hb)
strap n_off_h_jog metal5 1.6 $p(ls_n.out) [up_to $p(ls_n.out) $row_b]
strap n_off_h_row metal5 1.6 [up_to $p(ls_n.out) $row_b] $lane_top(n_off_h)
strap n_off_hb_jog metal5 1.6 $p(ls_n.out_b) [up_to $p(ls_n.out_b) $row_d]
strap n_off_hb_row metal5 1.6 [up_to $p(ls_n.out_b) $row_d] $lane_top(n_off_hb)

# 1.8 V inputs straight down from their pins at the top edge
foreach {instance pin} {xls_n n_off xls_p p_off xls_m bias_monitor} {
    set p($pin) [land $instance metal2 2.50 8.00]
    strap ${pin}_pin metal4 0.6 $p($pin) [up_to $p($pin) [expr {$macro_top - 0.3}]]
}

# vdd_logic: a metal5 rail over the shifters' tops joins their vdd_logic trunks, and its pin drops to it on metal4
set vdd_logic_y 255.6
foreach instance {xls_n xls_p xls_m} {
    lassign [at $instance 5.58 20.80] trunk_x trunk_top
    rect metal3 [expr {$trunk_x - 0.3}] [expr {$trunk_top - 0.5}] [expr {$trunk_x + 0.3}] [expr {$vdd_logic_y + 0.6}]
    via35 $trunk_x $vdd_logic_y
    lappend vdd_logic_trunks $trunk_x
}
strap vdd_logic_rail metal5 1.6 [list [lindex $vdd_logic_trunks 0] $vdd_logic_y] \
    [list [lindex $vdd_logic_trunks end] $vdd_logic_y]
set vdd_logic_pin_x 240.0
via45 $vdd_logic_pin_x $vdd_logic_y
strap vdd_logic_pin metal4 0.6 [list $vdd_logic_pin_x $vdd_logic_y] [list $vdd_logic_pin_x [expr {$macro_top - 0.3}]]

# test path supplies: vdd trunks up into the vdd strap, vss trunks joined along the bottom and taken down to the
# summing stage's ring
set vdd_tap_y [expr {$macro_top - 4.0}]
foreach {instance x} {xls_n 32.485 xls_p 32.485 xls_m 32.485 xmode 2.50} {
    lassign [at $instance $x 20.80] trunk_x trunk_top
    rect metal3 [expr {$trunk_x - 0.3}] [expr {$trunk_top - 0.5}] [expr {$trunk_x + 0.3}] [expr {$vdd_tap_y + 0.6}]
    via35 $trunk_x $vdd_tap_y
}
set test_vss_y [expr {$test_bottom - 1.2}]
foreach {instance x} {xls_n 0.50 xls_p 0.50 xls_m 0.50 xmode 0.50} {
    lassign [at $instance $x 0.30] trunk_x trunk_bottom
    rect metal3 [expr {$trunk_x - 0.3}] [expr {$test_vss_y - 0.3}] [expr {$trunk_x + 0.3}] \
        [expr {$trunk_bottom + 0.5}]
    via2_pad $trunk_x $test_vss_y
    lappend test_vss_trunks $trunk_x
}
strap vss_test_path metal2 0.6 [list [lindex $test_vss_trunks 0] $test_vss_y] \
    [list [lindex $test_vss_trunks end] $test_vss_y]
lassign [at xsum 6.00 182.42] test_vss_drop_x sum_ring_top
via2_pad $test_vss_drop_x $test_vss_y
lane vss_test_path_down $test_vss_drop_x $test_vss_y $sum_ring_top
stack $test_vss_drop_x $sum_ring_top

# ibias_out up to its pin
strap ibias_out_pin metal4 0.6 $p(mode.ibias_out) [up_to $p(mode.ibias_out) [expr {$macro_top - 0.3}]]

# Inputs: inn on the outer trunk, since its pad is the upper one on input_n and the lower one on input_p; inp's
# pin stub crosses inn's trunk on metal5

set inn_trunk_x 10.0
set inp_trunk_x 14.0
set inp_pin_y 120.0
set inn_pin_y 150.0
strap inn_trunk metal4 0.4 [list $inn_trunk_x [lindex $p(in_p.inn) 1]] [list $inn_trunk_x [lindex $p(in_n.inn) 1]]
strap inn_to_input_n metal4 0.4 [list $inn_trunk_x [lindex $p(in_n.inn) 1]] $p(in_n.inn)
strap inn_to_input_p metal4 0.4 [list $inn_trunk_x [lindex $p(in_p.inn) 1]] $p(in_p.inn)
strap inp_trunk metal4 0.4 [list $inp_trunk_x [lindex $p(in_p.inp) 1]] [list $inp_trunk_x [lindex $p(in_n.inp) 1]]
strap inp_to_input_n metal4 0.4 [list $inp_trunk_x [lindex $p(in_n.inp) 1]] $p(in_n.inp)
strap inp_to_input_p metal4 0.4 [list $inp_trunk_x [lindex $p(in_p.inp) 1]] $p(in_p.inp)
strap inn_pin metal4 0.6 [list 0.3 $inn_pin_y] [list $inn_trunk_x $inn_pin_y]
set inp_hop_x 6.0
via45 $inp_hop_x $inp_pin_y
via45 $inp_trunk_x $inp_pin_y
strap inp_pin metal4 0.6 [list 0.3 $inp_pin_y] [list $inp_hop_x $inp_pin_y]
strap inp_hop metal5 1.6 [list $inp_hop_x $inp_pin_y] [list $inp_trunk_x $inp_pin_y]

# Output stage supplies and output: its own straps from the vdd and vss pins, via arrays sized for 5 mA
set p(out.vss) [supply_plate xout 200.70 0.30 207.30 4.20]
set p(out.vdd) [supply_plate xout 200.70 67.10 207.30 74.40]
set out_supply_x [lindex $p(out.vss) 0]
set supply_pin_half 7.0
strap vss_output metal5 8.0 [list $out_supply_x 4.0] $p(out.vss)
strap vdd_output metal5 8.0 $p(out.vdd) [list $out_supply_x [expr {$macro_top - 4.0}]]
lassign [at xout 209.65 8.0] out_x out_y0
lassign [at xout 211.35 40.0] out_x1 out_y1
rect metal3 $out_x1 $out_y0 $macro_right $out_y1

# Core supplies: straps along the bottom and top edges from the pins, a metal5 stub down or up to each leaf's
# ring
strap vss_core metal5 6.0 [list 3.0 3.0] [list [expr {$out_supply_x - $supply_pin_half}] 3.0]
strap vdd_core metal5 6.0 [list 3.0 [expr {$macro_top - 3.0}]] \
    [list [expr {$out_supply_x - $supply_pin_half}] [expr {$macro_top - 3.0}]]
rect metal5 [expr {$out_supply_x - $supply_pin_half}] 0 [expr {$out_supply_x + $supply_pin_half}] 6.0
rect metal5 [expr {$out_supply_x - $supply_pin_half}] [expr {$macro_top - 6.0}] \
    [expr {$out_supply_x + $supply_pin_half}] $macro_top

set p(sum.vss) [ring_tap xsum 40.00 0.50]
set p(sum.vdd) [ring_tap xsum 10.00 180.12]
set p(in_n.vss) [ring_tap xin_n 99.44 0.50]
set p(in_p.vss) [ring_tap xin_p 59.40 0.50]
set p(in_p.vdd) [ring_tap xin_p 126.00 56.60]
strap vss_summing metal5 1.6 [list [lindex $p(sum.vss) 0] 3.0] $p(sum.vss)
# The summing stage's vdd stub stops under the vdd_logic rail and steps across to metal4 to reach the strap
set vdd_step_y 250.0
set vdd_step_x 236.0
strap vdd_summing metal5 1.6 $p(sum.vdd) [up_to $p(sum.vdd) $vdd_step_y]
via45 {*}[up_to $p(sum.vdd) $vdd_step_y]
strap vdd_summing_step metal4 0.6 [up_to $p(sum.vdd) $vdd_step_y] [list $vdd_step_x $vdd_step_y]
strap vdd_summing_up metal4 0.6 [list $vdd_step_x $vdd_step_y] [list $vdd_step_x $vdd_tap_y]
via45 $vdd_step_x $vdd_tap_y
strap vss_pairs metal5 1.6 [list [lindex $p(in_p.vss) 0] 3.0] $p(in_n.vss)
strap vdd_input_p metal5 1.6 $p(in_p.vdd) [list [lindex $p(in_p.vdd) 0] [expr {$macro_top - 3.0}]]

# class_ab takes its supplies from the summing stage's rings beside it
metal2_tie vss_class_ab xsum 87.82 xab 8.30 0.50
metal2_tie vdd_class_ab xsum 85.32 xab 8.30 88.00

# Ports, labelled where each reaches the macro's edge
label_at vdd metal5 [expr {$out_supply_x - $supply_pin_half}] [expr {$macro_top - 6.0}] \
    [expr {$out_supply_x + $supply_pin_half}] $macro_top 1
label_at vss metal5 [expr {$out_supply_x - $supply_pin_half}] 0 [expr {$out_supply_x + $supply_pin_half}] 6.0 2
label_at inp metal4 0 [expr {$inp_pin_y - 0.3}] 1.0 [expr {$inp_pin_y + 0.3}] 3
label_at inn metal4 0 [expr {$inn_pin_y - 0.3}] 1.0 [expr {$inn_pin_y + 0.3}] 4
label_at out metal3 [expr {$macro_right - 1.0}] $out_y0 $macro_right $out_y1 5
label_at iref metal4 [expr {$macro_right - 1.0}] [expr {$iref_y - 0.25}] $macro_right [expr {$iref_y + 0.25}] 6
label_at vdd_logic metal4 [expr {$vdd_logic_pin_x - 0.3}] [expr {$macro_top - 1.0}] [expr {$vdd_logic_pin_x + 0.3}] \
    $macro_top 7
set port 8
foreach pin {n_off p_off bias_monitor} {
    set x [lindex $p($pin) 0]
    label_at $pin metal4 [expr {$x - 0.3}] [expr {$macro_top - 1.0}] [expr {$x + 0.3}] $macro_top $port
    incr port
}
set x [lindex $p(mode.ibias_out) 0]
label_at ibias_out metal4 [expr {$x - 0.3}] [expr {$macro_top - 1.0}] [expr {$x + 0.3}] $macro_top 11

# FIXED_BBOX is read in lambda, two internal units of the kit's Magic grid
set lambda [expr {2*$scale}]
property FIXED_BBOX "0 0 [expr {round($macro_right/$lambda)}] [expr {round($macro_top/$lambda)}]"

select top cell
gds write courail
lef write courail -hide
quit -noprompt
