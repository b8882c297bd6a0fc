lesam_core FVF loop gain, sense and twin, at codes 0, 32 and 63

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

* measure mode
ven ens 0 {vdd}
rcore ens core_en 1k
rsense ens sense_on 1k

* code inputs, set per code below
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
vc5 c5s 0 dc 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rxu xu 0 1k

xcore vdd 0 nb pb core_en sense_on out_s out_t lesam_core
xdac vdd 0 db c0 c1 c2 c3 c4 c5 xu fin_s fin_t lesam_trimdac
xlpfs out_s fin_s vout 0 lesam_lpf
xlpft out_t fin_t vrep 0 lesam_lpf
cadcs vout 0 1p
ccmps vout 0 0.3p
cadct vrep 0 1p
ccmpt vrep 0 0.3p

* return ratio at each shunt M3: an ac current replaces its channel current and a vccs
* cancels its gm behind a 0.2 mHz high-pass, so the dc point stays put. gm comes from
* two operating points with 2 nA moved out of M3 either way, because the drawn core's
* devices are renumbered; the cancellation holds only to that gm, so the phase is read
* near the crossover alone
iinjs out_s xcore.foot_s dc 0 ac 0
escopy hps 0 xcore.y_s xcore.foot_s 1
chps hps hps2 1k
rhps hps2 0 1
gcans out_s xcore.foot_s hps2 0 0
iinjt out_t xcore.foot_t dc 0 ac 0
etcopy hpt 0 xcore.y_t xcore.foot_t 1
chpt hpt hpt2 1k
rhpt hpt2 0 1
gcant out_t xcore.foot_t hpt2 0 0

* the bias with its sc resistor as a plain 10.6 Mohm (47 fF at 2 MHz) and the DB line's loads;
* ivr injects at VR, and cvbcg holds CG at ac ground for the open-loop run only
vvben vben 0 {vdd}
rvbsc vba vbb 10.6meg
xvb vdd 0 vben vba vbb vbnb vbpb vbdb lesam_bias
vvbdb vbdbd 0 1.0
xvbdb vbdbd vbdb 0 0 sky130_fd_pr__nfet_01v8 W=3 L=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=96 m=96
ivr 0 xvb.vr dc 0 ac 0
cvbcg xvb.cg vdd 1e-18

.control
* fixture sets: the bias's typical currents at tt, then DB raised so that M3 carries about
* 200 nA at the code ends (197 nA at slow), below the least that the currents of 20 mismatch
* samples of blk_bias give at any corner (about 240 nA)
save xcore.y_s xcore.foot_s xcore.y_t xcore.foot_t v(vdd) xvb.vr
op
let supply = v(vdd)
set first = $curplot
setplot new
set store = $curplot
let vd = {$first}.supply
compose nbs values 102.8n 102.8n
compose pbs values 205.9n 205.9n
compose dbs values 149.8n 166n
compose codes values 0 32 63
let margin = vector(12)
let crossing = vector(12)
let gms = 0
let gmt = 0
let vgs_s = 0
let vgs_t = 0
let pm_vbe = -999
let fc_vbe = -1

let fixture = 0
while fixture < 2
  let inb_now = nbs[fixture]
  let ipb_now = pbs[fixture]
  let idb_now = dbs[fixture]
  alter inb dc = $&inb_now
  alter ipb dc = $&ipb_now
  alter idb dc = $&idb_now
  let point = 0
  while point < 3
    let code = codes[point]
    let bit = 0
    while bit < 6
      let level = vd * (code - 2 * floor(code / 2))
      alter vc$&bit dc = $&level
      let code = floor(code / 2)
      let bit = bit + 1
    end
    alter iinjs dc = 2n
    alter iinjt dc = 2n
    op
    let {$store}.vgs_s = v(xcore.y_s) - v(xcore.foot_s)
    let {$store}.vgs_t = v(xcore.y_t) - v(xcore.foot_t)
    alter iinjs dc = -2n
    alter iinjt dc = -2n
    op
    let {$store}.gms = 4n / (v(xcore.y_s) - v(xcore.foot_s) - {$store}.vgs_s)
    let {$store}.gmt = 4n / (v(xcore.y_t) - v(xcore.foot_t) - {$store}.vgs_t)
    alter iinjs dc = 0
    alter iinjt dc = 0
    setplot $store

    foreach side 0 1
      if $side = 0
        let gain_s = -gms
        alter gcans gain = $&gain_s
        alter gcant gain = 0
        alter @iinjs[acmag] = 1
        alter @iinjt[acmag] = 0
      else
        let gain_t = -gmt
        alter gcant gain = $&gain_t
        alter gcans gain = 0
        alter @iinjt[acmag] = 1
        alter @iinjs[acmag] = 0
      end
      ac dec 40 1 1g
      if $side = 0
        let loop = -{$store}.gms * (v(xcore.y_s) - v(xcore.foot_s))
      else
        let loop = -{$store}.gmt * (v(xcore.y_t) - v(xcore.foot_t))
      end
      let loop_db = db(loop)
      let phase = 180 / pi * ph(loop)
      let fc = -1
      meas ac fc when loop_db=0 fall=last
      let pm = -999
      if fc > 0
        let lag = 1000
        meas ac lag find phase at=fc
        if lag < 999
          let pm = 180 + lag
          if lag > 0
            let pm = lag - 180
          end
        end
      end
      let index = 6 * {$store}.fixture + 2 * {$store}.point
      if $side = 1
        let index = index + 1
      end
      let {$store}.margin[index] = pm
      let {$store}.crossing[index] = fc
      setplot $store
    end
    let point = point + 1
  end
  let fixture = fixture + 1
end

* VBE loop of the bias, Blackman's return ratio at VR: closed and with CG at ac ground. The pnp
* feed from CG closes a second, positive loop through VE that a short at VR leaves running, so
* the figure is wrong at low frequency (about 28 dB) but within a few per cent near the crossover
alter @iinjs[acmag] = 0
alter @iinjt[acmag] = 0
alter @ivr[acmag] = 1
ac dec 40 10 100meg
let zc = v(xvb.vr)
set closed = $curplot
alter cvbcg c = 1
ac dec 40 10 100meg
let ret = v(xvb.vr) / {$closed}.zc - 1
let ret_db = db(ret)
let ret_phase = 180 / pi * cph(ret)
let fvb = -1
meas ac fvb when ret_db=0 fall=1
let pmvb = -999
if fvb > 0
  meas ac lagvb find ret_phase at=fvb
  let pmvb = 180 + lagvb
end
let {$store}.pm_vbe = pmvb
let {$store}.fc_vbe = fvb
setplot $store

let pm_sense_code0_deg = margin[0]
let pm_twin_code0_deg = margin[1]
let pm_sense_code32_deg = margin[2]
let pm_twin_code32_deg = margin[3]
let pm_sense_code63_deg = margin[4]
let pm_twin_code63_deg = margin[5]
let fc_min_mhz = vecmin(crossing) / 1e6
let fc_max_mhz = vecmax(crossing) / 1e6
let pm_low_m3_code0_deg = vecmin(margin[6,7])
let pm_low_m3_code63_deg = vecmin(margin[10,11])
let pm_vbe_loop_deg = pm_vbe
let fc_vbe_loop_khz = fc_vbe / 1e3
let phase_margin_deg = vecmin(margin)
if pm_vbe < phase_margin_deg
  let phase_margin_deg = pm_vbe
end
print pm_vbe_loop_deg fc_vbe_loop_khz
print pm_sense_code0_deg pm_twin_code0_deg pm_sense_code32_deg pm_twin_code32_deg pm_sense_code63_deg pm_twin_code63_deg
print pm_low_m3_code0_deg pm_low_m3_code63_deg
print fc_min_mhz fc_max_mhz phase_margin_deg
.endc
.end
