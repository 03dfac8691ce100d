# bias_tree layout: NMOS and PMOS mirrors, cascodes, replica diodes and their resistor strings (coordinates in um)

cellname create bias_tree
load bias_tree

source [file join [file dirname [info script]] common.tcl]

# 5 V devices as the kit draws them: 0.29 um of contacted diffusion at each end of a finger
set end 0.29
set island_gap 0.6

# Fingers of one row are aligned at the top, so that one gate bar runs over fingers of every width and each
# strap lands on every finger that needs it. A row is a list of kind and width pairs, kind D for a dummy. It
# returns the source and drain strips and the bottom of each finger by kind, the left of the first and the
# right of the last active finger, and the right end of the row.
proc top_row {prefix x top l type fingers tap_top} {
    set width [width_of $l 1]
    set device [expr {$type eq "n" ? "nmos" : "pmos"}]
    set first {}
    set last {}
    set dummies 0
    array set count {}
    array set result {}
    foreach {kind w} $fingers {
        set y [expr {$top - $w}]
        if {$kind eq "D"} {
            incr dummies
            $device ${prefix}_dummy_$dummies $x $y $w $l 1
            dummy_ties $x $y $w $l $type $tap_top
        } else {
            incr count($kind)
            $device ${prefix}_${kind}_$count($kind) $x $y $w $l 1
            lappend result(source,$kind) [strip_x $x $l 0]
            lappend result(drain,$kind) [strip_x $x $l 1]
            lappend result(bottom,$kind) $y
            if {$first eq ""} {
                set first $x
            }
            set last [expr {$x + $width}]
        }
        set x [expr {$x + $width + $::island_gap}]
    }
    set result(first) $first
    set result(last) $last
    set result(end) [expr {$x - $::island_gap}]
    return [array get result]
}

# a source strip run down to the tap whose top is tap_top
proc source_down {x y tap_top} {
    rect metal1 [expr {$x - 0.115}] $tap_top [expr {$x + 0.115}] [expr {$y + 0.5}]
}

# a drain strip run up into the gate bar of its own finger, which stops short of the strip on a last finger
proc drain_up {x top type} {
    set bar [gate_y $top 0 $type]
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.4}] [expr {$x + 0.115}] [expr {$bar + 0.23}]
    rect metal1 [expr {$x - 0.5}] $bar [expr {$x + 0.115}] [expr {$bar + 0.23}]
}

# a gate bar taken up to metal2 only, through a landing pad just above it
proc gate_pad {x y w type} {
    set bottom [gate_y $y $w $type]
    rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    rect metal2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.17}] [expr {$x + 0.13}] [expr {$bottom + 0.43}]
    return [expr {$bottom + 0.3}]
}

# straps are numbered down from the top of a row, 0.8 um apart
proc strap_y {top k} {
    return [expr {$top - 0.8*$k - 0.1}]
}

# res_high_po units of 2.85 um, upright: the generator draws the body 0.16 um shorter than l and extraction
# adds it back, so each unit is given its schematic length, and a 2.16 um head at each end makes the outline
set unit_width 2.85
set unit_pitch [expr {$unit_width + 1.0}]
proc unit_height {l} {
    return [expr {$l + 4.16}]
}

proc unit_x {x0 k} {
    return [expr {$x0 + $k*$::unit_pitch}]
}

# metal1 join of the bottom (or top) heads of units k and k + 1
proc join_heads {x0 y height k end} {
    set left [expr {[unit_x $x0 $k] + 0.02}]
    set right [expr {[unit_x $x0 [expr {$k + 1}]] + 2.83}]
    if {$end eq "bottom"} {
        rect metal1 $left [expr {$y + 0.3}] $right [expr {$y + 1.8}]
    } else {
        rect metal1 $left [expr {$y + $height - 1.8}] $right [expr {$y + $height - 0.3}]
    }
}

# metal1 from the bottom head of unit k down to a tap strip
proc head_down {x0 y k tap_top} {
    set x [unit_x $x0 $k]
    rect metal1 [expr {$x + 0.975}] $tap_top [expr {$x + 1.875}] [expr {$y + 1.0}]
}

# metal1 from the top head of unit k up to y1
proc head_up {x0 y height k y1} {
    set x [unit_x $x0 $k]
    rect metal1 [expr {$x + 0.975}] [expr {$y + $height - 1.0}] [expr {$x + 1.875}] $y1
}

proc head_middle {x0 k} {
    return [expr {[unit_x $x0 $k] + 1.425}]
}

# One row of upright units: a dummy at each end, shorted over its body and tied down, and strings in series
# from left to right. Each string enters at the top of its first unit and zigzags through its units. Returns
# the first and last unit of each string.
proc resistor_row {prefix x0 y l strings tap_top} {
    set height [unit_height $l]
    set k 0
    place ${prefix}_dummy_1 res_high_po_2p85 [unit_x $x0 $k] $y l $l guard 0
    set dummies [list $k]
    incr k
    set ends {}
    foreach {name units} $strings {
        set start $k
        for {set j 1} {$j <= $units} {incr j} {
            place $name$j res_high_po_2p85 [unit_x $x0 $k] $y l $l guard 0
            if {$j < $units} {
                join_heads $x0 $y $height $k [expr {$j % 2 ? "bottom" : "top"}]
            }
            incr k
        }
        lappend ends $name [list $start [expr {$k - 1}]]
    }
    place ${prefix}_dummy_2 res_high_po_2p85 [unit_x $x0 $k] $y l $l guard 0
    lappend dummies $k
    foreach k $dummies {
        set x [unit_x $x0 $k]
        rect metal1 [expr {$x + 0.975}] [expr {$y + 0.3}] [expr {$x + 1.875}] [expr {$y + $height - 0.3}]
        head_down $x0 $y $k $tap_top
    }
    return $ends
}

# Outline, bottom up: the substrate ring, the NMOS row, the two rows of Rnc, the row of Rpc and Rvbp, then the
# n-well with the PMOS row and MPvbp laid flat above it
set ring_width 1.0
set left_x 0
set content_x 1.8

# NMOS row: the mirror on iref with MNr in the middle and the copies round it, then the cascodes of the
# copies (MNk4, with its own gate, apart), then the vbn_cas diode MNc
set n_top 11.93
set n_tap_top $ring_width
array set mirror [top_row mn $content_x $n_top 2 n \
    {D 10 o3 7.5 o1 10 n1 10 r 10 n2 10 o0 10 o2 10 o4 6.25 D 10} $n_tap_top]
set k4_x [expr {$mirror(end) + 1.5}]
array set k4 [top_row mnk4 $k4_x $n_top 1 n {D 10 k4 10 k4 10 k4 10 k4 10 D 10} $n_tap_top]
set k_x [expr {$k4(end) + 1.5}]
array set cascode [top_row mnk $k_x $n_top 1 n {D 10 k3 7.5 k1 10 k0 10 k2 10 D 10} $n_tap_top]
set c_x [expr {$cascode(end) + 1.5}]
array set nc [top_row mnc $c_x $n_top 0.5 n {D 1.4 c 1.4 c 1.4 c 1.4 c 1.4 D 1.4} $n_tap_top]
set n_right $nc(end)

# mirror sources to the ring
foreach kind {o3 o1 n1 r n2 o0 o2 o4} {
    foreach x $mirror(source,$kind) y $mirror(bottom,$kind) {
        source_down $x $y $n_tap_top
    }
}
drain_up [lindex $mirror(drain,r) 0] $n_top n
foreach x $nc(drain,c) {
    drain_up $x $n_top n
}

set n_base [expr {$n_top - 10}]
gate_bar $mirror(first) $mirror(last) $n_base 10 n
gate_bar $k4(first) $k4(last) $n_base 10 n
gate_bar $cascode(first) $cascode(last) $n_base 10 n
gate_bar $nc(first) $nc(last) $n_base 10 n

# trunk columns, clear of the pc_s and vbp_s heads in the Rpc row
set iref_x 20.0
set vpm_x 10.0
set vbp_cas_x 12.0
set itail_n_x 40.0
set vbp_x 44.0
set vbn_cas_x 57.0
set nc_s_x 66.0

# NMOS straps, one net to a level
foreach {net k} {nc_s 1 nco4 2 nco3 3 vbp 4 vpm 5 vbp_cas 6 nco0 7 nco1 8 nco2 9 itail_p 10 iab_p 11 imon 12} {
    set n_strap($net) [strap_y $n_top $k]
}
strap_to $n_strap(nc_s) $nc(source,c) $nc_s_x
strap_to $n_strap(nco4) [concat $mirror(drain,o4) $k4(source,k4)] {}
strap_to $n_strap(nco3) [concat $mirror(drain,o3) $cascode(source,k3)] {}
strap_to $n_strap(nco0) [concat $mirror(drain,o0) $cascode(source,k0)] {}
strap_to $n_strap(nco1) [concat $mirror(drain,o1) $cascode(source,k1)] {}
strap_to $n_strap(nco2) [concat $mirror(drain,o2) $cascode(source,k2)] {}
strap_to $n_strap(vpm) $mirror(drain,n1) $vpm_x
strap_to $n_strap(vbp_cas) $mirror(drain,n2) $vbp_cas_x

# the outputs run out to the left edge
strap $n_strap(vbp) $left_x [expr {[lindex $cascode(drain,k3) 0] + 0.3}] [concat $k4(drain,k4) $cascode(drain,k3)]
strap $n_strap(itail_p) $left_x [expr {[lindex $cascode(drain,k0) 0] + 0.3}] $cascode(drain,k0)
strap $n_strap(iab_p) $left_x [expr {[lindex $cascode(drain,k1) 0] + 0.3}] $cascode(drain,k1)
strap $n_strap(imon) $left_x [expr {[lindex $cascode(drain,k2) 0] + 0.3}] $cascode(drain,k2)

# gate stacks: iref down to the bottom edge, itail_n and vbn_cas up; the two vbn_cas bars joined on metal2
set iref_stack [gate_stack $iref_x $n_base 10 n]
rect metal3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] [expr {$iref_stack + 0.3}]
set itail_n_stack [gate_stack $itail_n_x $n_base 10 n]
set vbn_cas_stack [gate_stack $vbn_cas_x $n_base 10 n]
set nc_gate_x [expr {$nc(first) + 0.8}]
gate_pad $nc_gate_x $n_base 10 n
rect metal2 [expr {$vbn_cas_x - 0.3}] [expr {$vbn_cas_stack - 0.3}] [expr {$nc_gate_x + 0.3}] \
    [expr {$vbn_cas_stack + 0.3}]

# Rnc, Rncb, Rncc and Rncd: four strings of eleven units in two rows, from nc_s at the top of each first unit
# to vss below each last unit
set rnc_l 17.07
set rnc_height [unit_height $rnc_l]
set tap_a_y [expr {$n_top + 1.07}]
set rnc_y(1) [expr {$tap_a_y + $ring_width + 0.8}]
set tap_b_y [expr {$rnc_y(1) + $rnc_height + 0.77}]
set rnc_y(2) [expr {$tap_b_y + $ring_width + 0.8}]
set tap_c_y [expr {$rnc_y(2) + $rnc_height + 0.77}]
set rnc_tap(1) [expr {$tap_a_y + $ring_width}]
set rnc_tap(2) [expr {$tap_b_y + $ring_width}]
set rnc_strings(1) {rnc 11 rncb 11}
set rnc_strings(2) {rncc 11 rncd 11}
set rnc_heads {}
foreach row {1 2} {
    set y $rnc_y($row)
    set ends [resistor_row rnc$row $content_x $y $rnc_l $rnc_strings($row) $rnc_tap($row)]
    set head_y [expr {$y + $rnc_height - 1.5}]
    set starts {}
    foreach {name span} $ends {
        lassign $span first last
        head_down $content_x $y $last $rnc_tap($row)
        lappend starts [head_middle $content_x $first]
    }
    foreach x $starts {
        rect via1 [expr {$x - 0.3}] $head_y [expr {$x + 0.3}] [expr {$head_y + 0.6}]
    }
    rect metal2 [expr {[lindex $starts 0] - 0.6}] $head_y [expr {$nc_s_x + 0.3}] [expr {$head_y + 0.6}]
    lappend rnc_heads [expr {$head_y + 0.3}]
}
trunk $nc_s_x $n_strap(nc_s) [expr {[lindex $rnc_heads end] + 0.3}] \
    [concat [expr {$n_strap(nc_s) + 0.3}] $rnc_heads]

# Rpc (twelve units from vdd to pc_s) and Rvbp (eight units from vdd to vbp_s) in one row
set rpc_l 25.84
set rpc_height [unit_height $rpc_l]
set rpc_y [expr {$tap_c_y + $ring_width + 0.8}]
set rpc_ends [resistor_row rpc $content_x $rpc_y $rpc_l {rpc 12 rvbp 8} [expr {$tap_c_y + $ring_width}]]
array set rpc_span $rpc_ends
set rpc_top [expr {$rpc_y + $rpc_height}]

# n-well, with the n-ring set 0.5 um inside it
set well_left [expr {$left_x + $ring_width + 1.0}]
set nring_left [expr {$well_left + 0.5}]
set p_left [expr {$nring_left + $ring_width + 0.8}]
set well_bottom [expr {$rpc_top + 2.0}]
set nring_bottom [expr {$well_bottom + 0.5}]
set p_tap_top [expr {$nring_bottom + $ring_width}]

# vdd ends of both strings up to the n-ring
head_up $content_x $rpc_y $rpc_height [lindex $rpc_span(rpc) 0] [expr {$nring_bottom + 0.5}]
head_up $content_x $rpc_y $rpc_height [lindex $rpc_span(rvbp) 0] [expr {$nring_bottom + 0.5}]
set pc_s_x [head_middle $content_x [lindex $rpc_span(rpc) 1]]
set vbp_s_x [head_middle $content_x [lindex $rpc_span(rvbp) 1]]
set rpc_head_y [expr {$rpc_top - 1.2}]
stack $pc_s_x $rpc_head_y
stack $vbp_s_x $rpc_head_y

# PMOS row: the mirror on vpm with MPm in the middle, then the cascodes and the vbp_cas diode MPc, which
# shares their gate bar
set p_y [expr {$p_tap_top + 1.0}]
set p_top [expr {$p_y + 20}]
array set pmirror [top_row mp $p_left $p_top 2 p \
    {D 20 p1 20 o0 20 p1 20 m 20 p1 20 o1 20 p1 20 D 20} $p_tap_top]
set pk_x [expr {$pmirror(end) + 1.5}]
array set pk [top_row mpk $pk_x $p_top 1 p {D 20 k0 20 k1 20} $p_tap_top]
set pc_x [expr {$pk(end) + $island_gap}]
array set pc [top_row mpc $pc_x $p_top 0.5 p {c 5} $p_tap_top]
set pd_x [expr {$pc(end) + $island_gap}]
pmos mpk_dummy_2 $pd_x $p_y 20 1 1
dummy_ties $pd_x $p_y 20 1 p $p_tap_top
set p_right [expr {$pd_x + [width_of 1 1]}]

foreach kind {p1 o0 m o1} {
    foreach x $pmirror(source,$kind) {
        source_down $x $p_y $p_tap_top
    }
}
drain_up [lindex $pmirror(drain,m) 0] $p_top p
drain_up [lindex $pc(drain,c) 0] $p_top p

set p_base [expr {$p_top - 20}]
gate_bar $pmirror(first) $pmirror(last) $p_base 20 p
gate_bar $pk(first) $pc(last) $p_base 20 p

foreach {net k} {pc_s 1 vpm 2 vbn_cas 3 pco0 4 pco1 5 itail_n 6 iab_n 7} {
    set p_strap($net) [strap_y $p_top $k]
}
strap_to $p_strap(pc_s) $pc(source,c) $pc_s_x
strap_to $p_strap(vpm) $pmirror(drain,m) $vpm_x
strap_to $p_strap(pco0) [concat $pmirror(drain,o0) $pk(source,k0)] {}
strap_to $p_strap(pco1) [concat $pmirror(drain,o1) $pk(source,k1)] {}
strap $p_strap(vbn_cas) $left_x [expr {$vbn_cas_x + 0.3}] $pmirror(drain,p1)
strap $p_strap(itail_n) $left_x [expr {max([lindex $pk(drain,k0) 0], $itail_n_x) + 0.3}] $pk(drain,k0)
strap $p_strap(iab_n) $left_x [expr {[lindex $pk(drain,k1) 0] + 0.3}] $pk(drain,k1)

# vbp_cas from the cascode gate bar out to the left edge on metal2
set vbp_cas_gate_x [expr {$pk(first) + 0.8}]
set vbp_cas_y [gate_pad $vbp_cas_gate_x $p_base 20 p]
rect metal2 $left_x [expr {$vbp_cas_y - 0.3}] [expr {$vbp_cas_gate_x + 0.3}] [expr {$vbp_cas_y + 0.3}]

# MPvbp, 80 um in one finger, laid flat above an n-tap strip: the source strip below, the drain strip above,
# and the gate contact at the right end tied to the drain
set ptap_y [expr {$p_top + 1.2}]
set mpvbp_y [expr {$ptap_y + $ring_width + 0.8}]
place_turned mpvbp pfet_g5v0d10v5 $p_left $mpvbp_y w 80 l 1 nf 1 guard 0 botc 0
# the kit draws the turned finger's diffusion from 0.31 to 80.31 um, its strips at 0.325 and 1.615 um and its
# gate contact from 80.515 to 80.745 um, from the corner it was placed by
set vbp_s_y [expr {$mpvbp_y + 0.325}]
set vbp_y [expr {$mpvbp_y + 1.615}]
set mpvbp_right [expr {$p_left + 80.81}]
rect metal1 [expr {$p_left + 80.0}] [expr {$mpvbp_y + 1.5}] [expr {$p_left + 80.745}] [expr {$mpvbp_y + 1.73}]
rect metal1 [expr {$p_left + 80.515}] [expr {$mpvbp_y + 0.49}] [expr {$p_left + 80.745}] [expr {$mpvbp_y + 1.73}]
foreach {x y} [list $vbp_x $vbp_y $vbp_s_x $vbp_s_y] {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    stack $x $y
}

# trunks from the NMOS row to the PMOS row
trunk $vpm_x $n_strap(vpm) [expr {$p_strap(vpm) + 0.6}] \
    [list [expr {$n_strap(vpm) + 0.3}] [expr {$p_strap(vpm) + 0.3}]]
trunk $vbp_cas_x $n_strap(vbp_cas) [expr {$vbp_cas_y + 0.3}] \
    [list [expr {$n_strap(vbp_cas) + 0.3}] $vbp_cas_y]
trunk $itail_n_x [expr {$itail_n_stack - 0.3}] [expr {$p_strap(itail_n) + 0.6}] \
    [list [expr {$p_strap(itail_n) + 0.3}]]
trunk $vbn_cas_x [expr {$vbn_cas_stack - 0.3}] [expr {$p_strap(vbn_cas) + 0.6}] \
    [list [expr {$p_strap(vbn_cas) + 0.3}]]
trunk $vbp_x $n_strap(vbp) [expr {$vbp_y + 0.3}] [list [expr {$n_strap(vbp) + 0.3}]]
trunk $pc_s_x [expr {$rpc_head_y - 0.3}] [expr {$p_strap(pc_s) + 0.6}] [list [expr {$p_strap(pc_s) + 0.3}]]
trunk $vbp_s_x [expr {$rpc_head_y - 0.3}] [expr {$vbp_s_y + 0.3}] {}

# n-well and its ring, with an n-tap strip between the PMOS row and MPvbp
set content_right [expr {max($mpvbp_right, $p_right)}]
set nring_right [expr {$content_right + 0.8 + $ring_width}]
set well_right [expr {$nring_right + 0.5}]
set nring_top [expr {$mpvbp_y + 1.94 + 0.8 + $ring_width}]
set well_top [expr {$nring_top + 0.5}]
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring n $nring_left $nring_bottom $nring_right $nring_top $ring_width
tap n $nring_left $ptap_y $nring_right [expr {$ptap_y + $ring_width}]

# substrate ring and the tap strips under the resistor rows
set resistor_right [expr {[unit_x $content_x 23] + $unit_width}]
set top_y [expr {$well_top + 0.8 + $ring_width}]
set right_x [expr {max($well_right + 1.0, $resistor_right + 0.8, $n_right + 0.8) + $ring_width}]
tap_ring p $left_x 0 $right_x $top_y $ring_width
foreach y [list $tap_a_y $tap_b_y $tap_c_y] {
    tap p $left_x $y $right_x [expr {$y + $ring_width}]
}

# supply pieces on metal2 at the left edge
set vdd_y [expr {$nring_bottom + 4.0}]
rect metal2 $left_x $vdd_y [expr {$nring_left + $ring_width}] [expr {$vdd_y + 0.6}]
rect via1 [expr {$nring_left + 0.2}] $vdd_y [expr {$nring_left + 0.8}] [expr {$vdd_y + 0.6}]
set vss_y [expr {$tap_b_y + 0.2}]
rect metal2 $left_x $vss_y [expr {$left_x + $ring_width}] [expr {$vss_y + 0.6}]
rect via1 [expr {$left_x + 0.2}] $vss_y [expr {$left_x + 0.8}] [expr {$vss_y + 0.6}]

# ports, in the schematic's order
proc edge_label {name y port} {
    label_at $name metal2 $::left_x $y [expr {$::left_x + 0.6}] [expr {$y + 0.6}] $port
}
edge_label vdd $vdd_y 1
edge_label vss $vss_y 2
label_at iref metal3 [expr {$iref_x - 0.3}] 0 [expr {$iref_x + 0.3}] 0.6 3
edge_label itail_n $p_strap(itail_n) 4
edge_label itail_p $n_strap(itail_p) 5
edge_label vbp $n_strap(vbp) 6
label_at vbp_cas metal2 $left_x [expr {$vbp_cas_y - 0.3}] [expr {$left_x + 0.6}] [expr {$vbp_cas_y + 0.3}] 7
edge_label vbn_cas $p_strap(vbn_cas) 8
edge_label iab_p $n_strap(iab_p) 9
edge_label iab_n $p_strap(iab_n) 10
edge_label imon $n_strap(imon) 11

select top cell
gds write bias_tree
quit -noprompt
