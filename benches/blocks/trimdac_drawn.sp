lesam_trimdac block bench, block alone: step, range and linearity over every code

vsupply vdd 0 {vdd}

* extractor outputs stand in as stiff sources
vouts srcs 0 dc 1.0
vout_t srct 0 dc 1.0
rsrcs srcs ins 200
rsrct srct int 200

* db fixture, eight units at 8 i_u as in the bias
idb vdd db 150.4n
xd1 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd2 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd3 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd4 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd5 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd6 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd7 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xd8 db db 0 0 sky130_fd_pr__nfet_01v8 l=12 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967

* code and centring inputs, set per point below
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
vc5 c5s 0 dc 0
vxu xus 0 dc 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rxu xus xu 1k

xdac vdd 0 db c0 c1 c2 c3 c4 c5 xu fins fint lesam_trimdac

* trim resistors and filter ladders drawn as in lesam_lpf, which this configuration does not list
xrts fins ins 0 sky130_fd_pr__res_high_po w=0.35 l=32
xr1s n1s fins 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xr2s n2s n1s 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xr3s vout n2s 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xc1s 0 n1s 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xc2s 0 n2s 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xc3s 0 vout 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xrtt fint int 0 sky130_fd_pr__res_high_po w=0.35 l=32
xr1t n1t fint 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xr2t n2t n1t 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xr3t vrep n2t 0 sky130_fd_pr__res_high_po w=0.35 l=91.5
xc1t 0 n1t 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xc2t 0 n2t 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
xc3t 0 vrep 0 0 sky130_fd_pr__nfet_01v8 l=16 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181
cadcs vout 0 1p
ccmps vout 0 0.3p
cadct vrep 0 1p
ccmpt vrep 0 0.3p

.control
save v(vout) v(vrep) v(vdd)
op
let supply = v(vdd)
set first = $curplot
setplot new
set store = $curplot
let vd = {$first}.supply
let reading = vector(65)

* every code, then code 31 with the centring unit on
let point = 0
while point < 65
  let code = point
  if point = 64
    let code = 31
    alter vxu dc = $&vd
  end
  let bit = 0
  while bit < 6
    let level = vd * (code - 2 * floor(code / 2))
    alter vc$&bit dc = $&level
    let code = floor(code / 2)
    let bit = bit + 1
  end
  op
  let {$store}.reading[{$store}.point] = 1e3 * (v(vout) - v(vrep))
  setplot $store
  let point = point + 1
end

let range_lo_mv = reading[0]
let range_hi_mv = reading[63]
let step_mv = (range_hi_mv - range_lo_mv) / 63
let steps = reading[1,63] - reading[0,62]
let dnl_worst_mv = vecmax(abs(steps - step_mv))
let inl = reading[0,63] - (range_lo_mv + step_mv * vector(64))
let inl_worst_mv = vecmax(abs(inl))
let xu_shift_mv = reading[64] - reading[31]
print step_mv range_lo_mv range_hi_mv dnl_worst_mv inl_worst_mv xu_shift_mv
.endc
.end
