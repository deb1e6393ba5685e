# Paint primitives of the drawn cells, in um on a 5 nm grid.

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# via pads 0.26 wide and 0.32 tall, so pads on neighbouring 0.44 um stripes keep 0.18 um apart
proc via12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via23 {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

proc via34 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.25
}

# m2 from (x, y1) to (x, y2), 0.2 wide
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] }

# a port label on a 0.2 um square of the given layer at (x, y)
proc port_label {name x y layer} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}
