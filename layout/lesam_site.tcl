set root [file dirname [file dirname [file normalize [info script]]]]
drc off
load lesam_site
box 0 0 0 0

source $root/layout/draw.tcl

# routing channels, nets from the bottom track up. PBS runs one track under OUT_S, level with
# the core's PB
set pitch 0.8
set channel_nets [dict create \
    sink {VSS SELB DS_MID LS_MID LT_MID DT_MID FIN_S FIN_T} \
    gate_n {SEL SELB} \
    low_1 {FIN_S DS_MID DS VDD SELB DT DT_MID FIN_T} \
    high_1 {SELB SEL} \
    low_2 {FIN_S LS_MID LS LT LT_MID FIN_T} \
    top {SELB VSS VDD NB PB PBS OUT_S OUT_T NBS} \
    bias_gate {SEL SELB}]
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

proc tie {tap x y height} {
    rect $tap [expr {$x - 0.17}] $y [expr {$x + 0.44}] [expr {$y + $height}]
}

# one device: gate up to the channel above, source and drain down to the one below;
# a terminal on the body net is also tied to the ring
proc device {low high x y spec} {
    lassign $spec name type w l left gate right body
    set pfet [string match pfet* $type]
    place $name $type $x $y w $w l $l nf 1 guard 1

    set cx [expr {$x + $l / 2.0 + 0.8}]
    set cy [expr {$y + $w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$cy - $w / 2.0 - ($pfet ? 0.32 : 0.275)}]
    set ty [expr {2 * $cy - $gy}]

    # a short gate's contacts are under the metal1 minimum area on their own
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
    stub $low $left [expr {$cx - $sd}] $cy via1_tall
    stub $low $right [expr {$cx + $sd}] $cy via1_tall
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

proc row_width {devices} {
    set width [expr {0.27 * ([llength $devices] - 1)}]
    foreach spec $devices {
        set width [expr {$width + [lindex $spec 3] + 1.6}]
    }
    return $width
}

# trim resistors as R_T of lesam_lpf: one 32 um segment between dummies, 0.83 um apart
set segment_pitch 0.83
set trim_length 32
set group_width [expr {0.82 + 3 * $segment_pitch}]
set group_height [expr {$trim_length + 5.46}]

proc segment_x {group index} {
    return [expr {$::group_x($group) + 0.825 + $index * $::segment_pitch}]
}

# terminal metal1 of one segment end, as {y1 y2}
proc terminal {group end} {
    if {$end eq "top"} {
        return [list [expr {$::group_y + $::trim_length + 2.675}] [expr {$::group_y + $::trim_length + 4.78}]]
    }
    return [list [expr {$::group_y + 0.68}] [expr {$::group_y + 2.785}]]
}

# a segment end taken on metal1 to its track, up from the top end or down from the bottom end
proc riser {group index end channel net} {
    lassign [terminal $group $end] y1 y2
    set x [segment_x $group $index]
    set track [track_y $channel $net]
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $track
    } else {
        rect metal1 [expr {$x - 0.125}] $track [expr {$x + 0.125}] $y2
    }
    via1 $x $track
    via2 $x $track
    reach $channel $net $x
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
            set ring_right [expr {$::group_x($group) + $::group_width}]
            rect locali [expr {$x + 0.1}] [expr {$y - 0.25}] [expr {$ring_right - 0.1}] [expr {$y + 0.25}]
        }
    }
}

# the S side's devices; the T side mirrors them about the axis
set first_s {
    {xmds1 pfet_01v8_lvt 8 2 FIN_S SELB DS_MID FIN_S}
    {xmds2 pfet_01v8_lvt 4 0.35 DS_MID SELB DS FIN_S}
}
set first_t {
    {xmdt2 pfet_01v8_lvt 4 0.35 DT SELB DT_MID FIN_T}
    {xmdt1 pfet_01v8_lvt 8 2 DT_MID SELB FIN_T FIN_T}
}
set second_s {
    {xmls1 pfet_01v8_lvt 8 2 FIN_S SELB LS_MID FIN_S}
    {xmls2 pfet_01v8_lvt 4 0.35 LS_MID SELB LS FIN_S}
}
set second_t {
    {xmlt2 pfet_01v8_lvt 4 0.35 LT SELB LT_MID FIN_T}
    {xmlt1 pfet_01v8_lvt 8 2 LT_MID SELB FIN_T FIN_T}
}
set inverter_p {{xminvp pfet_01v8 1 0.5 VDD SEL SELB VDD}}
set pulldowns {
    {xmds3 nfet_01v8 0.42 1 DS_MID SELB VSS VSS}
    {xmls3 nfet_01v8 0.42 1 LS_MID SELB VSS VSS}
    {xminvn nfet_01v8 0.42 0.5 VSS SEL SELB VSS}
    {xmlt3 nfet_01v8 0.42 1 VSS SELB LT_MID VSS}
    {xmdt3 nfet_01v8 0.42 1 VSS SELB DT_MID VSS}
}
set bias_n {
    {xmnb1 nfet_01v8 0.42 1 NB SEL NBS VSS}
    {xmnb2 nfet_01v8 0.42 1 NBS SELB VSS VSS}
}
set bias_hold_p {{xmpb2 pfet_01v8 0.42 1 VDD SEL PBS VDD}}
set bias_pass_p {{xmpb1 pfet_01v8 4 0.35 PB SELB PBS PBS}}

# floorplan, left to right: R_T of S, S switches, inverter, T switches, R_T of T.
# The wells on FIN_S, VDD and FIN_T keep 2 um apart
set well_gap 2.0
set half_width [row_width $first_s]
set inverter_width [row_width $inverter_p]
set group_x(S) 0
set s_x [expr {$group_width + $well_gap}]
set inverter_x [expr {$s_x + $half_width + $well_gap}]
set t_x [expr {$inverter_x + $inverter_width + $well_gap}]
set axis [expr {$inverter_x + $inverter_width / 2.0}]
set group_x(T) [expr {$t_x + $half_width + $well_gap}]
set pulldown_x [expr {$axis - [row_width $pulldowns] / 2.0}]

# bias switches, centred above the top channel. The pass pfet's well is on PBS and the hold
# pfet's on VDD, so each pfet is a row of its own
set bias_width [expr {[row_width $bias_n] + [row_width $bias_hold_p] + [row_width $bias_pass_p] + 2 * $well_gap}]
set bias_n_x [expr {$axis - $bias_width / 2.0}]
set bias_hold_x [expr {$bias_n_x + [row_width $bias_n] + $well_gap}]
set bias_pass_x [expr {$bias_hold_x + [row_width $bias_hold_p] + $well_gap}]

# vertical placement, bottom up
set channel_base(sink) 0
set pulldown_y [expr {([llength [dict get $channel_nets sink]] - 1) * $pitch + 0.6}]
set channel_base(gate_n) [expr {$pulldown_y + [ring_height nfet_01v8 0.42] + 1.0}]
set channel_base(low_1) [expr {$channel_base(gate_n) + [llength [dict get $channel_nets gate_n]] * $pitch}]
set first_y [expr {$channel_base(low_1) + ([llength [dict get $channel_nets low_1]] - 1) * $pitch + 0.6}]
set channel_base(high_1) [expr {$first_y + [ring_height pfet_01v8_lvt 8] + 1.0}]
set channel_base(low_2) [expr {$channel_base(high_1) + [llength [dict get $channel_nets high_1]] * $pitch}]
set second_y [expr {$channel_base(low_2) + ([llength [dict get $channel_nets low_2]] - 1) * $pitch + 0.6}]
set channel_base(top) [expr {$second_y + [ring_height pfet_01v8_lvt 8] + 1.0}]
set bias_y [expr {$channel_base(top) + ([llength [dict get $channel_nets top]] - 1) * $pitch + 0.6}]
set channel_base(bias_gate) [expr {$bias_y + [ring_height pfet_01v8 4] + 1.0}]
set group_y $pulldown_y

row sink gate_n $pulldown_x $pulldown_y $pulldowns
row low_1 high_1 $s_x $first_y $first_s
row low_1 high_1 $inverter_x $first_y $inverter_p
row low_1 high_1 $t_x $first_y $first_t
row low_2 top $s_x $second_y $second_s
row low_2 top $t_x $second_y $second_t
row top bias_gate $bias_n_x $bias_y $bias_n
row top bias_gate $bias_hold_x $bias_y $bias_hold_p
row top bias_gate $bias_pass_x $bias_y $bias_pass_p

# resistor groups: dummy, R_T, dummy
foreach side {S T} {
    place xtrim[string tolower $side] res_high_po_0p35 $group_x($side) $group_y w 0.35 l $trim_length nx 3 guard 1
    dummy $side 0 left
    dummy $side 2 right
    riser $side 1 top top OUT_$side
    riser $side 1 bottom sink FIN_$side
    riser $side 0 bottom sink VSS
}

# the shared and control ports leave at the left edge, the core's lines at the right edge,
# where the core sits
set cell_right [expr {$group_x(T) + $group_width + 0.6}]
set core_nets {OUT_S OUT_T NBS PBS}
foreach net $core_nets {
    reach top $net $cell_right
}
set trunks {SELB SEL FIN_S FIN_T DS_MID DT_MID LS_MID LT_MID VDD VSS}
set ports {
    VDD low_1 VSS sink SEL gate_n DS low_1 DT low_1 LS low_2 LT low_2 NB top PB top
}
route_left $trunks $ports
foreach net $core_nets {
    set y [track_y top $net]
    box [q [expr {$cell_right - 0.2}]] [q [expr {$y - 0.2}]] [q [expr {$cell_right + 0.2}]] [q [expr {$y + 0.2}]]
    label $net c metal3
}
write_cell lesam_site
