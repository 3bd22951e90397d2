# Drawing procedures shared by the layout scripts

# coordinates in um on the 0.005 um grid
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc internal {v} {
    return [expr {int(round($v * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {x y side} {
    set h [expr {$side / 2.0}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
}

# via stack at x, y from metal `from` up to metal `to` (1..4)
proc vias {x y from to} {
    if {$from <= 1 && $to >= 2} {
        square $x $y 0.26
        sky130::via1_draw
    }
    if {$from <= 2 && $to >= 3} {
        square $x $y 0.28
        sky130::via2_draw
    }
    if {$from <= 3 && $to >= 4} {
        square $x $y 0.32
        sky130::via3_draw
    }
    if {$from <= 2 && $to >= 4} {
        square $x $y 0.5
        paint metal3
    }
}
