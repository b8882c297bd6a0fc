lesam_bias step weights from the kit's devices: VBE of the pnp and I R2 of the 1:8 loop over temperature

* the corner's supply, which the diodes below do not see
vsupply vdd 0 {vdd}

* the pnp as Q1 in lesam_bias, fed by the CG stack's current
.param i_e=130n
ie 0 ve dc {i_e}
xq1 0 0 ve sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1

* the resistor loop with an ideal mirror: the 8x device's current, drawn through R2 of fifteen
* segments as in lesam_bias, is copied into the 1x diode, so I R2 = VGS1 - VGS8 with the body
* effect of the 8x source; the nodeset keeps the loop off its zero-current state
vs vdd d8 dc 0
xmr8 d8 g1 s2 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
xr2_0 s2 r1 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_1 r1 r2 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_2 r2 r3 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_3 r3 r4 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_4 r4 r5 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_5 r5 r6 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_6 r6 r7 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_7 r7 r8 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_8 r8 r9 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_9 r9 r10 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_10 r10 r11 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_11 r11 r12 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_12 r12 r13 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_13 r13 r14 0 sky130_fd_pr__res_high_po W=0.35 L=32
xr2_14 r14 0 0 sky130_fd_pr__res_high_po W=0.35 L=32
f1 0 g1 vs 1
xmr1 g1 g1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.nodeset v(g1)=0.5 v(s2)=0.08

.control
* step = a I R2 + b VBE with a = 2/225 (R2 of 15 segments, R_T of one) and b = 1 / (15 N3)
* for R3 of N3 segments; the N3 that makes the step equal at 0 and 70 C is the flat weight
dc temp 0 70 1
let dv = v(s2)
let vbe = v(ve)
meas dc vbe_0c find vbe at=0
meas dc vbe_27c find vbe at=27
meas dc vbe_70c find vbe at=70
meas dc ptat_0c find dv at=0
meas dc ptat_27c find dv at=27
meas dc ptat_70c find dv at=70
let a = 2 / 225
let b_flat = -a * (ptat_70c - ptat_0c) / (vbe_70c - vbe_0c)
let n3_flat = 1 / (15 * b_flat)
let b = 1 / 1080
let step_0c_mv = 1e3 * (a * ptat_0c + b * vbe_0c)
let step_27c_mv = 1e3 * (a * ptat_27c + b * vbe_27c)
let step_70c_mv = 1e3 * (a * ptat_70c + b * vbe_70c)
let vbe_slope_mv_per_k = 1e3 * (vbe_70c - vbe_0c) / 70
echo "vbe_27c_v = $&vbe_27c"
echo "vbe_slope_mv_per_k = $&vbe_slope_mv_per_k"
let ptat_27c_mv = 1e3 * ptat_27c
echo "ptat_27c_mv = $&ptat_27c_mv"
echo "n3_flat = $&n3_flat"
echo "step_0c_mv = $&step_0c_mv"
echo "step_27c_mv = $&step_27c_mv"
echo "step_70c_mv = $&step_70c_mv"
.endc
.end
