lesam_core block bench: operating point, stress release and a 30 mV sense shift

vsupply vdd 0 {vdd}

* bias fixture at the design currents
inb vdd nb 100n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=8 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ipb pb 0 200n
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
idb vdd db 150.4n
xd1 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd2 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd3 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd4 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd5 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd6 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd7 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd8 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967

* relaxed, then stress from 2 us, then measure from 10 us
vsense senses 0 pwl(0 0 2u 0 2.005u {vdd})
vcore cores 0 pwl(0 0 10u 0 10.005u {vdd})
rsense senses sense_on 1k
rcore cores core_en 1k

* trim at mid code 32
vhigh high 0 {vdd}
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 0 1k
rc4 c4 0 1k
rc5 high c5 1k
rxu xu 0 1k

xcore vdd 0 nb pb core_en sense_on out_s out_t lesam_core
xdac vdd 0 db c0 c1 c2 c3 c4 c5 xu fin_s fin_t lesam_trimdac
xlpfs out_s fin_s vout 0 lesam_lpf
xlpft out_t fin_t vrep 0 lesam_lpf
cadcs vout 0 1p
ccmps vout 0 0.3p
cadct vrep 0 1p
ccmpt vrep 0 0.3p

.control
save v(out_s) v(out_t) v(vout) v(vrep) v(xcore.y_s) v(xcore.y_t) v(xcore.gate_s) v(xcore.gate_t) v(vdd) @m.xcore.xm3s.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm3t.msky130_fd_pr__nfet_01v8[id]
setplot new
set store = $curplot
let reading = vector(2)
let tsettle = vector(2)

let delvto1 = @m.xcore.xms1.msky130_fd_pr__pfet_01v8[delvto]
let delvto2 = @m.xcore.xms2.msky130_fd_pr__pfet_01v8[delvto]

foreach run 0 1
  if $run = 1
    let shifted1 = delvto1 - 0.03
    let shifted2 = delvto2 - 0.03
    alter @m.xcore.xms1.msky130_fd_pr__pfet_01v8[delvto] = $&shifted1
    alter @m.xcore.xms2.msky130_fd_pr__pfet_01v8[delvto] = $&shifted2
  end
  tran 20n 100u
  meas tran stress_out_s find v(out_s) at=9.5u
  meas tran stress_y_s find v(xcore.y_s) at=9.5u
  meas tran stress_gate_s find v(xcore.gate_s) at=9.5u
  meas tran stress_gate_t find v(xcore.gate_t) at=9.5u
  meas tran out_s_v avg v(out_s) from=95u to=100u
  meas tran out_t_v avg v(out_t) from=95u to=100u
  meas tran y_s_v avg v(xcore.y_s) from=95u to=100u
  meas tran y_t_v avg v(xcore.y_t) from=95u to=100u
  meas tran i_m3_s avg @m.xcore.xm3s.msky130_fd_pr__nfet_01v8[id] from=95u to=100u
  meas tran i_m3_t avg @m.xcore.xm3t.msky130_fd_pr__nfet_01v8[id] from=95u to=100u
  let diff = v(vout) - v(vrep)
  let diff_end = 1
  meas tran diff_end avg diff from=95u to=100u
  let err = abs(diff - diff_end)
  * where the difference never leaves the 1.25 mV band the measure finds no crossing and the
  * time stays at the release
  let t_last = 10u
  meas tran t_last when err=1.25m fall=last
  let {$store}.reading[$run] = diff_end
  let {$store}.tsettle[$run] = t_last - 10u
  if $run = 0
    print stress_out_s stress_y_s stress_gate_s stress_gate_t
    print out_s_v out_t_v y_s_v y_t_v i_m3_s i_m3_t

    * saturation margins at the end of the run, |vds| - |vdsat|
    let sat_ms_mv = 1e3 * (abs(@m.xcore.xms1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xms1.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_mt_mv = 1e3 * (abs(@m.xcore.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_mb_s_mv = 1e3 * (@m.xcore.xmbs.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmbs.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_mb_t_mv = 1e3 * (@m.xcore.xmbt.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmbt.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_m3_s_mv = 1e3 * (@m.xcore.xm3s.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm3s.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_m3_t_mv = 1e3 * (@m.xcore.xm3t.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm3t.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_mp_s_mv = 1e3 * (abs(@m.xcore.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let sat_mp_t_mv = 1e3 * (abs(@m.xcore.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let sat_dac_g0_mv = 1e3 * (@m.xdac.xmu0.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmu0.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_dac_g5_mv = 1e3 * (@m.xdac.xmu5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmu5.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_dac_x_mv = 1e3 * (@m.xdac.xmux.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmux.msky130_fd_pr__nfet_01v8[vdsat])
    let footer_vds_mv = 1e3 * @m.xcore.xmfs.msky130_fd_pr__nfet_01v8[vds]
    print sat_ms_mv sat_mt_mv sat_mb_s_mv sat_mb_t_mv sat_m3_s_mv sat_m3_t_mv sat_mp_s_mv sat_mp_t_mv
    print sat_dac_g0_mv sat_dac_g5_mv sat_dac_x_mv footer_vds_mv
  end
  setplot $store
end

let delvto_base_mv = 1e3 * delvto1
let delvto_shift_mv = 1e3 * @m.xcore.xms1.msky130_fd_pr__pfet_01v8[delvto]
let reading_mv = 1e3 * reading[0]
let gain_delta_mv = 1e3 * (reading[1] - reading[0])
let t_settle_us = 1e6 * vecmax(tsettle)
print delvto_base_mv delvto_shift_mv reading_mv gain_delta_mv t_settle_us
.endc
.end
