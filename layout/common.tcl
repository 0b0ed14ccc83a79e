# drawing helpers of the cell scripts, which magic runs from build/layout/CELL

# load reopens a cell left by an earlier run and paints over it
proc start {cell} {
    foreach stale [glob -nocomplain *.mag] {file delete $stale}
    load $cell
    box values 0 0 0 0
}

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the generator puts the lower left corner of its cell, or of its guard
# ring's centre line, at the box
proc place {name device x y halfwidth halfheight args} {
    set corner [list [um [expr {$x - $halfwidth}]] [um [expr {$y - $halfheight}]]]
    box values {*}$corner {*}$corner
    magic::gencell sky130::$device $name {*}$args
}
