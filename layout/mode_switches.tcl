# mode_switches layout: test-mode decode, tail-disable switches and the bias-monitor gate (coordinates in um)

cellname create mode_switches
load mode_switches

source [file join [file dirname [info script]] common.tcl]

set end 0.29
set ring_width 1.0

# Devices with the gate contact below the diffusion, placed by the lower left corner of the diffusion
proc nmos_down {name x y w l} {
    place $name nfet_g5v0d10v5 $x [expr {$y - 0.44}] w $w l $l nf 1 guard 0 botc 1 topc 0
}

proc pmos_down {name x y w l} {
    place $name pfet_g5v0d10v5 [expr {$x - 0.18}] [expr {$y - 0.5}] w $w l $l nf 1 guard 0 botc 1 topc 0
}

# n-tap strip contacted on li only, so that metal1 gate joins can cross it
proc tap_li {x0 y0 x1 y1} {
    rect mvnsd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect mvnsc [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
}

proc strip_to {x y_from y_to} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y_from, $y_to)}] [expr {$x + 0.115}] [expr {max($y_from, $y_to)}]
}

proc track {y x0 x1} {
    rect metal2 $x0 $y $x1 [expr {$y + 0.6}]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# outline
set width 40.0
set height 21.0

# bands, bottom up
set itail_n_y 1.5
set bottom_y 3.25
set bridge_n_y 3.6
set nmos_top 4.6
set channel_y {5.3 6.2 7.1 8.0 8.9 9.8}
set well_bottom 5.6
set pmos_y 10.9
set top_y 12.15
set bridge_p_y 12.2
set itail_p_y 13.05
set imon_y 14.2
set ibias_y 15.4
set tg_y 7.6
set well_top 19.4
set well_right 36.6
set ring_inner_top [expr {$well_top - 0.4 - $ring_width}]

proc channel {k} {
    return [lindex $::channel_y [expr {$k - 1}]]
}

# columns of the decode: NMOS below, PMOS above, one gate net each
set pitch 2.0
for {set k 1} {$k <= 15} {incr k} {
    set column($k) [expr {3.5 + ($k - 1)*$pitch}]
    set gate($k) [expr {$column($k) + 0.54}]
    set left($k) [expr {$column($k) + 0.145}]
    set right($k) [expr {$column($k) + 0.935}]
}

# column, NMOS, PMOS
set devices {
    1 xm2 xm1
    2 xm6 xm4
    3 xm5 xm3
    4 xm8 xm7
    5 xm11 xm9
    6 xm12 xm10
    7 xm15 xm13
    8 xm16 xm14
    9 xm20 xm18
    10 xm19 xm17
    12 xm24 xm23
    13 xm28 xm26
    14 xm27 xm25
    15 xm30 xm29
}
foreach {k n p} $devices {
    nmos $n $column($k) [expr {$nmos_top - 0.5}] 0.5 0.5 1
    pmos_down $p $column($k) $pmos_y 1 0.5
}

# tail-disable switches share column 11
set switch_x [expr {3.5 + 10*$pitch}]
set gate(11) [expr {$switch_x + 0.54}]
set left(11) [expr {$switch_x + 0.145}]
set right(11) [expr {$switch_x + 0.935}]
nmos xm21 $switch_x [expr {$nmos_top - 2}] 2 0.5 1
pmos_down xm22 $switch_x $pmos_y 6 0.5

# supply strips: NMOS sources down to the substrate ring, PMOS sources up to the well ring
foreach x [list $left(1) $left(2) $left(4) $left(5) $right(6) $left(7) $right(8) $left(9) $left(11) \
        $left(12) $left(13) $left(15)] {
    strip_to $x [expr {$nmos_top - 0.4}] [expr {$ring_width - 0.1}]
}
foreach x [list $left(1) $left(2) $right(3) $left(4) $left(5) $left(7) $left(9) $right(10) $left(11) \
        $left(12) $left(13) $right(14) $left(15)] {
    strip_to $x [expr {$pmos_y + 0.4}] [expr {$ring_inner_top + 0.1}]
}

# series nodes between neighbouring fingers
foreach {k side} {2 n 9 n 13 n 5 p 7 p} {
    set next [expr {$k + 1}]
    if {$side eq "n"} {
        set y $bridge_n_y
        strip_to $right($k) [expr {$nmos_top - 0.4}] $y
        strip_to $left($next) [expr {$nmos_top - 0.4}] $y
    } else {
        set y $bridge_p_y
        strip_to $right($k) [expr {$pmos_y + 0.6}] [expr {$y + 0.3}]
        strip_to $left($next) [expr {$pmos_y + 0.6}] [expr {$y + 0.3}]
    }
    rect metal1 [expr {$right($k) - 0.115}] $y [expr {$left($next) + 0.115}] [expr {$y + 0.3}]
}

# drains onto the bottom and top straps
foreach x [list $right(1) $right(3) $right(4) $right(5) $left(6) $right(7) $left(8) $right(10) \
        $right(12) $right(14) $right(15)] {
    strip_to $x [expr {$nmos_top - 0.4}] [expr {$bottom_y - 0.05}]
    strip_via $x $bottom_y [expr {$bottom_y + 0.6}]
}
foreach x [list $right(1) $right(2) $left(3) $right(4) $right(6) $right(8) $right(9) $left(10) \
        $right(12) $right(13) $left(14) $right(15)] {
    strip_to $x [expr {$pmos_y + 0.6}] [expr {$top_y + 0.65}]
    strip_via $x $top_y [expr {$top_y + 0.6}]
}

# gate joins from the NMOS contact up to the PMOS contact
set gate_low [gate_y [expr {$nmos_top - 0.5}] 0.5 n]
set gate_high [expr {$pmos_y - 0.205}]
foreach k {1 2 3 4 5 6 7 8 9 10 12 13 14 15} {
    rect metal1 [expr {$gate($k) - 0.2}] $gate_low [expr {$gate($k) + 0.2}] $gate_high
}

# gate outputs: net, metal3 x, channel track, then the drains on the bottom and top straps
set outputs [list \
    n_off_hb_inv [expr {$column(1) + 1.54}] 6 [list $right(1)] [list $right(1)] \
    n_req_b [expr {$column(2) + 1.54}] 6 [list $right(3)] [list $right(2) $left(3)] \
    p_off_h_inv [expr {$column(4) + 1.54}] 1 [list $right(4)] [list $right(4)] \
    p_req [expr {$column(5) + 1.54}] 3 [list $right(5) $left(6)] [list $right(6)] \
    n_kill [expr {$column(7) + 1.54}] 1 [list $right(7) $left(8)] [list $right(8)] \
    p_kill_b [expr {$column(9) + 1.54}] 6 [list $right(10)] [list $right(9) $left(10)] \
    monitor_hb_inv [expr {$column(12) + 1.54}] 1 [list $right(12)] [list $right(12)] \
    mon_b [expr {$column(13) + 1.54}] 2 [list $right(14)] [list $right(13) $left(14)] \
    mon [expr {$column(15) + 1.54}] 1 [list $right(15)] [list $right(15)]]
foreach {net x k bottom top} $outputs {
    set vertical($net) $x
    set xs [concat $bottom $x]
    track $bottom_y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set xs [concat $top $x]
    track $top_y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set y [channel $k]
    trunk $x $bottom_y [expr {$top_y + 0.6}] [list [expr {$bottom_y + 0.3}] [expr {$y + 0.3}] [expr {$top_y + 0.3}]]
}

# n_kill also leaves by the bottom edge
rect metal3 [expr {$vertical(n_kill) - 0.3}] 0 [expr {$vertical(n_kill) + 0.3}] $bottom_y

# bias-monitor transmission gate beside the decode, gates below
set m32_x 33.6
set m31_x 37.2
pmos_down xm32 $m32_x $tg_y 10 0.5
nmos_down xm31 $m31_x $tg_y 10 0.5
set m32_gate [expr {$m32_x + 0.54}]
set m31_gate [expr {$m31_x + 0.54}]
rect metal1 [expr {$m32_gate - 0.3}] [channel 2] [expr {$m32_gate + 0.3}] [expr {$tg_y - 0.205}]
rect metal1 [expr {$m31_gate - 0.3}] [channel 1] [expr {$m31_gate + 0.3}] [expr {$tg_y - 0.16}]
set m32_left [expr {$m32_x + 0.145}]
set m32_right [expr {$m32_x + 0.935}]
set m31_left [expr {$m31_x + 0.145}]
set m31_right [expr {$m31_x + 0.935}]
strap $imon_y [expr {$m32_left - 0.3}] $width [list $m32_left $m31_left]
strap $ibias_y [expr {$m32_right - 0.3}] [expr {$m31_right + 0.3}] [list $m32_right $m31_right]
set ibias_x 35.7
trunk $ibias_x 0 [expr {$ibias_y + 0.6}] [list [expr {$ibias_y + 0.3}]]

# control inputs from the left edge: net, channel track, start, gate joins
set inputs [list \
    p_off_h 1 0 [list $gate(4)] \
    monitor_hb 2 0 [list $gate(12)] \
    n_off_h 3 0 [list $gate(3)] \
    p_off_hb 4 0 [list $gate(6)] \
    monitor_h 5 0 [list $gate(14)] \
    n_off_hb 6 0 [list $gate(1)]]
foreach {net k x0 gates} $inputs {
    set y [channel $k]
    track $y $x0 [expr {[lindex $gates end] + 0.3}]
    foreach x $gates {
        via1_at $x [expr {$y + 0.3}]
    }
}
set fanout [list \
    n_off_hb_inv [list $gate(2)] \
    n_req_b [list $gate(7) $gate(9)] \
    p_off_h_inv [list $gate(5)] \
    p_req [list $gate(8) $gate(10)] \
    n_kill [list $gate(11)] \
    p_kill_b [list $gate(11)] \
    monitor_hb_inv [list $gate(13)] \
    mon_b [list $gate(15) $m32_gate] \
    mon [list $m31_gate]]
foreach {net gates} $fanout {
    set k [lindex $outputs [expr {[lsearch -exact $outputs $net] + 2}]]
    set y [channel $k]
    track $y [expr {$vertical($net) - 0.3}] [expr {[lindex $gates end] + 0.3}]
    foreach x $gates {
        via1_at $x [expr {$y + 0.3}]
    }
}

# switch gates: n_kill from below, p_kill_b from above
rect metal1 [expr {$gate(11) - 0.2}] [gate_y [expr {$nmos_top - 2}] 2 n] [expr {$gate(11) + 0.2}] \
    [expr {[channel 1] + 0.6}]
rect metal1 [expr {$gate(11) - 0.2}] [channel 6] [expr {$gate(11) + 0.2}] $gate_high

# switch drains out to the bias_tree edge
strip_to $right(11) [expr {$nmos_top - 1.9}] [expr {$itail_n_y - 0.05}]
strap $itail_n_y [expr {$right(11) - 0.3}] $width [list $right(11)]
strap $itail_p_y [expr {$right(11) - 0.3}] $width [list $right(11)]

# well, its ring, and the substrate ring
rect nwell 1.6 $well_bottom $well_right $well_top
set ring_left 2.0
set ring_right [expr {$well_right - 0.4}]
tap_li $ring_left [expr {$well_bottom + 0.4}] $ring_right [expr {$well_bottom + 1.1}]
tap n $ring_left $ring_inner_top $ring_right [expr {$well_top - 0.4}]
tap n $ring_left [expr {$well_bottom + 0.4}] [expr {$ring_left + $ring_width}] [expr {$well_top - 0.4}]
tap n [expr {$ring_right - $ring_width}] [expr {$well_bottom + 0.4}] $ring_right [expr {$well_top - 0.4}]
tap_ring p 0 0 $width $height $ring_width

# supply trunks on the control edge
set vss_x 0.5
set vdd_x 2.5
trunk $vss_x 0 $height {}
stack $vss_x 0.5
stack $vss_x [expr {$height - 0.5}]
trunk $vdd_x 0 $height {}
stack $vdd_x 13.0
stack $vdd_x 17.0

# ports, in the schematic's order
set top_edge [expr {$height - 1.0}]
set right_edge [expr {$width - 1.0}]
label_at vdd metal3 [expr {$vdd_x - 0.3}] $top_edge [expr {$vdd_x + 0.3}] $height 1
label_at vss metal3 [expr {$vss_x - 0.3}] $top_edge [expr {$vss_x + 0.3}] $height 2
foreach {net port} {n_off_h 3 n_off_hb 4 p_off_h 5 p_off_hb 6 monitor_h 7 monitor_hb 8} {
    set k [lindex $inputs [expr {[lsearch -exact $inputs $net] + 1}]]
    set y [channel $k]
    label_at $net metal2 0 $y 1.0 [expr {$y + 0.6}] $port
}
label_at itail_n metal2 $right_edge $itail_n_y $width [expr {$itail_n_y + 0.6}] 9
label_at itail_p metal2 $right_edge $itail_p_y $width [expr {$itail_p_y + 0.6}] 10
label_at imon metal2 $right_edge $imon_y $width [expr {$imon_y + 0.6}] 11
label_at ibias_out metal3 [expr {$ibias_x - 0.3}] 0 [expr {$ibias_x + 0.3}] 1.0 12
label_at n_kill metal3 [expr {$vertical(n_kill) - 0.3}] 0 [expr {$vertical(n_kill) + 0.3}] 1.0 13
foreach net {n_off_hb_inv n_req_b p_off_h_inv p_req p_kill_b monitor_hb_inv mon_b mon} {
    label_at $net metal3 [expr {$vertical($net) - 0.3}] [expr {$bottom_y + 1.0}] \
        [expr {$vertical($net) + 0.3}] [expr {$bottom_y + 1.6}]
}

select top cell
gds write mode_switches
quit -noprompt
