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

# via1 turned a quarter, so that the pads of a short device's source and drain keep apart
proc via1_tall {x y} {
    pad metal1 $x $y 0.13 0.16
    pad metal2 $x $y 0.13 0.16
    pad m2c $x $y 0.13 0.13
}

# a net's span along a channel, widened to x
proc reach {channel net x} {
    global extent
    set key "$channel $net"
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] low high
        dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

# each channel track as one metal3 strip, reaching its net's trunk where it has one;
# returns the track heights that each trunk joins
proc draw_tracks {trunk_x} {
    global extent
    set trunk_rows [dict create]
    dict for {key span} $extent {
        lassign $key channel net
        lassign $span low high
        set y [track_y $channel $net]
        if {[dict exists $trunk_x $net]} {
            via2 [dict get $trunk_x $net] $y
            dict lappend trunk_rows $net $y
            set low [expr {min($low, [dict get $trunk_x $net])}]
        }
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    }
    return $trunk_rows
}

# trunks join each net's tracks across channels at the left, and the ports reach the left
# edge on their tracks; the channels' extents, pitch and track_y are the calling script's
proc route_left {trunks ports} {
    global extent pitch
    set trunk_x [dict create]
    set x -1.0
    foreach net $trunks {
        dict set trunk_x $net $x
        set x [expr {$x - $pitch}]
    }

    set left [expr {-1.0 - [llength $trunks] * $pitch - 0.2}]
    foreach {net channel} $ports {
        reach $channel $net $left
    }

    set trunk_rows [draw_tracks $trunk_x]

    foreach net $trunks {
        set x [dict get $trunk_x $net]
        set rows [lsort -real [dict get $trunk_rows $net]]
        rect metal2 [expr {$x - 0.15}] [lindex $rows 0] [expr {$x + 0.15}] [lindex $rows end]
    }

    foreach {net channel} $ports {
        set y [track_y $channel $net]
        box [q [expr {$left - 0.2}]] [q [expr {$y - 0.2}]] [q [expr {$left + 0.2}]] [q [expr {$y + 0.2}]]
        label $net c metal3
    }
}

proc write_cell {name} {
    global root
    select top cell
    puts "$name bbox [box values]"
    file mkdir $root/build/layout
    gds write $root/build/layout/$name.gds
    quit -noprompt
}
