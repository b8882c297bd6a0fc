proc q {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.16 0.13
    pad metal2 $x $y 0.13 0.16
    pad m2c $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.14 0.19
    pad metal3 $x $y 0.2 0.2
    pad m3c $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.19 0.2
    pad metal4 $x $y 0.3 0.3
    pad via3 $x $y 0.16 0.16
}

# ring and terminal offsets follow the kit generator's own geometry
proc ring_height {type w} {
    return [expr {$w + ([string match pfet* $type] ? 1.83 : 1.74)}]
}

# a kit device from its generator, its guard ring's outer lower-left corner at x y
proc place {name type x y args} {
    box [q [expr {$x + 0.085}]] [q [expr {$y + 0.085}]] [q [expr {$x + 0.085}]] [q [expr {$y + 0.085}]]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select clear
}
