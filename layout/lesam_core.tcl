set root [file dirname [file dirname [file normalize [info script]]]]
drc off
load lesam_core
box 0 0 0 0

source $root/layout/draw.tcl

# routing channels, nets from the bottom track up
set pitch 0.8
set channel_nets {
    ip_top {VDD PB OUT_S OUT_T}
    ip_bottom {VDD PB OUT_S OUT_T}
    pair {VDD CORE_EN SENSE_ON OUT_S OUT_T Y_S Y_T GATE_S GATE_T}
    sink {VSS NB CORE_EN SENSE_ON OUT_S OUT_T Y_S Y_T FOOT_S FOOT_T GATE_S GATE_T}
}
set trunks {VDD PB OUT_S OUT_T CORE_EN SENSE_ON Y_S Y_T GATE_S GATE_T}
set extent [dict create]

proc track_y {channel net} {
    global channel_base channel_nets pitch
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    if {$index < 0} { error "no track $net in channel $channel" }
    return [expr {$channel_base($channel) + $index * $pitch}]
}

proc stub {channel net x y} {
    set track [track_y $channel $net]
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] $track [expr {$x + 0.1}] $y
    via2 $x $track
    reach $channel $net $x
}

# one device, placed by the outer lower-left corner of its guard ring
proc device {channel x y spec} {
    lassign $spec name type w l source gate drain body
    set pfet [string match pfet* $type]
    place $name $type $x $y w $w l $l nf 1 guard 1

    set cx [expr {$x + $l / 2.0 + 0.8}]
    set cy [expr {$y + $w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$cy - $w / 2.0 - ($pfet ? 0.32 : 0.275)}]

    # a short gate's unused top contact is under the metal1 minimum area
    if {$l < 0.5} {
        set top_y [expr {2 * $cy - $gy}]
        rect metal1 [expr {$cx - 0.2}] [expr {$top_y - 0.115}] [expr {$cx + 0.2}] [expr {$top_y + 0.115}]
    }

    # body ties in local interconnect
    if {$source eq $body} {
        rect locali [expr {$cx - $l / 2.0 - 0.72}] [expr {$cy - 0.085}] [expr {$cx - $l / 2.0 - 0.1}] [expr {$cy + 0.085}]
    }
    if {$drain eq $body} {
        rect locali [expr {$cx + $l / 2.0 + 0.1}] [expr {$cy - 0.085}] [expr {$cx + $l / 2.0 + 0.72}] [expr {$cy + 0.085}]
    }
    if {$gate eq $body} {
        set top [expr {$cy + $w / 2.0 + ($pfet ? 0.3 : 0.25)}]
        rect locali [expr {$cx - 0.085}] $top [expr {$cx + 0.085}] [expr {$top + 0.5}]
    }

    if {$source ne $body || $l >= 2} {
        stub $channel $source [expr {$cx - $sd}] $cy
    }
    if {$gate ne $body} {
        # short gates take their via beside the source, clear of the drain stub
        if {$l >= 1} {
            set gx $cx
        } elseif {$l >= 0.5} {
            set gx [expr {$cx - 0.1}]
        } else {
            set gx [expr {$cx - 0.5}]
            rect metal1 [expr {$cx - 0.66}] [expr {$gy - 0.115}] $cx [expr {$gy + 0.115}]
        }
        stub $channel $gate $gx $gy
    }
    if {$drain ne $body} {
        stub $channel $drain [expr {$cx + $sd}] $cy
    }
    return [list [expr {$x + $l + 1.6}] [ring_height $type $w]]
}

# a row of devices on one ring baseline; "tie" joins a ring to the one before it with tap
proc row {channel x y devices} {
    set height 0
    foreach {gap spec} $devices {
        if {$gap eq "tie"} {
            set tap [expr {[string match pfet* [lindex $spec 1]] ? "nsd" : "psd"}]
            set next_height [ring_height [lindex $spec 1] [lindex $spec 2]]
            rect $tap [expr {$x - 0.17}] $y [expr {$x + 0.44}] [expr {$y + min($height, $next_height)}]
            set gap 0.27
        }
        lassign [device $channel [expr {$x + $gap}] $y $spec] x height
    }
}

# vertical placement, bottom up
set cap_height 10.4
set channel_base(sink) [expr {$cap_height + 1.5}]
set sink_y [expr {$channel_base(sink) + 11 * $pitch + 0.6}]
set channel_base(pair) [expr {$sink_y + 6.4}]
set pair_y [expr {$channel_base(pair) + 8 * $pitch + 0.6}]
set channel_base(ip_bottom) [expr {$pair_y + 4.4}]
set ip_bottom_y [expr {$channel_base(ip_bottom) + 3 * $pitch + 0.6}]
set channel_base(ip_top) [expr {$ip_bottom_y + [ring_height pfet_01v8_lvt 8] + 0.57}]
set ip_top_y [expr {$channel_base(ip_top) + 3 * $pitch + 0.6}]

# I_P units, 8/4 lvt, sense and twin in a checkerboard over two rows
set top_units {}
set bottom_units {}
for {set i 1} {$i <= 8} {incr i} {
    set gap [expr {$i == 1 ? 0 : "tie"}]
    set sense [list xmps$i pfet_01v8_lvt 8 4 VDD PB OUT_S VDD]
    set twin [list xmpt$i pfet_01v8_lvt 8 4 VDD PB OUT_T VDD]
    if {$i % 2} {
        lappend top_units $gap [expr {$i <= 4 ? $sense : $twin}]
        lappend bottom_units $gap [expr {$i <= 4 ? $twin : $sense}]
    } else {
        lappend top_units $gap [expr {$i <= 4 ? $twin : $sense}]
        lappend bottom_units $gap [expr {$i <= 4 ? $sense : $twin}]
    }
}
row ip_top 0 $ip_top_y $top_units
row ip_bottom 0 $ip_bottom_y $bottom_units

# follower pair in A-BB-A order with dummies, every finger in its own well with 1.7 um to each neighbour
row pair 2.0 $pair_y {
    0     {xmros pfet_01v8 1 0.5 VDD CORE_EN OUT_S VDD}
    tie   {xmrys pfet_01v8 1 0.5 VDD CORE_EN Y_S VDD}
    tie   {xmgps pfet_01v8 1 0.15 VDD SENSE_ON GATE_S VDD}
    tie   {xmd1 pfet_01v8 2 2 VDD VDD VDD VDD}
    1.7   {xms1 pfet_01v8 2 2 OUT_S GATE_S Y_S OUT_S}
    1.7   {xmt1 pfet_01v8 2 2 OUT_T GATE_T Y_T OUT_T}
    1.7   {xmt2 pfet_01v8 2 2 OUT_T GATE_T Y_T OUT_T}
    1.7   {xms2 pfet_01v8 2 2 OUT_S GATE_S Y_S OUT_S}
    1.7   {xmd2 pfet_01v8 2 2 VDD VDD VDD VDD}
    tie   {xmgpt pfet_01v8 1 0.15 VDD CORE_EN GATE_T VDD}
    tie   {xmryt pfet_01v8 1 0.5 VDD CORE_EN Y_T VDD}
    tie   {xmrot pfet_01v8 1 0.5 VDD CORE_EN OUT_T VDD}
}

# I_B sinks, shunts, footers and gate drives on one substrate ring
row sink 2.0 $sink_y {
    0     {xmgns nfet_01v8 0.5 0.15 VSS SENSE_ON GATE_S VSS}
    tie   {xmfs nfet_01v8 2 0.5 VSS CORE_EN FOOT_S VSS}
    tie   {xm3s nfet_01v8 4 1 FOOT_S Y_S OUT_S VSS}
    tie   {xmbs nfet_01v8 4 8 VSS NB Y_S VSS}
    tie   {xmbt nfet_01v8 4 8 VSS NB Y_T VSS}
    tie   {xm3t nfet_01v8 4 1 FOOT_T Y_T OUT_T VSS}
    tie   {xmft nfet_01v8 2 0.5 VSS CORE_EN FOOT_T VSS}
    tie   {xmgnt nfet_01v8 0.5 0.15 VSS CORE_EN GATE_T VSS}
}

# MIM caps on Y
# both plates leave on metal4, because other metal3 must keep 1.2 um from a bottom plate
foreach {name net x} {xccs Y_S 2.0 xcct Y_T 15.0} {
    box [q $x] 0 [q $x] 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l 10
    select clear
    foreach {strap_x strap_net} [list [expr {$x + 5.2}] $net [expr {$x + 11.6}] VSS] {
        set track [track_y sink $strap_net]
        via3 $strap_x $track
        rect metal4 [expr {$strap_x - 0.15}] 8.0 [expr {$strap_x + 0.15}] $track
        reach sink $strap_net $strap_x
    }
}

set ports {VDD ip_top PB ip_top OUT_S ip_top OUT_T ip_top CORE_EN pair SENSE_ON pair VSS sink NB sink}
route_left $trunks $ports
write_cell lesam_core
