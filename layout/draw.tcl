# Drawing helpers for the layout scripts

proc fmt {v} { return [format %.3fum $v] }

# Paint one rectangle, corners in um
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    paint $layer
}

# Paint a centred rectangle
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Small via between two routing metals, with both metals run past it in y
proc via {cut lower upper x y} {
    crect $lower $x $y 0.2 0.3
    crect $upper $x $y 0.2 0.3
    crect $cut $x $y 0.2 0.2
}

# Stack from metal2 to metal4, with a middle pad long enough for its area rule
proc stack24 {x y} {
    via via2 metal2 metal3 $x $y
    crect metal3 $x $y 0.2 0.75
    via via3 metal3 metal4 $x $y
}

# Port label on a metal, in a small box that the metal covers
proc port_label {name layer x y} {
    box values [fmt [expr {$x - 0.05}]] [fmt [expr {$y - 0.05}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# Place a kit device cell with its origin at x y
proc place {cell x y} {
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]
}
