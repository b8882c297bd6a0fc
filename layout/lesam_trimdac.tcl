set root [file dirname [file dirname [file normalize [info script]]]]
drc off
load lesam_trimdac
box 0 0 0 0

source $root/layout/draw.tcl

set pitch 0.8
set channel_nets [dict create]
set extent [dict create]

proc track_y {channel net} {
    global channel_base channel_nets pitch
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    if {$index < 0} { error "no track $net in channel $channel" }
    return [expr {$channel_base($channel) + $index * $pitch}]
}

proc stub {channel net x y {via via1}} {
    set track [track_y $channel $net]
    $via $x $y
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $track)}] [expr {$x + 0.1}] [expr {max($y, $track)}]
    via2 $x $track
    reach $channel $net $x
}

# unit sinks, 3/12 each, placed by the outer lower-left corner of the guard ring
set unit_w 3
set unit_l 12
set unit_width [expr {$unit_l + 1.6}]
# with no top gate contact the ring is 0.31 um lower than ring_height gives
set unit_height [expr {[ring_height nfet_01v8 $unit_w] - 0.31}]
set column_pitch [expr {$unit_width + 0.27}]

proc tie {tap x y height} {
    rect $tap [expr {$x - 0.17}] $y [expr {$x + 0.44}] [expr {$y + $height}]
}

# one row of the array; a cell is a group's net or D for a dummy with every terminal on VSS
proc array_row {channel row y cells} {
    global unit_w unit_l unit_height column_pitch
    set sd [expr {$unit_l / 2.0 + 0.145}]
    set units {}
    for {set column 0} {$column < [llength $cells]} {incr column} {
        set net [lindex $cells $column]
        set x [expr {$column * $column_pitch}]
        if {$column > 0} {
            tie psd [expr {$x - 0.27}] $y $unit_height
        }
        place xu${row}_$column nfet_01v8 $x $y w $unit_w l $unit_l nf 1 guard 1 topc 0 botc 1
        set cx [expr {$x + $unit_l / 2.0 + 0.8}]
        set cy [expr {$y + $unit_w / 2.0 + 0.87}]
        set gy [expr {$y + 0.595}]

        rect locali [expr {$cx - $sd - 0.575}] [expr {$cy - 0.085}] [expr {$cx - $sd + 0.045}] [expr {$cy + 0.085}]
        if {$net eq "D"} {
            rect locali [expr {$cx + $sd - 0.045}] [expr {$cy - 0.085}] [expr {$cx + $sd + 0.575}] [expr {$cy + 0.085}]
            rect locali [expr {$cx - 0.085}] [expr {$y + 0.1}] [expr {$cx + 0.085}] $gy
            if {$column == 0} {
                stub $channel VSS [expr {$cx - $sd}] $cy
            }
        } else {
            stub $channel $net [expr {$cx + $sd}] $cy
            lappend units $cx
        }
    }

    # the DB line joins the bottom gate contacts of the row's units, clear of the dummies
    if {[llength $units]} {
        set half [expr {$unit_l / 2.0 - 0.02}]
        rect metal1 [expr {[lindex $units 0] - $half}] [expr {$y + 0.48}] [expr {[lindex $units end] + $half}] [expr {$y + 0.71}]
        stub $channel DB [lindex $units 0] [expr {$y + 0.595}]
    }
}

# one short switch or inverter device: gate up to the channel above, source and drain down
proc device {low high x y spec} {
    lassign $spec name type w l left gate right body rail
    set pfet [string match pfet* $type]
    place $name $type $x $y w $w l $l nf 1 guard 1

    set cx [expr {$x + $l / 2.0 + 0.8}]
    set cy [expr {$y + $w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$cy - $w / 2.0 - ($pfet ? 0.32 : 0.275)}]
    set ty [expr {2 * $cy - $gy}]

    # both gate contacts are under the metal1 minimum area on their own
    foreach contact_y [list $gy $ty] {
        rect metal1 [expr {$cx - 0.2}] [expr {$contact_y - 0.115}] [expr {$cx + 0.2}] [expr {$contact_y + 0.115}]
    }
    stub $high $gate $cx $ty

    if {$left eq $body} {
        rect locali [expr {$cx - $sd - 0.575}] [expr {$cy - 0.085}] [expr {$cx - $sd + 0.045}] [expr {$cy + 0.085}]
    }
    if {$right eq $body} {
        rect locali [expr {$cx + $sd - 0.045}] [expr {$cy - 0.085}] [expr {$cx + $sd + 0.575}] [expr {$cy + 0.085}]
    }
    if {$left ne $body || $rail eq "rail"} {
        stub $low $left [expr {$cx - $sd}] $cy via1_tall
    }
    if {$right ne $body} {
        stub $low $right [expr {$cx + $sd}] $cy via1_tall
    }
    return [list [expr {$x + $l + 1.6}] [ring_height $type $w]]
}

# devices on one ring baseline, each ring joined to the one before it with tap
proc row {low high x y devices} {
    set height 0
    foreach spec $devices {
        set tap [expr {[string match pfet* [lindex $spec 1]] ? "nsd" : "psd"}]
        set next_height [ring_height [lindex $spec 1] [lindex $spec 2]]
        if {$height > 0} {
            tie $tap $x $y [expr {min($height, $next_height)}]
            set x [expr {$x + 0.27}]
        }
        lassign [device $low $high $x $y $spec] x height
    }
    return $x
}

# the array, 8 by 8 units in a ring of dummies; groups 2 to 5 are symmetric about both axes,
# group 1 about the centre, and the lone unit of group 0 and the centring unit sit beside it
set groups {
    G4 G5 G4 G5 G5 G4 G5 G4
    G5 G2 G5 G3 G3 G5 G2 G5
    G4 G5 G4 G5 G5 G4 G5 G4
    G5 G3 G5 G1 G0 G5 G3 G5
    G5 G3 G5 GX G1 G5 G3 G5
    G4 G5 G4 G5 G5 G4 G5 G4
    G5 G2 G5 G3 G3 G5 G2 G5
    G4 G5 G4 G5 G5 G4 G5 G4
}
set dummies [lrepeat 10 D]
set array_rows [list $dummies]
for {set row 0} {$row < 8} {incr row} {
    lappend array_rows [list D {*}[lrange $groups [expr {$row * 8}] [expr {$row * 8 + 7}]] D]
}
lappend array_rows $dummies
set axis [expr {(10 * $column_pitch - 0.27) / 2.0}]

# steering pairs mirrored about the array's axis, code inverters beside them
set inverters_n {
    {xminxu nfet_01v8 0.5 0.15 VSS XU XUB VSS rail}
    {xminc5 nfet_01v8 0.5 0.15 VSS C5 C5B VSS}
    {xminc4 nfet_01v8 0.5 0.15 VSS C4 C4B VSS}
    {xminc3 nfet_01v8 0.5 0.15 VSS C3 C3B VSS}
    {xminc2 nfet_01v8 0.5 0.15 VSS C2 C2B VSS}
    {xminc1 nfet_01v8 0.5 0.15 VSS C1 C1B VSS}
    {xminc0 nfet_01v8 0.5 0.15 VSS C0 C0B VSS}
}
set switches {
    {xmxs nfet_01v8 0.5 0.15 FIN_S XU GX VSS}
    {xms5 nfet_01v8 16 0.15 FIN_S C5B G5 VSS}
    {xms4 nfet_01v8 8 0.15 FIN_S C4B G4 VSS}
    {xms3 nfet_01v8 4 0.15 FIN_S C3B G3 VSS}
    {xms2 nfet_01v8 2 0.15 FIN_S C2B G2 VSS}
    {xms1 nfet_01v8 1 0.15 FIN_S C1B G1 VSS}
    {xms0 nfet_01v8 0.5 0.15 FIN_S C0B G0 VSS}
    {xmt0 nfet_01v8 0.5 0.15 G0 C0 FIN_T VSS}
    {xmt1 nfet_01v8 1 0.15 G1 C1 FIN_T VSS}
    {xmt2 nfet_01v8 2 0.15 G2 C2 FIN_T VSS}
    {xmt3 nfet_01v8 4 0.15 G3 C3 FIN_T VSS}
    {xmt4 nfet_01v8 8 0.15 G4 C4 FIN_T VSS}
    {xmt5 nfet_01v8 16 0.15 G5 C5 FIN_T VSS}
    {xmxv nfet_01v8 0.5 0.15 GX XUB VDD VSS}
}
set inverters_p {
    {xmipc0 pfet_01v8 1 0.15 VDD C0 C0B VDD rail}
    {xmipc1 pfet_01v8 1 0.15 VDD C1 C1B VDD}
    {xmipc2 pfet_01v8 1 0.15 VDD C2 C2B VDD}
    {xmipc3 pfet_01v8 1 0.15 VDD C3 C3B VDD}
    {xmipc4 pfet_01v8 1 0.15 VDD C4 C4B VDD}
    {xmipc5 pfet_01v8 1 0.15 VDD C5 C5B VDD}
    {xmipxu pfet_01v8 1 0.15 VDD XU XUB VDD}
}
set short_pitch [expr {0.15 + 1.6 + 0.27}]
set switch_x [expr {$axis + 0.135 - [llength $switches] / 2 * $short_pitch}]
set band_x [expr {$switch_x - [llength $inverters_n] * $short_pitch}]

# channels, nets from the bottom track up
dict set channel_nets band_low {VSS VDD FIN_S FIN_T GX G0 G1 G2 G3 G4 G5 XUB C0B C1B C2B C3B C4B C5B}
dict set channel_nets band_high {XUB C0B C1B C2B C3B C4B C5B XU C0 C1 C2 C3 C4 C5}
for {set row 0} {$row < 10} {incr row} {
    set nets {VSS}
    if {$row > 0 && $row < 9} {
        lappend nets DB
    }
    foreach net {G0 G1 G2 G3 G4 G5 GX} {
        if {$net in [lindex $array_rows $row]} {
            lappend nets $net
        }
    }
    dict set channel_nets array$row $nets
}

# vertical placement, bottom up
set channel_base(band_low) 0
set band_y [expr {([llength [dict get $channel_nets band_low]] - 1) * $pitch + 0.6}]
set band_height [ring_height nfet_01v8 16]
set channel_base(band_high) [expr {$band_y + $band_height + 1.0}]
set y [expr {$channel_base(band_high) + [llength [dict get $channel_nets band_high]] * $pitch}]
for {set row 0} {$row < 10} {incr row} {
    set channel array$row
    set channel_base($channel) $y
    set row_y [expr {$y + ([llength [dict get $channel_nets $channel]] - 1) * $pitch + 0.6}]
    array_row $channel $row $row_y [lindex $array_rows $row]
    set y [expr {$row_y + $unit_height + 1.0}]
}

set band_end [row band_low band_high $band_x $band_y [concat $inverters_n $switches]]
row band_low band_high [expr {$band_end + 2.0}] $band_y $inverters_p

set trunks {VSS DB G0 G1 G2 G3 G4 G5 GX XUB C0B C1B C2B C3B C4B C5B}
set ports {
    VDD band_low VSS band_low FIN_S band_low FIN_T band_low DB array1
    C0 band_high C1 band_high C2 band_high C3 band_high C4 band_high C5 band_high XU band_high
}
route_left $trunks $ports
write_cell lesam_trimdac
