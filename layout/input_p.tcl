# input_p layout: PMOS input pair in source-tied wells, tail mirror and source resistors (coordinates in um)

cellname create input_p
load input_p

source [file join [file dirname [info script]] common.tcl]

# 5 V pfet as the kit draws it: the instance corner is the device's own n-well, 0.18 um left of and
# 0.31 um below the diffusion, and 0.29 um of contacted diffusion sits at each end of a finger
set end 0.29
set device_well_x 0.18
set device_well_y 0.31
set island_gap 0.6

# x and y are the lower left corner of the diffusion
proc place_pfet {name device x y args} {
    box values [coord [expr {$x - $::device_well_x}]] [coord [expr {$y - $::device_well_y}]] \
        [coord [expr {$x - $::device_well_x}]] [coord [expr {$y - $::device_well_y}]]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# 5 V tap, contacted to metal1 over its whole length: n-tap in a well, p-tap in the substrate
proc tap {x0 y0 x1 y1 {type n}} {
    rect mv${type}sd $x0 $y0 $x1 $y1
    rect li [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect mv${type}sc [expr {$x0 + 0.25}] [expr {$y0 + 0.25}] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}]
    rect viali [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc tap_ring {x0 y0 x1 y1 width {type n}} {
    tap $x0 $y0 $x1 [expr {$y0 + $width}] $type
    tap $x0 [expr {$y1 - $width}] $x1 $y1 $type
    tap $x0 $y0 [expr {$x0 + $width}] $y1 $type
    tap [expr {$x1 - $width}] $y0 $x1 $y1 $type
}

# n-well with its tap ring set in by the well's 0.4 um enclosure
proc well {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
    tap_ring [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] $::ring_width
}

# A dummy finger has gate, source and drain on its well's net, joined at the top and run down to the ring
proc dummy_ties {x y w l ring_top} {
    rect metal1 [expr {$x + 0.03}] [expr {$y + $w - 0.3}] [expr {$x + [width_of $l 1] - 0.03}] \
        [expr {$y + $w + 0.44}]
    foreach j {0 1} {
        set sx [strip_x $x $l $j]
        rect metal1 [expr {$sx - 0.115}] [expr {$ring_top - 0.1}] [expr {$sx + 0.115}] [expr {$y + 0.5}]
    }
}

# rings and wells
set ring_width 1.0
set well_margin 0.6
set well_space 2.0
set well_left [expr {$ring_width + $well_margin}]
set well_bottom $well_left
set ring_bottom [expr {$well_bottom + 0.4}]
set ring_top [expr {$ring_bottom + $ring_width}]
set diff_y [expr {$ring_top + 0.5}]

# input pair: four wells A B B A, each with six fingers of its device between two dummy fingers
set pair_w 50
set pair_l 2
set pair_top [expr {$diff_y + $pair_w}]
set well_top [expr {$pair_top + 2.6 + $ring_width + 0.4}]
set dummy_width [width_of $pair_l 1]
set half_width [width_of $pair_l 6]
set well_width [expr {2*(0.4 + $ring_width + 0.5 + $dummy_width + $island_gap) + $half_width}]
set gate_y [expr {$pair_top + 0.205}]
set fold(A) [list [expr {$diff_y + 24.5}] [expr {$diff_y + 25.1}]]
set fold(B) [list [expr {$diff_y + 25.6}] [expr {$diff_y + 26.2}]]
set source(A) [list [expr {$pair_top - 0.8}] [expr {$pair_top - 0.2}]]
set source(B) [list [expr {$pair_top - 1.75}] [expr {$pair_top - 1.15}]]
set gate_bus(A) [list [expr {$pair_top + 0.9}] [expr {$pair_top + 1.3}]]
set gate_bus(B) [list [expr {$pair_top + 1.7}] [expr {$pair_top + 2.1}]]

set count(A) 0
set count(B) 0
set dummies 0
set pair_wells {}
foreach kind {A B B A} {
    set x0 [expr {$well_left + [llength $pair_wells]*($well_width + $well_space)}]
    set x1 [expr {$x0 + $well_width}]
    lappend pair_wells $x0
    well $x0 $well_bottom $x1 $well_top

    # well tied to its own source where the source strap crosses the ring
    foreach side [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4 - $ring_width}]] {
        rect via1 [expr {$side + 0.2}] [lindex $source($kind) 0] [expr {$side + 0.8}] \
            [lindex $source($kind) 1]
    }

    set x [expr {$x0 + 0.4 + $ring_width + 0.5}]
    foreach part {dummy half dummy} {
        if {$part eq "dummy"} {
            incr dummies
            place_pfet m2_dummy_$dummies pfet_g5v0d10v5 $x $diff_y w $pair_w l $pair_l nf 1 guard 0 botc 0
            dummy_ties $x $diff_y $pair_w $pair_l $ring_top
            set x [expr {$x + $dummy_width + $island_gap}]
            continue
        }
        incr count($kind)
        place_pfet m2[string tolower $kind]_$count($kind) pfet_g5v0d10v5 $x $diff_y \
            w $pair_w l $pair_l nf 6 guard 0 botc 0
        for {set j 0} {$j <= 6} {incr j} {
            if {$j % 2} {
                strip_via [strip_x $x $pair_l $j] {*}$fold($kind)
            } else {
                strip_via [strip_x $x $pair_l $j] {*}$source($kind)
            }
        }

        # the six gate contacts, then up from the middle to the input bus
        rect metal1 [expr {$x + 0.31}] $gate_y [expr {$x + $half_width - 0.31}] [expr {$gate_y + 0.23}]
        set middle [strip_x $x $pair_l 3]
        lassign $gate_bus($kind) bus0 bus1
        rect metal1 [expr {$middle - 0.2}] $gate_y [expr {$middle + 0.2}] $bus1
        rect via1 [expr {$middle - 0.13}] [expr {$bus0 + 0.07}] [expr {$middle + 0.13}] [expr {$bus1 - 0.07}]
        set x [expr {$x + $half_width + $island_gap}]
    }
}
set pair_left [expr {[lindex $pair_wells 0] + 0.4}]
set pair_right [expr {[lindex $pair_wells end] + $well_width - 0.4}]

# input buses and drain straps over all four wells
foreach kind {A B} {
    rect metal2 $pair_left [lindex $gate_bus($kind) 0] $pair_right [lindex $gate_bus($kind) 1]
    rect metal2 $pair_left [lindex $fold($kind) 0] $pair_right [lindex $fold($kind) 1]
}

# tail and resistor well to the right, tied to vdd
set column_x [expr {$pair_right + 0.4 + $well_space}]
set tail_w 20
set tail_l 1
set tail_width [width_of $tail_l 1]
set column_width [expr {2*(0.4 + $ring_width + 0.5) + 11*$tail_width + 10*$island_gap}]
set column_right [expr {$column_x + $column_width}]
well $column_x $well_bottom $column_right $well_top
set column_inner [expr {$column_x + 0.4 + $ring_width}]
set column_inner_right [expr {$column_right - 0.4 - $ring_width}]
set column_middle [expr {$column_x + $column_width/2}]

# tail mirror: ten units with the diode in the middle, sources straight down to the ring
set tail_top [expr {$diff_y + $tail_w}]
set tail_strap [list [expr {$diff_y + 9.7}] [expr {$diff_y + 10.3}]]
set tail_gate_y [expr {$tail_top + 0.205}]
set tail_x0 [expr {$column_inner + 0.5}]
set x $tail_x0
set units 0
foreach kind {T T T T T D T T T T T} {
    if {$kind eq "D"} {
        place_pfet mt0 pfet_g5v0d10v5 $x $diff_y w $tail_w l $tail_l nf 1 guard 0 botc 0
        set drain [strip_x $x $tail_l 1]
        rect metal1 [expr {$drain - 0.115}] [expr {$tail_top - 0.4}] [expr {$drain + 0.115}] \
            [expr {$tail_gate_y + 0.23}]
    } else {
        incr units
        place_pfet mt_$units pfet_g5v0d10v5 $x $diff_y w $tail_w l $tail_l nf 1 guard 0 botc 0
        strip_via [strip_x $x $tail_l 1] {*}$tail_strap
    }
    set tail_source [strip_x $x $tail_l 0]
    rect metal1 [expr {$tail_source - 0.115}] [expr {$ring_top - 0.1}] [expr {$tail_source + 0.115}] \
        [expr {$diff_y + 0.5}]
    set x [expr {$x + $tail_width + $island_gap}]
}
set tail_right [expr {$x - $island_gap}]
rect metal1 [expr {$tail_x0 + 0.31}] $tail_gate_y [expr {$tail_right - 0.31}] [expr {$tail_gate_y + 0.41}]
rect metal2 [expr {$tail_x0 - 0.3}] [lindex $tail_strap 0] [expr {$tail_right + 0.3}] [lindex $tail_strap 1]

# vdd tap strip between the tail row and the resistors
set strip_y [expr {$tail_gate_y + 0.9}]
tap [expr {$column_x + 0.4}] $strip_y [expr {$column_right - 0.4}] [expr {$strip_y + $ring_width}]

# Rsa and Rsb: D A B D, whole resistors, all drawn the same way up, tops level with the pair's fingers.
# The generator draws the body 0.16 um shorter than l and extraction adds it back, so each unit is given
# its schematic length. An outline is that body plus a 2.16 um head at each end.
set rs_length 10.66
set rs_y [expr {$pair_top - $rs_length}]
set rs_pitch [expr {2.85 + 1.0}]
set rs_group_x [expr {$column_middle - (4*2.85 + 3*1.0)/2}]
set names {rs_dummy_1 rsa rsb rs_dummy_2}
for {set k 0} {$k < 4} {incr k} {
    set rs_x($k) [expr {$rs_group_x + $k*$rs_pitch}]
    set rs_middle($k) [expr {$rs_x($k) + 1.425}]
    place [lindex $names $k] res_high_po_2p85 $rs_x($k) $rs_y l 6.5 guard 0
}

# sources along the pair's top into the tops of Rsa and Rsb
foreach kind {A B} k {1 2} {
    lassign $source($kind) y0 y1
    rect metal2 $pair_left $y0 [expr {$rs_middle($k) + 0.5}] $y1
    rect via1 [expr {$rs_middle($k) - 0.3}] $y0 [expr {$rs_middle($k) + 0.3}] $y1
}

# tail node: bottoms of Rsa and Rsb, then down to the drain strap of the mirror
set tail_x [expr {($rs_x(1) + 2.85 + $rs_x(2))/2}]
rect metal1 [expr {$rs_x(1) + 0.02}] [expr {$rs_y + 0.3}] [expr {$rs_x(2) + 2.83}] [expr {$rs_y + 1.8}]
rect metal2 [expr {$tail_x - 0.3}] [lindex $tail_strap 0] [expr {$tail_x + 0.3}] [expr {$rs_y + 1.6}]
rect via1 [expr {$tail_x - 0.2}] [expr {$rs_y + 0.6}] [expr {$tail_x + 0.2}] [expr {$rs_y + 1.5}]

# dummy resistors shorted end to end and tied to the ring
set rs_tie_y [expr {$rs_y + $rs_length/2}]
foreach k {0 3} {
    rect metal1 [expr {$rs_middle($k) - 0.45}] [expr {$rs_y + 0.3}] [expr {$rs_middle($k) + 0.45}] \
        [expr {$pair_top - 0.3}]
}
rect metal1 [expr {$column_inner - 0.1}] [expr {$rs_tie_y - 0.3}] $rs_middle(0) [expr {$rs_tie_y + 0.3}]
rect metal1 $rs_middle(3) [expr {$rs_tie_y - 0.3}] [expr {$column_inner_right + 0.1}] \
    [expr {$rs_tie_y + 0.3}]

# substrate ring
set right_x [expr {$column_right + $well_margin + $ring_width}]
set top_y [expr {$well_top + $well_margin + $ring_width}]
tap_ring 0 0 $right_x $top_y $ring_width p

# ports, in the schematic's order, and the inner nets that benches probe
label_at vdd metal1 [expr {$column_x + 0.4}] [expr {$well_top - 0.4 - $ring_width}] \
    [expr {$column_x + 1.4}] [expr {$well_top - 0.4}] 1
label_at inp metal2 [expr {$pair_right - 1.0}] [lindex $gate_bus(B) 0] $pair_right [lindex $gate_bus(B) 1] 2
label_at inn metal2 $pair_left [lindex $gate_bus(A) 0] [expr {$pair_left + 1.0}] [lindex $gate_bus(A) 1] 3
label_at itail_p metal1 [expr {$tail_x0 + 0.31}] $tail_gate_y [expr {$tail_x0 + 1.31}] \
    [expr {$tail_gate_y + 0.41}] 4
label_at fold_bot_a metal2 $pair_left [lindex $fold(A) 0] [expr {$pair_left + 1.0}] [lindex $fold(A) 1] 5
label_at fold_bot_b metal2 [expr {$pair_right - 1.0}] [lindex $fold(B) 0] $pair_right [lindex $fold(B) 1] 6
label_at vss metal1 0 0 $ring_width $ring_width 7
label_at sa metal2 $pair_left [lindex $source(A) 0] [expr {$pair_left + 1.0}] [lindex $source(A) 1]
label_at sb metal2 [expr {$pair_right - 1.0}] [lindex $source(B) 0] $pair_right [lindex $source(B) 1]
label_at tail metal2 [expr {$tail_x - 0.3}] [expr {$rs_y - 1.0}] [expr {$tail_x + 0.3}] $rs_y

select top cell
gds write input_p
quit -noprompt
