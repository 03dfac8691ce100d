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
