set root [file dirname [file dirname [file normalize [info script]]]]
drc off

source $root/layout/draw.tcl

# the drawn blocks as built, kept exactly as their GDS has them
gds readonly true
gds read $root/build/layout/lesam_core.gds
gds read $root/build/layout/lesam_site.gds
load lesam_ms_sites

# one site left of each core, its OUT_S, OUT_T and PBS ports level with the core's OUT_S, OUT_T
# and PB, so that the four sites' shared ports (DS, DT, LS, LT, NB, PB, SEL, VDD, VSS) stand in
# one column at the left
set core_out_s_y 54.1
set site_out_s_y 49.82
set core_left -9.4
set site_right 29.16
set gap 4.0
set pair_pitch 70.0

set site_x [expr {$core_left - $gap - $site_right}]
set site_y [expr {$core_out_s_y - $site_out_s_y}]
for {set index 0} {$index < 4} {incr index} {
    set y [expr {$index * $pair_pitch}]
    box [q 0] [q $y] [q 0] [q $y]
    getcell lesam_core child 0 0
    identify xcore$index
    box [q $site_x] [q [expr {$y + $site_y}]] [q $site_x] [q [expr {$y + $site_y}]]
    getcell lesam_site child 0 0
    identify xsite$index
}

write_cell lesam_ms_sites
