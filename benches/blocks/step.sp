lesam_trimdac step with the real bias at 0, 27 and 70 C

vsupply vdd 0 {vdd}

* clock and enable through source resistors
vclk clk_src 0 pulse(0 {vdd} 100n 3n 3n 247n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
ren en_src en 1k

xno vdd 0 clk en p1 p1b p2 p2b lesam_nonoverlap
xsc a b p1 p2 0 lesam_screq
xbias vdd 0 en a b nb pb db lesam_bias

* loads alike on one line are one kit device with m and mult
* core loads on NB and PB
vnbd nbd 0 0.6
vpbd pbd 0 1.0
xnbl0 nbd nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xpbl0 pbd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16

* extractor outputs stand in as stiff sources
vouts srcs 0 dc 1.0
vout_t srct 0 dc 1.0
rsrcs srcs ins 200
rsrct srct int 200

* code 63, centring unit off
rcode vdd code 1k
rxu xu 0 1k

xdac vdd 0 db code code code code code code xu fins fint lesam_trimdac
xlpfs ins fins vout 0 lesam_lpf
xlpft int fint vrep 0 lesam_lpf
cadcs vout 0 1p
ccmps vout 0 0.3p
cadct vrep 0 1p
ccmpt vrep 0 0.3p

* reads back the analysis temperature
rtemp vdd 0 1g

.control
save v(vout) v(vrep)

* at code 63 every unit sinks from one side and none from the other, so the
* reading is 63 I_U (R_T + 200) with no offset, and one code gives the step
tran 10n 45u
meas tran out_s avg v(vout) from=40u to=45u
meas tran out_t avg v(vrep) from=40u to=45u
let own = @rtemp[temp]
set own = "$&own"
let step = 2e3 * abs(out_s - out_t) / 63
set step_own = "$&step"
echo "step_mv = $&step"
* saturation margin, vds less vdsat, of the VBE loop's devices at the corner's own temperature,
* from their values at the run's last point; the upper halves of the L=40 stacks on CG (MEA,
* MV1A, MV2A) sit in triode by design
let headroom = 10
let margin = abs(@m.xbias.xmeb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmeb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmta.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmta.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xma2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmfs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmfs1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmfs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmfs2.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmk2.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmv1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmv1b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmv2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmv2b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let margin = abs(@m.xbias.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmdb.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = headroom - (headroom - margin) * (margin lt headroom)
let headroom_mv = 1e3 * headroom
echo "headroom_mv = $&headroom_mv"

* the other two of 0, 27 and 70 C
set step_cold = "$step_own"
if $own ne 0
  option temp = 0
  tran 10n 45u
  meas tran out_s avg v(vout) from=40u to=45u
  meas tran out_t avg v(vrep) from=40u to=45u
  let step = 2e3 * abs(out_s - out_t) / 63
  set step_cold = "$&step"
end
set step_room = "$step_own"
if $own ne 27
  option temp = 27
  tran 10n 45u
  meas tran out_s avg v(vout) from=40u to=45u
  meas tran out_t avg v(vrep) from=40u to=45u
  let step = 2e3 * abs(out_s - out_t) / 63
  set step_room = "$&step"
end
set step_hot = "$step_own"
if $own ne 70
  option temp = 70
  tran 10n 45u
  meas tran out_s avg v(vout) from=40u to=45u
  meas tran out_t avg v(vrep) from=40u to=45u
  let step = 2e3 * abs(out_s - out_t) / 63
  set step_hot = "$&step"
end

let cold = $step_cold
let room = $step_room
let hot = $step_hot
let drift_cold = abs(cold - room)
let drift_hot = abs(hot - room)
let step_drift = 100 * drift_hot / room
if drift_cold > drift_hot
  let step_drift = 100 * drift_cold / room
end
echo "step_0c_mv = $&cold"
echo "step_27c_mv = $&room"
echo "step_70c_mv = $&hot"
echo "step_drift_pct = $&step_drift"
.endc
.end
