set root [file dirname [file dirname [file normalize [info script]]]]
drc off
load lesam_strongarm
box 0 0 0 0

source $root/layout/draw.tcl

# every row is laid out twice: once to collect the stubs' x, then drawn on the tracks found
set drawing 0
set pitch 0.8
set extent [dict create]
set stubs {}

# each pair of tracks sits between VSS shields, clear of the clocks; the logic's nets fill channel p
# above and around the fixed tracks
set fixed_tracks {
    q1 {VSS TAIL shield XA XB shield INP shield INN shield}
    q2 {VSS TAIL shield XA XB shield INP shield INN shield}
    n {VSS TAIL CKT shield OUTA OUTB shield XA|XB shield}
    p {VSS CKT CKE CKR VDD shield OUTA OUTB shield XA XB shield}
}

proc track_y {channel net} {
    global channel_base track_index pitch
    return [expr {$channel_base($channel) + [dict get $track_index "$channel $net"] * $pitch}]
}

proc stub {channel net x y kind flip} {
    global drawing stubs landings
    reach $channel $net $x
    if {!$drawing} {
        lappend stubs [list $channel $net $x $flip]
        return
    }
    set track [track_y $channel $net]
    if {$kind eq "gate"} {
        via1 $x $y
    } else {
        via1_tall $x $y
    }
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $track)}] [expr {$x + 0.1}] [expr {max($y, $track)}]

    # a landing next to one of the same net shares its via
    set key "$channel $net"
    if {[dict exists $landings $key]} {
        foreach other [dict get $landings $key] {
            if {abs($other - $x) < 0.5} {
                rect metal2 [expr {min($x, $other) - 0.1}] [expr {$track - 0.19}] [expr {max($x, $other) + 0.1}] [expr {$track + 0.19}]
                return
            }
        }
    }
    via2 $x $track
    dict lappend landings $key $x
}

# one device by the outer lower-left corner of its ring; a flipped row takes its gates and
# stubs up to the channel above, and side says where a short gate leaves
proc device {channel x y flip spec} {
    global drawing
    lassign $spec name type w l left gate right body side
    set pfet [string match pfet* $type]
    if {$drawing} {
        place $name $type $x $y w $w l $l nf 1 guard 1
    }

    set cx [expr {$x + $l / 2.0 + 0.8}]
    set cy [expr {$y + $w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    set sd [expr {$l / 2.0 + 0.145}]
    set bottom [expr {$cy - $w / 2.0 - ($pfet ? 0.32 : 0.275)}]
    set top [expr {2 * $cy - $bottom}]
    set gy [expr {$flip ? $top : $bottom}]
    set spare [expr {$flip ? $bottom : $top}]
    set dummy [expr {$gate eq $body}]

    if {$drawing} {
        # a short gate's unused contact is under the metal1 minimum area
        if {$l < 0.5} {
            rect metal1 [expr {$cx - 0.2}] [expr {$spare - 0.115}] [expr {$cx + 0.2}] [expr {$spare + 0.115}]
        }

        # body ties in local interconnect
        if {$left eq $body} {
            rect locali [expr {$cx - $l / 2.0 - 0.72}] [expr {$cy - 0.085}] [expr {$cx - $l / 2.0 - 0.1}] [expr {$cy + 0.085}]
        }
        if {$right eq $body} {
            rect locali [expr {$cx + $l / 2.0 + 0.1}] [expr {$cy - 0.085}] [expr {$cx + $l / 2.0 + 0.72}] [expr {$cy + 0.085}]
        }
        if {$dummy} {
            set contact [expr {$cy + $w / 2.0 + ($pfet ? 0.3 : 0.25)}]
            rect locali [expr {$cx - 0.085}] $contact [expr {$cx + 0.085}] [expr {$contact + 0.5}]
        }
    }

    stub $channel $left [expr {$cx - $sd}] $cy diffusion $flip
    if {!$dummy} {
        stub $channel $right [expr {$cx + $sd}] $cy diffusion $flip

        # a short gate takes its via outside the diffusion stub on its side
        if {$l >= 1} {
            set gx $cx
        } else {
            set sign [expr {$side eq "right" ? 1 : -1}]
            set gx [expr {$cx + $sign * ($sd + 0.4)}]
            if {$drawing} {
                set far [expr {$gx + $sign * 0.16}]
                rect metal1 [expr {min($cx, $far)}] [expr {$gy - 0.115}] [expr {max($cx, $far)}] [expr {$gy + 0.115}]
            }
        }
        stub $channel $gate $gx $gy gate $flip
    }
    return [list [expr {$x + $l + 1.6}] [ring_height $type $w]]
}

# a row on one ring baseline; "tie" joins a ring to the one before it with tap
proc row {channel x y flip devices} {
    global drawing
    set height 0
    foreach {gap spec} $devices {
        if {[lindex $gap 0] eq "tie"} {
            set gap [expr {[llength $gap] > 1 ? [lindex $gap 1] : 0.27}]
            set tap [expr {[string match pfet* [lindex $spec 1]] ? "nsd" : "psd"}]
            set next_height [ring_height [lindex $spec 1] [lindex $spec 2]]
            if {$drawing} {
                rect $tap [expr {$x - 0.17}] $y [expr {$x + $gap + 0.17}] [expr {$y + min($height, $next_height)}]
            }
        }
        lassign [device $channel [expr {$x + $gap}] $y $flip $spec] x height
    }
    return $x
}

proc row_width {devices} {
    set width 0
    foreach {gap spec} $devices {
        if {[lindex $gap 0] eq "tie"} {
            set gap [expr {[llength $gap] > 1 ? [lindex $gap 1] : 0.27}]
        }
        set width [expr {$width + $gap + [lindex $spec 3] + 1.6}]
    }
    return $width
}

# input pair, 4 units a side, A-B-B-A over B-A-A-B between dummies
set upper_quad {
    0     {xdq1 nfet_01v8 10 2 VSS VSS VSS VSS}
    tie   {xm1a nfet_01v8 10 2 TAIL INP XA VSS}
    tie   {xm2a nfet_01v8 10 2 TAIL INN XB VSS}
    tie   {xm2b nfet_01v8 10 2 XB INN TAIL VSS}
    tie   {xm1b nfet_01v8 10 2 XA INP TAIL VSS}
    tie   {xdq2 nfet_01v8 10 2 VSS VSS VSS VSS}
}
set lower_quad {
    0     {xdq3 nfet_01v8 10 2 VSS VSS VSS VSS}
    tie   {xm2c nfet_01v8 10 2 TAIL INN XB VSS}
    tie   {xm1c nfet_01v8 10 2 TAIL INP XA VSS}
    tie   {xm1d nfet_01v8 10 2 XA INP TAIL VSS}
    tie   {xm2d nfet_01v8 10 2 XB INN TAIL VSS}
    tie   {xdq4 nfet_01v8 10 2 VSS VSS VSS VSS}
}

# latch nfets about the tail
set latch_n {
    0     {xm3 nfet_01v8 4 2 XA OUTB OUTA VSS}
    tie   {xm7 nfet_01v8 1 4 VSS CKT TAIL VSS}
    tie   {xm4 nfet_01v8 4 2 OUTB OUTA XB VSS}
}

# latch pfets and resets about the equalizers, the right half mirrored with A and B swapped
# each equalizer is split in two halves of 0.5 um, so that the row mirrors exactly
set latch_p {
    0     {xm5 pfet_01v8_lvt 6 2 VDD OUTB OUTA VDD}
    tie   {xm8 pfet_01v8_lvt 1 0.5 VDD CKR OUTA VDD}
    tie   {xm10 pfet_01v8_lvt 1 0.5 VDD CKR XA VDD}
    tie   {xm39a pfet_01v8_lvt 0.5 0.35 OUTB CKE OUTA VDD}
    tie   {xm38a pfet_01v8_lvt 0.5 0.35 XA CKE XB VDD}
    tie   {xm38b pfet_01v8_lvt 0.5 0.35 XA CKE XB VDD right}
    tie   {xm39b pfet_01v8_lvt 0.5 0.35 OUTB CKE OUTA VDD right}
    tie   {xm11 pfet_01v8_lvt 1 0.5 XB CKR VDD VDD right}
    tie   {xm9 pfet_01v8_lvt 1 0.5 OUTB CKR VDD VDD right}
    tie   {xm6 pfet_01v8_lvt 6 2 OUTB OUTA VDD VDD right}
}

# buffers, NOR latch, output driver and clock chain, pfets over flipped nfets
# the nfets line up under their pfets, so the stubs that meet in the channel share a column
set logic_p {
    0     {xm12 pfet_01v8 0.42 0.5 VDD OUTA SA VDD}
    tie   {xm14 pfet_01v8 0.42 0.5 VDD OUTB SB VDD}
    tie   {xm16 pfet_01v8 2 0.15 VDD SB P1 VDD}
    tie   {xm17 pfet_01v8 2 0.15 P1 LQB LQ VDD}
    tie   {xm20 pfet_01v8 2 0.15 VDD SA P2 VDD}
    tie   {xm21 pfet_01v8 2 0.15 P2 LQ LQB VDD}
    tie   {xm24 pfet_01v8 2 0.15 VDD LQB Q VDD}
    tie   {xm36 pfet_01v8 2 0.15 VDD CKF CKT VDD}
    tie   {xm34 pfet_01v8 1 0.15 VDD CKE CKF VDD}
    tie   {xm32 pfet_01v8 1 0.15 VDD CKD CKE VDD}
    tie   {xm30 pfet_01v8 1 0.15 VDD CKR CKD VDD}
    tie   {xm28 pfet_01v8 2 0.15 VDD CKB CKR VDD}
    tie   {xm26 pfet_01v8 1 0.15 VDD CLK CKB VDD}
}
set logic_n {
    0     {xm13 nfet_01v8 1 0.15 VSS OUTA SA VSS}
    {tie 0.62} {xm15 nfet_01v8 1 0.15 VSS OUTB SB VSS}
    {tie 0.62} {xm18 nfet_01v8 0.5 0.15 VSS SB LQ VSS}
    tie   {xm19 nfet_01v8 0.5 0.15 VSS LQB LQ VSS}
    tie   {xm22 nfet_01v8 0.5 0.15 VSS SA LQB VSS}
    tie   {xm23 nfet_01v8 0.5 0.15 VSS LQ LQB VSS}
    tie   {xm25 nfet_01v8 1 0.15 VSS LQB Q VSS}
    tie   {xm37 nfet_01v8 1 0.15 VSS CKF CKT VSS}
    tie   {xm35 nfet_01v8 0.65 0.15 VSS CKE CKF VSS}
    tie   {xm33 nfet_01v8 0.65 0.15 VSS CKD CKE VSS}
    tie   {xm31 nfet_01v8 0.65 0.15 VSS CKR CKD VSS}
    tie   {xm29 nfet_01v8 1 0.15 VSS CKB CKR VSS}
    tie   {xm27 nfet_01v8 0.65 0.15 VSS CLK CKB VSS}
}

# horizontal placement
set core_width [row_width $upper_quad]
set center [expr {$core_width / 2.0}]
set trunk_x [dict create]
foreach {net offset} {INP 1.0 XA 1.8 OUTA 2.6} {
    dict set trunk_x $net [expr {-$offset}]
}
set shield_trunk -3.4
foreach {net offset} {INN 1.0 XB 1.8 OUTB 2.6 VSS 3.4 TAIL 4.2 CKT 5.0} {
    dict set trunk_x $net [expr {$core_width + $offset}]
}
set logic_x [expr {$core_width + 6.6}]
set right_edge [expr {$logic_x + max([row_width $logic_p], [row_width $logic_n]) + 0.6}]

proc floorplan {} {
    global row_y center logic_x upper_quad lower_quad latch_n latch_p logic_p logic_n
    row q2 0 $row_y(q2) 0 $lower_quad
    row q1 0 $row_y(q1) 0 $upper_quad
    row n [expr {$center - [row_width $latch_n] / 2.0}] $row_y(n) 0 $latch_n
    row p [expr {$center - [row_width $latch_p] / 2.0}] $row_y(p) 0 $latch_p
    row p $logic_x $row_y(p) 0 $logic_p
    row p $logic_x $row_y(logic_n) 1 $logic_n
}

foreach key {q2 q1 n p logic_n} {
    set row_y($key) 0
}
floorplan

# trunks join a net's tracks across channels
dict for {key span} $extent {
    lassign $key channel net
    if {[dict exists $trunk_x $net]} {
        reach $channel $net [dict get $trunk_x $net]
    }
}

# X nodes mirrored about the centre, OUTA and OUTB over one span, ports at the right edge
proc mirror {channel first second} {
    global extent center
    lassign [dict get $extent "$channel $first"] first_low first_high
    lassign [dict get $extent "$channel $second"] second_low second_high
    reach $channel $first [expr {2 * $center - $second_low}]
    reach $channel $second [expr {2 * $center - $first_high}]
}
foreach channel {q1 q2 n p} {
    mirror $channel XA XB
}
mirror n OUTA OUTB
lassign [dict get $extent "p OUTA"] low high
reach p OUTB $low
reach p OUTB $high
lassign [dict get $extent "p OUTB"] low high
reach p OUTA $high
foreach net {VDD VSS CLK Q} {
    reach p $net $right_edge
}

# tracks, fixed where the order matters and packed elsewhere
set shield_high [dict get $trunk_x VSS]
set shield_span(q1) [list $shield_trunk $shield_high]
set shield_span(q2) [list $shield_trunk $shield_high]
set shield_span(n) [list $shield_trunk $shield_high]
set shield_span(p) [list $shield_trunk [expr {max($shield_high, [lindex [dict get $extent "p OUTA"] 1] + 1.0)}]]
set track_index [dict create]
set track_count [dict create]
set occupied [dict create]
dict for {channel nets} $fixed_tracks {
    set index 0
    foreach entry $nets {
        set spans {}
        if {$entry eq "shield"} {
            lappend spans $shield_span($channel)
        } else {
            foreach net [split $entry |] {
                dict set track_index "$channel $net" $index
                lappend spans [dict get $extent "$channel $net"]
            }
        }
        dict set occupied "$channel $index" $spans
        incr index
    }
    dict set track_count $channel $index
}

# a pfet stub from above and an nfet stub from below in one column need the nfet's track lower
set below [dict create]
foreach upper $stubs {
    lassign $upper channel upper_net upper_x upper_flip
    if {$channel ne "p" || $upper_flip} continue
    foreach lower $stubs {
        lassign $lower channel lower_net lower_x lower_flip
        if {$channel eq "p" && $lower_flip && $lower_net ne $upper_net && abs($lower_x - $upper_x) < 0.39} {
            dict lappend below $upper_net $lower_net
        }
    }
}
proc lower_tracks_ready {net index} {
    global below track_index
    if {![dict exists $below $net]} {
        return 1
    }
    foreach lower [dict get $below $net] {
        if {![dict exists $track_index "p $lower"] || [dict get $track_index "p $lower"] >= $index} {
            return 0
        }
    }
    return 1
}
set pending {}
foreach key [lsort [dict keys $extent "p *"]] {
    if {![dict exists $track_index $key]} {
        lappend pending [lindex $key 1]
    }
}
set index 0
while {[llength $pending]} {
    if {$index > 40} {
        error "stub columns in channel p form a cycle: $pending"
    }
    set spans [expr {[dict exists $occupied "p $index"] ? [dict get $occupied "p $index"] : {}}]
    set left {}
    foreach net $pending {
        lassign [dict get $extent "p $net"] low high
        set ready [lower_tracks_ready $net $index]
        foreach span $spans {
            lassign $span other_low other_high
            if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {
                set ready 0
            }
        }
        if {$ready} {
            lappend spans [list $low $high]
            dict set track_index "p $net" $index
        } else {
            lappend left $net
        }
    }
    dict set occupied "p $index" $spans
    set pending $left
    incr index
}
dict set track_count p [expr {max($index, [dict get $track_count p])}]
dict for {key span} $extent {
    lassign $key channel net
    if {![dict exists $track_index $key]} {
        error "no track for $net in channel $channel"
    }
    if {$channel eq "p" && ![lower_tracks_ready $net [dict get $track_index $key]]} {
        error "track of $net in channel p is below a stub it must clear: [dict get $below $net]"
    }
}

# vertical placement, bottom up
proc channel_top {channel} {
    global channel_base track_count pitch
    return [expr {$channel_base($channel) + ([dict get $track_count $channel] - 1) * $pitch}]
}
set channel_base(q2) 1.0
set row_y(q2) [expr {[channel_top q2] + 0.6}]
set channel_base(q1) [expr {$row_y(q2) + [ring_height nfet_01v8 10] + 0.7}]
set row_y(q1) [expr {[channel_top q1] + 0.6}]
set channel_base(n) [expr {$row_y(q1) + [ring_height nfet_01v8 10] + 0.7}]
set row_y(n) [expr {[channel_top n] + 0.6}]
set channel_base(p) [expr {$row_y(n) + [ring_height nfet_01v8 4] + 0.7}]
set row_y(logic_n) [expr {$channel_base(p) - 0.7 - [ring_height nfet_01v8 1]}]
set row_y(p) [expr {[channel_top p] + 0.6}]

set drawing 1
set landings [dict create]
floorplan

# shields, tied to VSS at both ends
dict for {channel nets} $fixed_tracks {
    set index 0
    foreach entry $nets {
        if {$entry eq "shield"} {
            set y [expr {$channel_base($channel) + $index * $pitch}]
            lassign $shield_span($channel) low high
            rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
            via2 $low $y
            via2 $shield_high $y
            lappend trunk_rows(VSS) $y
            lappend shield_rows $y
        }
        incr index
    }
}
set rows [lsort -real $shield_rows]
rect metal2 [expr {$shield_trunk - 0.15}] [lindex $rows 0] [expr {$shield_trunk + 0.15}] [lindex $rows end]

dict for {net rows} [draw_tracks $trunk_x] {
    lappend trunk_rows($net) {*}$rows
}

# the input trunks reach the bottom edge, where the ports are
lappend trunk_rows(INP) 0.2
lappend trunk_rows(INN) 0.2
dict for {net x} $trunk_x {
    set rows [lsort -real $trunk_rows($net)]
    rect metal2 [expr {$x - 0.15}] [lindex $rows 0] [expr {$x + 0.15}] [lindex $rows end]
}

# ports
foreach net {INP INN} {
    set x [dict get $trunk_x $net]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
    box [q [expr {$x - 0.15}]] 0 [q [expr {$x + 0.15}]] [q 0.4]
    label $net c metal2
}
foreach net {VDD VSS CLK Q} {
    set y [track_y p $net]
    box [q [expr {$right_edge - 0.4}]] [q [expr {$y - 0.2}]] [q [expr {$right_edge + 0.2}]] [q [expr {$y + 0.2}]]
    label $net c metal3
}

write_cell lesam_strongarm
