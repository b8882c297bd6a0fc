set root [file dirname [file dirname [file normalize [info script]]]]
drc off
load lesam_lpf
box 0 0 0 0

source $root/layout/draw.tcl

# res_high_po segments, 0.83 um apart as the kit generator spaces them
set segment_pitch 0.83
# R_T stays one 32 um segment between 32 um dummies, since 32 um is no whole number of ladder segments
set trim_length 32
# each 91.5 um ladder resistor as three straight 30.5 um segments
set ladder_length 30.5

# each 16/16 mos capacitor as four 4/16 units, which merge back to the schematic's W and L
set unit_w 4
set unit_l 16
set unit_width [expr {$unit_l + 1.6}]
set unit_height [ring_height nfet_01v8 $unit_w]
set tie_gap 0.27
set pitch 0.8

proc ring_width {count} {
    return [expr {0.82 + $count * $::segment_pitch}]
}

proc segment_x {group index} {
    return [expr {$::group_x($group) + 0.825 + $index * $::segment_pitch}]
}

# terminal metal1 of one segment end, as {y1 y2}
proc terminal {group end} {
    set y $::group_y($group)
    set length $::group_length($group)
    if {$end eq "top"} {
        return [list [expr {$y + $length + 2.675}] [expr {$y + $length + 4.78}]]
    }
    return [list [expr {$y + 0.68}] [expr {$y + 2.785}]]
}

# a metal1 strap between neighbouring segment ends
proc strap {group index end} {
    lassign [terminal $group $end] y1 y2
    set x1 [segment_x $group $index]
    set x2 [segment_x $group [expr {$index + 1}]]
    rect metal1 [expr {$x1 - 0.125}] $y1 [expr {$x2 + 0.125}] $y2
}

# a segment end taken to a metal2 bus through a metal1 riser
proc riser {group index end bus_y} {
    lassign [terminal $group $end] y1 y2
    set x [segment_x $group $index]
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $bus_y
    } else {
        rect metal1 [expr {$x - 0.125}] $bus_y [expr {$x + 0.125}] $y2
    }
    via1 $x $bus_y
}

# a dummy's two ends tied to its ring in local interconnect
proc dummy {group index side} {
    set x [segment_x $group $index]
    foreach end {top bottom} {
        lassign [terminal $group $end] y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {$side eq "left"} {
            rect locali [expr {$::group_x($group) + 0.1}] [expr {$y - 0.25}] [expr {$x - 0.1}] [expr {$y + 0.25}]
        } else {
            set ring_right [expr {$::group_x($group) + [ring_width $::group_count($group)]}]
            rect locali [expr {$x + 0.1}] [expr {$y - 0.25}] [expr {$ring_right - 0.1}] [expr {$y + 0.25}]
        }
    }
}

# one capacitor unit; source, drain and body on its ring, the gate taken out on metal2
proc unit {name x y net side track_x} {
    global unit_w unit_l
    place $name nfet_01v8 $x $y w $unit_w l $unit_l nf 1 guard 1
    set cy [expr {$y + $unit_w / 2.0 + 0.87}]
    rect locali [expr {$x + 0.08}] [expr {$cy - 0.085}] [expr {$x + 0.7}] [expr {$cy + 0.085}]
    rect locali [expr {$x + $unit_l + 0.9}] [expr {$cy - 0.085}] [expr {$x + $unit_l + 1.52}] [expr {$cy + 0.085}]

    set gate_y [expr {$y + $unit_w + 1.145}]
    set via_x [expr {$side eq "left" ? $x + $unit_l + 0.4 : $x + 1.2}]
    via1 $via_x $gate_y
    rect metal2 [expr {min($via_x, $track_x) - 0.15}] [expr {$gate_y - 0.15}] [expr {max($via_x, $track_x) + 0.15}] [expr {$gate_y + 0.15}]
    via2 $track_x $gate_y
    lappend ::track_rows($net,$track_x) $gate_y
}

# floorplan, left to right: capacitor column, channel, trim group, ladder group, channel, capacitor column
set column_height [expr {6 * $unit_height + 5 * $tie_gap}]
set channel_width [expr {0.6 + 3 * $pitch}]
set left_tracks [dict create]
set right_tracks [dict create]
foreach net {N2 N1 OUT} index {0 1 2} {
    dict set left_tracks $net [expr {$unit_width + 0.6 + $index * $pitch}]
}

set group_count(trim) 3
set group_count(ladder) 11
set group_length(trim) $trim_length
set group_length(ladder) $ladder_length
set group_x(trim) [expr {$unit_width + $channel_width}]
set group_x(ladder) [expr {$group_x(trim) + [ring_width $group_count(trim)] + $tie_gap}]
set ladder_right [expr {$group_x(ladder) + [ring_width $group_count(ladder)]}]
foreach net {OUT N1 N2} index {0 1 2} {
    dict set right_tracks $net [expr {$ladder_right + 0.6 + $index * $pitch}]
}
set right_column_x [expr {$ladder_right + $channel_width}]
set cell_right [expr {$right_column_x + $unit_width}]

# both groups centred on one line, so the ladder's shorter ring sits 0.75 um higher
set trim_height [expr {$trim_length + 5.46}]
set ladder_height [expr {$ladder_length + 5.46}]
set group_y(trim) 0
set group_y(ladder) [expr {($trim_height - $ladder_height) / 2.0}]
set column_y [expr {($trim_height - $column_height) / 2.0}]

set bus_y(IN) [expr {$trim_height + 0.75}]
set bus_y(N1) [expr {$bus_y(IN) + $pitch}]
set bus_y(OUT) [expr {$bus_y(N1) + $pitch}]
set bus_y(FIN) -0.8
set bus_y(N2) [expr {$bus_y(FIN) - $pitch}]

# resistor groups: dummy, R_T, dummy and dummy, nine ladder segments, dummy
place xtrim res_high_po_0p35 $group_x(trim) $group_y(trim) w 0.35 l $trim_length nx 3 guard 1
place xladder res_high_po_0p35 $group_x(ladder) $group_y(ladder) w 0.35 l $ladder_length nx 11 guard 1
rect psd [expr {$group_x(ladder) - $tie_gap - 0.17}] $group_y(ladder) [expr {$group_x(ladder) + 0.17}] [expr {$group_y(ladder) + $ladder_height}]

dummy trim 0 left
dummy trim 2 right
dummy ladder 0 left
dummy ladder 10 right

# ladder, FIN to OUT, turning at alternate ends
foreach index {1 3 5 7} {
    strap ladder $index top
}
foreach index {2 4 6 8} {
    strap ladder $index bottom
}

riser trim 1 top $bus_y(IN)
riser trim 1 bottom $bus_y(FIN)
riser ladder 1 bottom $bus_y(FIN)
riser ladder 3 top $bus_y(N1)
riser ladder 6 bottom $bus_y(N2)
riser ladder 9 top $bus_y(OUT)

# capacitor columns, each capacitor's units placed symmetrically about the centre
set order {OUT N2 N1 N1 N2 OUT}
set count(N1) 0
set count(N2) 0
set count(OUT) 0
set capacitor(N1) xc1
set capacitor(N2) xc2
set capacitor(OUT) xc3
foreach column {left right} column_x [list 0 $right_column_x] {
    set tracks [expr {$column eq "left" ? $left_tracks : $right_tracks}]
    for {set row 0} {$row < 6} {incr row} {
        set net [lindex $order $row]
        set y [expr {$column_y + $row * ($unit_height + $tie_gap)}]
        unit $capacitor($net)_[incr count($net)] $column_x $y $net $column [dict get $tracks $net]
        if {$row > 0} {
            rect psd $column_x [expr {$y - $tie_gap - 0.17}] [expr {$column_x + $unit_width}] [expr {$y + 0.17}]
        }

        # tie the column's rings to the resistor rings in li, because a join through the substrate alone fails LVS
        set cy [expr {$y + $unit_height / 2.0}]
        if {$column eq "left"} {
            rect locali [expr {$unit_width - 0.17}] [expr {$cy - 0.25}] [expr {$group_x(trim) + 0.17}] [expr {$cy + 0.25}]
        } else {
            rect locali [expr {$ladder_right - 0.17}] [expr {$cy - 0.25}] [expr {$right_column_x + 0.17}] [expr {$cy + 0.25}]
        }
    }
}

# channel tracks on metal3, up or down to their buses
foreach tracks [list $left_tracks $right_tracks] {
    dict for {net x} $tracks {
        set rows [lsort -real $track_rows($net,$x)]
        lappend rows $bus_y($net)
        set rows [lsort -real $rows]
        rect metal3 [expr {$x - 0.15}] [lindex $rows 0] [expr {$x + 0.15}] [lindex $rows end]
        via2 $x $bus_y($net)
        lappend bus_ends($net) $x
    }
}

# metal2 buses; IN and FIN reach the left edge, OUT the right edge
lappend bus_ends(IN) 0 [segment_x trim 1]
lappend bus_ends(FIN) 0 [segment_x trim 1] [segment_x ladder 1]
lappend bus_ends(N1) [segment_x ladder 3]
lappend bus_ends(N2) [segment_x ladder 6]
lappend bus_ends(OUT) [segment_x ladder 9] $cell_right
foreach net {IN FIN N1 N2 OUT} {
    set ends [lsort -real $bus_ends($net)]
    rect metal2 [expr {[lindex $ends 0] - 0.15}] [expr {$bus_y($net) - 0.15}] [expr {[lindex $ends end] + 0.15}] [expr {$bus_y($net) + 0.15}]
}

# ports
foreach {net x} [list IN 0 FIN 0 OUT $cell_right] {
    box [q [expr {$x - 0.1}]] [q [expr {$bus_y($net) - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$bus_y($net) + 0.1}]]
    label $net c metal2
}
lassign [terminal trim top] y1 y2
set x [segment_x trim 0]
box [q [expr {$x - 0.1}]] [q $y1] [q [expr {$x + 0.1}]] [q $y2]
label VSS c metal1

write_cell lesam_lpf
