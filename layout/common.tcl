# Drawing helpers shared by the layout scripts (coordinates in um)

proc coord {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [coord $x0] [coord $y0] [coord $x1] [coord $y1]
    paint $layer
}

proc place {name device x y args} {
    box values [coord $x] [coord $y] [coord $x] [coord $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc place_turned {name device x y args} {
    place $name $device $x $y {*}$args
    select cell $name
    rotate 90
    select clear
}

proc width_of {l nf} {
    return [expr {$nf*$l + ($nf + 1)*$::end}]
}

proc strip_x {x l j} {
    return [expr {$x + $::end/2 + $j*($l + $::end)}]
}

# via from a 0.23 um strip to a metal2 strap that spans y0 to y1, on a patch as wide as the via
proc strip_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.05}] [expr {$x + 0.13}] [expr {$y1 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# metal1 up to metal3 at one point, metal1 and metal3 drawn by the caller
proc stack {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc label_at {name layer x0 y0 x1 y1 {port 0}} {
    box values [coord $x0] [coord $y0] [coord $x1] [coord $y1]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Devices, straps, trunks and taps of the 5 V rows. A script sets end (contacted diffusion at a finger end) and
# island_gap before it draws a row.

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

# a strap over the strips listed, long enough to reach the trunks listed too: returns its left end
proc strap_to {y0 strips trunks} {
    set xs [concat $strips $trunks]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    strap $y0 $x0 $x1 $strips
    return $x0
}

# vertical metal3 trunk from y0 to y1 with a via2 on each strap centre listed
proc trunk {x y0 y1 straps} {
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    foreach y $straps {
        via2_at $x $y
    }
}

# diffusion and contact layers of a p-tap or an n-tap
proc tap_layers {kind} {
    if {$kind eq "p"} {
        return {mvpsd mvpsc}
    }
    return {mvnsd mvnsc}
}

proc tap {kind x0 y0 x1 y1} {
    lassign [tap_layers $kind] diffusion contact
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

# a tap column 0.41 um wide centred on x, from the tap strip it grows out of up to y1
proc tap_column {kind x y0 y1} {
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect viali [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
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

# count single fingers of a matched pair in A B B A A B B A ... order, starting with first (A or B); the order
# is symmetric whenever count is a multiple of 4
proc pair_kinds {count first} {
    set other [expr {$first eq "A" ? "B" : "A"}]
    set kinds {}
    for {set i 0} {$i < $count} {incr i} {
        if {(($i + 1)/2) % 2 == 0} {
            lappend kinds $first
        } else {
            lappend kinds $other
        }
    }
    return $kinds
}

proc row_width {l fingers gap} {
    return [expr {$fingers*[width_of $l 1] + ($fingers - 1)*$gap}]
}

# One row of single fingers from x, of type n or p, in the order of kinds (A, B or D for a dummy). Dummies are
# tied down to the tap whose top is tap_top. A gap wider than the island gap gets a tap column, from the tap
# strip at tap_y up to 0.3 um below the top of the diffusion. Returns the left of the first active finger
# (first), the right of the last (last), and the source and drain strips of A and B (source_A ... drain_B).
proc finger_row {name x y w l type kinds gap tap_y tap_top} {
    set width [width_of $l 1]
    set column [expr {$type eq "n" ? "p" : "n"}]
    set device [expr {$type eq "n" ? "nmos" : "pmos"}]
    foreach kind {A B} {
        set source($kind) {}
        set drain($kind) {}
        set count($kind) 0
    }
    set dummies 0
    set first {}
    set last {}
    set x0 $x
    foreach kind $kinds {
        if {$x > $x0 && $gap > $::island_gap} {
            tap_column $column [expr {$x - $gap/2}] $tap_y [expr {$y + $w - 0.3}]
        }
        if {$kind eq "D"} {
            incr dummies
            $device ${name}_dummy_$dummies $x $y $w $l 1
            dummy_ties $x $y $w $l $type $tap_top
        } else {
            incr count($kind)
            $device $name[string tolower $kind]_$count($kind) $x $y $w $l 1
            lappend source($kind) [strip_x $x $l 0]
            lappend drain($kind) [strip_x $x $l 1]
            if {$first eq ""} {
                set first $x
            }
            set last [expr {$x + $width}]
        }
        set x [expr {$x + $width + $gap}]
    }
    return [list first $first last $last source_A $source(A) source_B $source(B) \
        drain_A $drain(A) drain_B $drain(B)]
}
