# class_ab layout: floating class-AB control beside its twin, bias and clamp stacks (coordinates in um)

cellname create class_ab
load class_ab

source [file join [file dirname [info script]] common.tcl]

# 5 V devices as the kit draws them: 0.29 um of contacted diffusion at each end of a finger
set end 0.29
# Every gap in a row holds a tap column, since the tallest fingers (45 um) leave their middle far from the rings
set column_gap 1.2

# A pfet drawn with its gate contact below the diffusion, placed by the lower left corner of its diffusion. The
# contact sits 0.205 to 0.435 um below it.
proc pmos_low_gate {name x y w l} {
    place $name pfet_g5v0d10v5 [expr {$x - 0.18}] [expr {$y - 0.5}] w $w l $l nf 1 guard 0 topc 0 botc 1
}

# Routing channels: a row's source and drain strips run on metal1 across a channel of metal2 tracks, one track a
# net, and take a via on their own track only.
set track_pitch 1.0
set track_height 0.6
proc track_y {channel net} {
    return [expr {$::channel_y($channel) + [lsearch -exact $::tracks($channel) $net]*$::track_pitch}]
}

# a strip from the diffusion edge at y to its track, with the via
proc strip_to_track {x y channel net} {
    set bottom [track_y $channel $net]
    set top [expr {$bottom + $::track_height}]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $bottom) - 0.05}] [expr {$x + 0.115}] [expr {max($y, $top) + 0.05}]
    strip_via $x $bottom $top
    lappend ::track_x($channel,$net) $x
}

# a gate contact from gate_y0 to gate_y1 taken to the gate track at track (below or above it)
proc gate_to_track {x l gate_y0 gate_y1 track channel net} {
    set middle [expr {$x + 0.29 + $l/2}]
    set top [expr {$track + $::track_height}]
    rect metal1 [expr {$x + 0.31}] [expr {min($gate_y0, $track - 0.05)}] [expr {$x + $l + 0.27}] \
        [expr {max($gate_y1, $top + 0.05)}]
    strip_via $middle $track $top
    lappend ::track_x($channel,$net) $middle
}

# the gate contact joined to the drain strip, for a diode
proc diode_tie {x l y0 y1} {
    rect metal1 [expr {$x + 0.41}] $y0 [expr {$x + [width_of $l 1] - 0.03}] $y1
}

# Devices, west to east. The floating-source devices sit beside their twins in the same orientation: MTWp and
# MABp, MTWn and MABn, MTWd and MABd. Each entry is name, width, length, gate net, source net, drain net.
set pmos_devices {
    mdp1 45 0.5 sp1 vdd sp1
    mdp2 10 0.5 iab_p sp1 iab_p
    mtwp 22 0.5 iab_p float_top float_bot
    mabp 22 0.5 iab_p gate_p gate_n
    mcp1 2 2 cp vdd cp
    mcp2 2 2 gate_p cp gate_p
}
set nmos_devices {
    mdn1 15 0.5 sn1 vss sn1
    mdn2 5 0.5 iab_n sn1 iab_n
    mtwn 13.2 0.5 iab_n float_bot twn_d
    mabn 13.2 0.5 iab_n gate_n abn_d
    mtwd 11 0.5 float_top twn_d float_top
    mabd 11 0.5 gate_p abn_d gate_p
    mcn2 2 2 gate_n cn gate_n
    mcn1 2 2 cn vss cn
}
set tracks(nmos) {sn1 twn_d abn_d cn float_bot float_top gate_n gate_p}
set tracks(pmos) {sp1 cp float_bot float_top gate_n gate_p}

# Bands, bottom up: substrate ring, the NMOS channel, the NMOS row (bottoms aligned, gates on top), the iab_n
# track, a substrate tap strip, then in the n-well its ring, the iab_p track, the PMOS row (tops aligned, gates
# below) and the PMOS channel.
set ring_width 1.0
set channel_y(nmos) [expr {$ring_width + 0.8}]
set nmos_y [expr {$channel_y(nmos) + [llength $tracks(nmos)]*$track_pitch + 0.4}]
set nmos_tallest [tcl::mathfunc::max {*}[lmap {name w l gate source drain} $nmos_devices {set w}]]
set iab_n_y [expr {$nmos_y + $nmos_tallest + 0.39 + 0.8}]
set ptap_y [expr {$iab_n_y + $track_height + 0.8}]
set well_bottom [expr {$ptap_y + $ring_width + 1.0}]
set nring_bottom [expr {$well_bottom + 0.5}]
set iab_p_y [expr {$nring_bottom + $ring_width + 0.8}]
set pmos_tallest [tcl::mathfunc::max {*}[lmap {name w l gate source drain} $pmos_devices {set w}]]
set pmos_top [expr {$iab_p_y + $track_height + 0.8 + 0.435 + $pmos_tallest}]
set channel_y(pmos) [expr {$pmos_top + 0.8}]
set nring_top [expr {$channel_y(pmos) + [llength $tracks(pmos)]*$track_pitch + 0.4 + $ring_width}]
set well_top [expr {$nring_top + 0.5}]
set top_y [expr {$well_top + 1.0 + $ring_width}]

# the trunks of float_top and float_bot run over the west ring, those of gate_p and gate_n over the east one
set well_left [expr {$ring_width + 1.0}]
set nring_left [expr {$well_left + 0.5}]
set row_x [expr {$nring_left + $ring_width + 0.8}]

# NMOS row
set x $row_x
set columns(nmos) {}
foreach {name w l gate source drain} $nmos_devices {
    if {$x > $row_x} {
        lappend columns(nmos) [expr {$x - $column_gap/2}]
    }
    nmos $name $x $nmos_y $w $l 1
    set gate_y0 [gate_y $nmos_y $w n]
    set gate_y1 [expr {$gate_y0 + 0.23}]
    foreach net [list $source $drain] j {0 1} {
        set strip [strip_x $x $l $j]
        if {$net eq "vss"} {
            rect metal1 [expr {$strip - 0.115}] [expr {$ring_width - 0.1}] [expr {$strip + 0.115}] [expr {$nmos_y + 0.3}]
        } elseif {$net in $tracks(nmos)} {
            strip_to_track $strip $nmos_y nmos $net
        }
    }
    if {$drain eq $gate} {
        diode_tie $x $l [expr {$nmos_y + $w - 0.3}] $gate_y1
    }
    if {$gate eq "iab_n"} {
        gate_to_track $x $l $gate_y0 $gate_y1 $iab_n_y gate iab_n
    }
    set x [expr {$x + [width_of $l 1] + $column_gap}]
}
set nmos_right [expr {$x - $column_gap}]

# PMOS row
set x $row_x
set columns(pmos) {}
foreach {name w l gate source drain} $pmos_devices {
    if {$x > $row_x} {
        lappend columns(pmos) [expr {$x - $column_gap/2}]
    }
    set y [expr {$pmos_top - $w}]
    pmos_low_gate $name $x $y $w $l
    set gate_y1 [expr {$y - 0.205}]
    set gate_y0 [expr {$gate_y1 - 0.23}]
    foreach net [list $source $drain] j {0 1} {
        set strip [strip_x $x $l $j]
        if {$net eq "vdd"} {
            rect metal1 [expr {$strip - 0.115}] [expr {$pmos_top - 0.3}] [expr {$strip + 0.115}] \
                [expr {$nring_top - $ring_width + 0.1}]
        } elseif {$net in $tracks(pmos)} {
            strip_to_track $strip $pmos_top pmos $net
        }
    }
    if {$drain eq $gate} {
        diode_tie $x $l $gate_y0 [expr {$y + 0.3}]
    }
    if {$gate eq "iab_p"} {
        gate_to_track $x $l $gate_y0 $gate_y1 $iab_p_y gate iab_p
    }
    set x [expr {$x + [width_of $l 1] + $column_gap}]
}
set pmos_right [expr {$x - $column_gap}]

# outline
set content_right [expr {max($nmos_right, $pmos_right)}]
set nring_right [expr {$content_right + 0.8 + $ring_width}]
set well_right [expr {$nring_right + 0.5}]
set right_x [expr {$well_right + 1.0 + $ring_width}]

# trunks joining the two channels
set trunk_x(float_top) 0.6
set trunk_x(float_bot) 1.6
set trunk_x(gate_p) [expr {$right_x - 1.6}]
set trunk_x(gate_n) [expr {$right_x - 0.6}]
foreach net {float_top float_bot gate_p gate_n} {
    set low [track_y nmos $net]
    set high [track_y pmos $net]
    trunk $trunk_x($net) $low [expr {$high + $track_height}] \
        [list [expr {$low + $track_height/2}] [expr {$high + $track_height/2}]]
}

# Tracks reach from their first via to their last, and to a trunk. The NMOS channel carries the four trunk nets
# on to the edge beyond the trunk, where they are labelled.
foreach channel {nmos pmos} {
    foreach net $tracks($channel) {
        set xs $track_x($channel,$net)
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$channel eq "nmos" && $net in {float_top float_bot}} {
            set x0 0
        }
        if {$channel eq "nmos" && $net in {gate_p gate_n}} {
            set x1 $right_x
        }
        set y [track_y $channel $net]
        rect metal2 $x0 $y $x1 [expr {$y + $track_height}]
        set edge($net) [list $x0 $x1]
    }
}
set iab_n_x1 [expr {[tcl::mathfunc::max {*}$track_x(gate,iab_n)] + 0.3}]
set iab_p_x1 [expr {[tcl::mathfunc::max {*}$track_x(gate,iab_p)] + 0.3}]
rect metal2 0 $iab_n_y $iab_n_x1 [expr {$iab_n_y + $track_height}]
rect metal2 0 $iab_p_y $iab_p_x1 [expr {$iab_p_y + $track_height}]

# n-well with its ring and tap columns between the PMOS devices
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring n $nring_left $nring_bottom $nring_right $nring_top $ring_width
foreach column $columns(pmos) {
    tap_column n $column [expr {$nring_bottom + $ring_width - 0.5}] [expr {$pmos_top - 0.3}]
}

# substrate ring, the tap strip under the n-well and tap columns between the NMOS devices
tap_ring p 0 0 $right_x $top_y $ring_width
tap p 0 $ptap_y $right_x [expr {$ptap_y + $ring_width}]
foreach column $columns(nmos) {
    tap_column p $column [expr {$ring_width - 0.5}] [expr {$nmos_y + $nmos_tallest - 0.3}]
}

# supply pieces at the top and bottom edges
set supply_x0 [expr {$row_x + 2.0}]
set supply_x1 [expr {$supply_x0 + 4.0}]
rect metal2 $supply_x0 [expr {$nring_top - $ring_width}] $supply_x1 $top_y
rect via1 [expr {$supply_x0 + 0.2}] [expr {$nring_top - $ring_width + 0.2}] [expr {$supply_x1 - 0.2}] \
    [expr {$nring_top - 0.2}]
rect metal2 $supply_x0 0 $supply_x1 $ring_width
rect via1 [expr {$supply_x0 + 0.2}] 0.2 [expr {$supply_x1 - 0.2}] [expr {$ring_width - 0.2}]

# ports, in the schematic's order
label_at vdd metal2 $supply_x0 [expr {$top_y - $ring_width}] $supply_x1 $top_y 1
label_at vss metal2 $supply_x0 0 $supply_x1 $ring_width 2
label_at iab_p metal2 0 $iab_p_y $ring_width [expr {$iab_p_y + $track_height}] 3
label_at iab_n metal2 0 $iab_n_y $ring_width [expr {$iab_n_y + $track_height}] 4
foreach net {float_top float_bot} port {5 6} {
    set y [track_y nmos $net]
    label_at $net metal2 0 $y 0.3 [expr {$y + $track_height}] $port
}
foreach net {gate_p gate_n} port {7 8} {
    set y [track_y nmos $net]
    label_at $net metal2 [expr {$right_x - 0.3}] $y $right_x [expr {$y + $track_height}] $port
}

select top cell
gds write class_ab
quit -noprompt
